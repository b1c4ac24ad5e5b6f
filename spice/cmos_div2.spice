* ---------------------------------------------------------------------------
* cmos_div2.spice    CMOS divide-by-two, toggles at the ck rise
* ---------------------------------------------------------------------------
.subckt cmos_div2 ck ckb q qb vdd vss

* There is no reset, so the output starts in either phase.

* ---------------------------------------------------------------------------
* Master, open while ck low
* ---------------------------------------------------------------------------
* The master must settle within half an input period, 250 ps at 2 GHz. The
* two inverters (1.5/3.0) drive the slave's data devices, so the clocked
* inverter sees only their input and the chain settles about 200 ps after
* the ck fall at ss. qb feeds the master, so a heavy qb load lowers the
* highest input frequency, which the 2 GHz stage of the receiver avoids.
XMmaster_in_nclk     master            ckb       master_in_nmid    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26   ps=1.96
XMmaster_in_ndata    master_in_nmid    qb        vss               vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96   ps=2.26
XMmaster_in_pclk     master            ck        master_in_pmid    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.2352  pd=3.94   ps=3.64
XMmaster_in_pdata    master_in_pmid    qb        vdd               vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.2352  as=0.4872  pd=3.64   ps=3.94
XMmaster_out_n       master_b          master    vss               vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMmaster_out_p       master_b          master    vdd               vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
XMmaster_copy_n      master_t          master_b  vss               vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58
XMmaster_copy_p      master_t          master_b  vdd               vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58
* minimum keeper, needed only while ck is high
XMmaster_hold_nclk   master            ck        master_hold_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42   ps=1.12
XMmaster_hold_ndata  master_hold_nmid  master_b  vss               vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12   ps=1.42
XMmaster_hold_pclk   master            ckb       master_hold_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26   ps=1.96
XMmaster_hold_pdata  master_hold_pmid  master_b  vdd               vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96   ps=2.26

* ---------------------------------------------------------------------------
* Slave, open while ck high
* ---------------------------------------------------------------------------
* Each slave node drives an output inverter directly, so ck to q is two
* stages. Two n fingers of 0.84 um and three p fingers of 2.0 um keep the
* stack's rise and fall within 30 ps of each other at tt.
XMslave_true_nclk    slave             ck        slave_true_nmid   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.1176  pd=1.12   ps=1.96   m=2
XMslave_true_ndata   slave_true_nmid   master_t  vss               vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96   ps=2.26   m=2
XMslave_true_pclk    slave             ckb       slave_true_pmid   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.38    as=0.28    pd=3.047  ps=4.28   m=3
XMslave_true_pdata   slave_true_pmid   master_t  vdd               vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.28    as=0.38    pd=4.28   ps=3.047  m=3

XMslave_comp_nclk    slave_b           ck        slave_comp_nmid   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.1176  pd=1.12   ps=1.96   m=2
XMslave_comp_ndata   slave_comp_nmid   master_b  vss               vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96   ps=2.26   m=2
XMslave_comp_pclk    slave_b           ckb       slave_comp_pmid   vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.38    as=0.28    pd=3.047  ps=4.28   m=3
XMslave_comp_pdata   slave_comp_pmid   master_b  vdd               vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.28    as=0.38    pd=4.28   ps=3.047  m=3

* weak cross-coupled keeper, l=0.3
XMkeep_true_n        slave             slave_b   vss               vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMkeep_true_p        slave             slave_b   vdd               vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMkeep_comp_n        slave_b           slave     vss               vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMkeep_comp_p        slave_b           slave     vdd               vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------
* For the slice's transmit clock nets: 0.65 pF (the 250 MHz net with eight
* wires' trees and 300 um of route) gives edges of 0.52 to 0.56 ns (10-90 %)
* at ss. The p side is three times the n side so that both edges match on
* that load. With a light load q moves 150 to 170 ps after the ck rise at ss.
XMbuffer_true_n      q                 slave_b   vss               vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.21    as=0.3225  pd=1.78   ps=2.68   m=4
XMbuffer_true_p      q                 slave_b   vdd               vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.42    as=0.57    pd=3.28   ps=4.38   m=6
XMbuffer_comp_n      qb                slave     vss               vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.21    as=0.3225  pd=1.78   ps=2.68   m=4
XMbuffer_comp_p      qb                slave     vdd               vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.42    as=0.57    pd=3.28   ps=4.38   m=6

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* local route to the first loads, about 25 um of met2 each
Cwireq               q                 vss       4f
Cwireqb              qb                vss       4f

.ends cmos_div2
