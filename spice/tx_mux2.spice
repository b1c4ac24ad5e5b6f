* ---------------------------------------------------------------------------
* tx_mux2.spice    half-rate CMOS 2:1 of the 16:2 tree
* ---------------------------------------------------------------------------
.subckt tx_mux2 d0 d1 ck ckb q vdd vss

* ---------------------------------------------------------------------------
* Input latches
* ---------------------------------------------------------------------------
* Minimum devices: each latch has half a period (500 ps at 1 GHz) for about
* one FO4 of delay, 97 ps at ss (delay table, nfet_01v8 0.42/0.84).
* The latches are static, with clocked feedback. Dynamic latches left their
* held nodes floating at the operating point and ngspice's gmin stepping
* failed at ff.
* d0, open while ck high
XMhold0_nclk          hold0_b            ck         hold0_nmid         vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMhold0_ndata         hold0_nmid         d0         vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMhold0_pclk          hold0_b            ckb        hold0_pmid         vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMhold0_pdata         hold0_pmid         d0         vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMhold0_sense_n       hold0              hold0_b    vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMhold0_sense_p       hold0              hold0_b    vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMhold0_keep_nclk     hold0_b            ckb        hold0_keep_nmid    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMhold0_keep_ndata    hold0_keep_nmid    hold0      vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMhold0_keep_pclk     hold0_b            ck         hold0_keep_pmid    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMhold0_keep_pdata    hold0_keep_pmid    hold0      vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26

* d1 through a flip-flop (master open while ck high), so it holds through ck high
XMmaster1_nclk        master1_b          ck         master1_nmid       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMmaster1_ndata       master1_nmid       d1         vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMmaster1_pclk        master1_b          ckb        master1_pmid       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMmaster1_pdata       master1_pmid       d1         vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMmaster1_sense_n     master1            master1_b  vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMmaster1_sense_p     master1            master1_b  vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMmaster1_keep_nclk   master1_b          ckb        master1_keep_nmid  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMmaster1_keep_ndata  master1_keep_nmid  master1    vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMmaster1_keep_pclk   master1_b          ck         master1_keep_pmid  vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMmaster1_keep_pdata  master1_keep_pmid  master1    vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMslave1_nclk         hold1              ckb        slave1_nmid        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMslave1_ndata        slave1_nmid        master1_b  vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMslave1_pclk         hold1              ck         slave1_pmid        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMslave1_pdata        slave1_pmid        master1_b  vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMinvert1_n           hold1_b            hold1      vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMinvert1_p           hold1_b            hold1      vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMhold1_keep_nclk     hold1              ck         hold1_keep_nmid    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMhold1_keep_ndata    hold1_keep_nmid    hold1_b    vss                vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMhold1_keep_pclk     hold1              ckb        hold1_keep_pmid    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMhold1_keep_pdata    hold1_keep_pmid    hold1_b    vdd                vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26

* ---------------------------------------------------------------------------
* Select
* ---------------------------------------------------------------------------
* d0 while ck low, d1 while ck high. The clocked inverters drive q directly,
* so q moves one stage after the clock edge: 20 to 75 ps after the ck1g edge
* into a retimer over the three corners (tx_retimer bench). lvt n of 1.26 um
* and two 1.68 um p fingers bring the p stack's rise near the fall.
XMselect0_nclk        q                  ckb        select0_nmid       vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  ad=0.3654  as=0.1764  pd=3.1   ps=2.8
XMselect0_ndata       select0_nmid       hold0_b    vss                vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  ad=0.1764  as=0.3654  pd=2.8   ps=3.1
XMselect0_pclk        q                  ck         select0_pmid       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.2352  pd=1.96  ps=3.64  m=2
XMselect0_pdata       select0_pmid       hold0_b    vdd                vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.4872  pd=3.64  ps=3.94  m=2

XMselect1_nclk        q                  ck         select1_nmid       vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  ad=0.3654  as=0.1764  pd=3.1   ps=2.8
XMselect1_ndata       select1_nmid       hold1_b    vss                vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26  l=0.15  ad=0.1764  as=0.3654  pd=2.8   ps=3.1
XMselect1_pclk        q                  ckb        select1_pmid       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.2352  pd=1.96  ps=3.64  m=2
XMselect1_pdata       select1_pmid       hold1_b    vdd                vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.4872  pd=3.64  ps=3.94  m=2

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* route to the next level or to the retimer, about 25 um of met2
Cwire                 q                  vss        4f

.ends tx_mux2
