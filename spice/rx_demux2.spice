* ---------------------------------------------------------------------------
* rx_demux2.spice    CMOS 1:2 demux, both outputs move at the ck fall
* ---------------------------------------------------------------------------
.subckt rx_demux2 d ck ckb q0 q1 vdd vss

* Minimum devices: the fastest stage runs at 1 GHz, 500 ps per latch against
* about one FO4, 97 ps at ss (delay table, nfet_01v8 0.42/0.84). The latches
* are dynamic, with 2 ns of hold at 250 MHz.

* ---------------------------------------------------------------------------
* q0, sampled at the ck rise
* ---------------------------------------------------------------------------
* three latches, open while ck low, high, low, so q0 moves at the ck fall
XMrise_a_nclk   rise_a_b     ckb       rise_a_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMrise_a_ndata  rise_a_nmid  d         vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMrise_a_pclk   rise_a_b     ck        rise_a_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMrise_a_pdata  rise_a_pmid  d         vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMrise_b_nclk   rise_b       ck        rise_b_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMrise_b_ndata  rise_b_nmid  rise_a_b  vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMrise_b_pclk   rise_b       ckb       rise_b_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMrise_b_pdata  rise_b_pmid  rise_a_b  vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMrise_c_nclk   rise_c_b     ckb       rise_c_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMrise_c_ndata  rise_c_nmid  rise_b    vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMrise_c_pclk   rise_c_b     ck        rise_c_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMrise_c_pdata  rise_c_pmid  rise_b    vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
* output inverter, fan-out 2 to 5 into the next stage or the FIFO and the route
XMout0_n        q0           rise_c_b  vss          vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMout0_p        q0           rise_c_b  vdd          vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1

* ---------------------------------------------------------------------------
* q1, sampled at the ck fall
* ---------------------------------------------------------------------------
* two latches, open while ck high and low, and an inverter between them so
* that q1 keeps d's polarity
XMfall_a_nclk   fall_a_b     ck        fall_a_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMfall_a_ndata  fall_a_nmid  d         vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMfall_a_pclk   fall_a_b     ckb       fall_a_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMfall_a_pdata  fall_a_pmid  d         vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMfall_mid_n    fall_a       fall_a_b  vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMfall_mid_p    fall_a       fall_a_b  vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMfall_b_nclk   fall_b_b     ckb       fall_b_nmid  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.0588  pd=1.42  ps=1.12
XMfall_b_ndata  fall_b_nmid  fall_a    vss          vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.0588  as=0.1218  pd=1.12  ps=1.42
XMfall_b_pclk   fall_b_b     ck        fall_b_pmid  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.1176  pd=2.26  ps=1.96
XMfall_b_pdata  fall_b_pmid  fall_a    vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.1176  as=0.2436  pd=1.96  ps=2.26
XMout1_n        q1           fall_b_b  vss          vss  sky130_fd_pr__nfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMout1_p        q1           fall_b_b  vdd          vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* route to the next stage, about 25 um of met2 each
Cwireq0         q0           vss       4f
Cwireq1         q1           vss       4f

.ends rx_demux2
