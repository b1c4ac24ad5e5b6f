* ---------------------------------------------------------------------------
* tx_cml_div2.spice    CML divide-by-two, 2 GHz to 1 GHz
* ---------------------------------------------------------------------------
.subckt tx_cml_div2 ckp ckn outp outn ibias vdd vss

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Every transistor is m copies of one finger (nf=1). Without ngbehavior=hsa an nf
* device is binned by its total width, and some of those bins fail at ff.
* 1 kohm: 500 mV per side at 0.5 mA, 410 mV at ff, 620 mV at ss; body plus two heads of 3 licons (r)
XR1p      vdd       q1p       sky130_fd_pr__res_generic_po  w=1  l=17.48  r=107.3
XR1n      vdd       q1n       sky130_fd_pr__res_generic_po  w=1  l=17.48  r=107.3
XR2p      vdd       q2p       sky130_fd_pr__res_generic_po  w=1  l=17.48  r=107.3
XR2n      vdd       q2n       sky130_fd_pr__res_generic_po  w=1  l=17.48  r=107.3

* ---------------------------------------------------------------------------
* Latch 1, open while ckp is high
* ---------------------------------------------------------------------------
* data and clock pairs 12 um: gm/Id 12 at balance, 21.6 uA/um (gmid table, lvt l=0.15, tt)
* hold pair 8 um: loop gain about 2.5 at balance with the 1 kohm load
XM1dp     q1n       q2n       data1     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3
XM1dn     q1p       q2p       data1     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3
XM1hp     q1n       q1p       hold1     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.56    as=1.16    pd=4.28    ps=8.58    m=2
XM1hn     q1p       q1n       hold1     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.56    as=1.16    pd=4.28    ps=8.58    m=2
XM1cp     data1     ckp       tail1     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3
XM1cn     hold1     ckn       tail1     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3

* ---------------------------------------------------------------------------
* Latch 2, open while ckn is high
* ---------------------------------------------------------------------------
XM2dp     q2n       q1p       data2     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3
XM2dn     q2p       q1n       data2     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3
XM2hp     q2n       q2p       hold2     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.56    as=1.16    pd=4.28    ps=8.58    m=2
XM2hn     q2p       q2n       hold2     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.56    as=1.16    pd=4.28    ps=8.58    m=2
XM2cp     data2     ckn       tail2     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3
XM2cn     hold2     ckp       tail2     vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=1  ad=0.76    as=0.76    pd=5.713   ps=5.713   m=3

* ---------------------------------------------------------------------------
* Tail mirrors
* ---------------------------------------------------------------------------
* 1.83 um per 25 uA: gm/Id 8, Vdsat 0.19 V (gmid table, l=0.5, tt); diode 4 units, tails 20
* 0.5 mA per latch: a fan-out-of-one stage takes 17.9 ps at 500 mV (delay table, tt; 23.2 ps at ss),
* and a latch output carries about two such loads, far inside the 250 ps half period
XMdiode   ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.3934  pd=2.11    ps=3.175   m=4
XMtail1   tail1     ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.2837  pd=2.11    ps=2.323   m=20
XMtail2   tail2     ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.2837  pd=2.11    ps=2.323   m=20

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* to the 1 GHz converter, about 50 um of 0.5 um met2 each
Rwirep    q1p       outp      12.5
Cwirep0   q1p       vss       5f
Cwirep1   outp      vss       5f
Rwiren    q1n       outn      12.5
Cwiren0   q1n       vss       5f
Cwiren1   outn      vss       5f
* bias route from the bias block, about 300 um of met1
Cwirebias ibias     vss       30f

.ends tx_cml_div2
