* ---------------------------------------------------------------------------
* tx_clkrep.spice    retimer clock-to-output replica, three inverters shorter
* ---------------------------------------------------------------------------
.subckt tx_clkrep ck ckb outp outn vdd vss

* ---------------------------------------------------------------------------
* Replica slave
* ---------------------------------------------------------------------------
* The retimer's slave with its data devices held on: slave follows ckb and
* slave_b follows ck, each pulled by the clocked device that moves a retimer's
* slave at that edge (ck rise for the d1 retimer, ck fall for the d0 retimer).
* Three fingers of the retimer's sizes, because each node drives the last
* output stage directly and its load is three times the retimer's.
XMslave_nclk     slave         ck       slave_nmid    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.1596  as=0.1176  pd=1.5   ps=1.96  m=3
XMslave_ndata    slave_nmid    vdd      vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.1176  as=0.1596  pd=1.96  ps=1.5   m=3
XMslave_pclk     slave         ck       slave_pmid    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.3192  as=0.2352  pd=2.62  ps=3.64  m=3
XMslave_pdata    slave_pmid    vss      vdd           vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.3192  pd=3.64  ps=2.62  m=3

XMslave_b_nclk   slave_b       ckb      slave_b_nmid  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.1596  as=0.1176  pd=1.5   ps=1.96  m=3
XMslave_b_ndata  slave_b_nmid  vdd      vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84  l=0.15  ad=0.1176  as=0.1596  pd=1.96  ps=1.5   m=3
XMslave_b_pclk   slave_b       ckb      slave_b_pmid  vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.3192  as=0.2352  pd=2.62  ps=3.64  m=3
XMslave_b_pdata  slave_b_pmid  vss      vdd           vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.2352  as=0.3192  pd=3.64  ps=2.62  m=3

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------
* the retimer's last stage, into the clock pre-driver's input
XMdrive_true_n   outp          slave    vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.21    as=0.435   pd=1.78  ps=3.58  m=2
XMdrive_true_p   outp          slave    vdd           vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.42    as=0.87    pd=3.28  ps=6.58  m=2
XMdrive_comp_n   outn          slave_b  vss           vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  ad=0.21    as=0.435   pd=1.78  ps=3.58  m=2
XMdrive_comp_p   outn          slave_b  vdd           vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.42    as=0.87    pd=3.28  ps=6.58  m=2

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* route to the clock pre-driver, about 25 um of met2 each
Cwireoutp        outp          vss      4f
Cwireoutn        outn          vss      4f

.ends tx_clkrep
