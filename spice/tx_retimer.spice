* ---------------------------------------------------------------------------
* tx_retimer.spice    2 GHz CMOS flip-flop with complementary outputs
* ---------------------------------------------------------------------------
.subckt tx_retimer d ck ckb q qb vdd vss

* The n devices are lvt: the retimers' sampling aperture sets the window
* for the ck1g phase (tx_retimer bench), and lvt widens it by about 20 ps at ss.

* ---------------------------------------------------------------------------
* Master, open while ck low
* ---------------------------------------------------------------------------
* transmission gate, so that setup is one gate and one inverter
XMmaster_in_n        master            ckb       d                 vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMmaster_in_p        master            ck        d                 vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMmaster_out_n       master_b          master    vss               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMmaster_out_p       master_b          master    vdd               vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
* minimum keeper, needed only while ck is high
XMmaster_hold_nclk   master            ck        master_hold_nmid  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMmaster_hold_ndata  master_hold_nmid  master_b  vss               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMmaster_hold_pclk   master            ckb       master_hold_pmid  vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMmaster_hold_pdata  master_hold_pmid  master_b  vdd               vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26

* ---------------------------------------------------------------------------
* Slave, open while ck high
* ---------------------------------------------------------------------------
* Both slave nodes are driven from the master at once, so q and qb cross
* together. Fan-out about 3 into the first output inverter. The slave is
* dynamic: it holds for 250 ps, and a keeper's bistable pair made the
* operating point hard to find at ff.
XMslave_true_nclk    slave             ck        slave_true_nmid   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMslave_true_ndata   slave_true_nmid   master_b  vss               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMslave_true_pclk    slave             ckb       slave_true_pmid   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.2352  pd=3.94  ps=3.64
XMslave_true_pdata   slave_true_pmid   master_b  vdd               vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.4872  pd=3.64  ps=3.94

XMslave_comp_nclk    slave_b           ck        slave_comp_nmid   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMslave_comp_ndata   slave_comp_nmid   master    vss               vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMslave_comp_pclk    slave_b           ckb       slave_comp_pmid   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.2352  pd=3.94  ps=3.64
XMslave_comp_pdata   slave_comp_pmid   master    vdd               vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.4872  pd=3.64  ps=3.94

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------
* Two stages of fan-out about 3 into 30 fF: the pre-driver's input takes
* about 20 fF of charge per swing, and the route below adds 4 fF.
* tx_clkrep copies the slave and the last stage, so its edges lead q and qb
* by the delay pair's and the first stage's delay.

* The delay pair holds the old data at the select's gates until the select
* has let go of it, paid from the setup margin. In the tx_timing bench the
* hold is 24 ps at ff and 65 ps at ss (-18 and 4 ps without the pair), and
* the setup margin 139 ps and 64 ps. Its first inverter is small to unload
* the slave.
XMdelay_true_a_n     delay_true_a      slave         vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=0.55  l=0.15  ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMdelay_true_a_p     delay_true_a      slave         vdd           vdd  sky130_fd_pr__pfet_01v8      w=1.1   l=0.15  ad=0.319  as=0.319  pd=2.78 ps=2.78
XMdelay_true_b_n     delay_true        delay_true_a  vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdelay_true_b_p     delay_true        delay_true_a  vdd           vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdelay_comp_a_n     delay_comp_a      slave_b       vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=0.55  l=0.15  ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMdelay_comp_a_p     delay_comp_a      slave_b       vdd           vdd  sky130_fd_pr__pfet_01v8      w=1.1   l=0.15  ad=0.319  as=0.319  pd=2.78 ps=2.78
XMdelay_comp_b_n     delay_comp        delay_comp_a  vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdelay_comp_b_p     delay_comp        delay_comp_a  vdd           vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XMdrive_true_a_n     drive_b           delay_true    vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMdrive_true_a_p     drive_b           delay_true    vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMdrive_comp_a_n     drive             delay_comp    vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMdrive_comp_a_p     drive             delay_comp    vdd           vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMdrive_true_b_n     q                 drive_b       vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.21   as=0.435  pd=1.78 ps=3.58 m=2
XMdrive_true_b_p     q                 drive_b       vdd           vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.42   as=0.87   pd=3.28 ps=6.58 m=2
XMdrive_comp_b_n     qb                drive         vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.21   as=0.435  pd=1.78 ps=3.58 m=2
XMdrive_comp_b_p     qb                drive         vdd           vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.42   as=0.87   pd=3.28 ps=6.58 m=2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* route to the pre-driver, about 25 um of met2 each
Cwireq               q                 vss       4f
Cwireqb              qb                vss       4f

.ends tx_retimer
