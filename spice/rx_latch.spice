* ---------------------------------------------------------------------------
* rx_latch.spice    CMOS latch for the even stream, open while ck low
* ---------------------------------------------------------------------------
.subckt rx_latch d ck ckb q vdd vss

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
* Minimum devices: the stream changes once per 500 ps cycle and the first
* demux stage samples it about 250 ps after the ck fall.
XMpass_nclk   node_b     ckb     pass_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMpass_ndata  pass_nmid  d       vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMpass_pclk   node_b     ck      pass_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMpass_pdata  pass_pmid  d       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMoutput_n    q          node_b  vss        vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMoutput_p    q          node_b  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMhold_nclk   node_b     ck      hold_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMhold_ndata  hold_nmid  q       vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMhold_pclk   node_b     ckb     hold_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMhold_pdata  hold_pmid  q       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26

* ---------------------------------------------------------------------------
* Wire load
* ---------------------------------------------------------------------------
* route to the first demux stage, about 25 um of met2
Cwireq        q          vss     4f

.ends rx_latch
