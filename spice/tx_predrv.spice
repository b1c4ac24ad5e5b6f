* ---------------------------------------------------------------------------
* tx_predrv.spice    open-drain CML pre-driver with idle
* ---------------------------------------------------------------------------
.subckt tx_predrv inp inn en outp outn ibias vdd vss

* ---------------------------------------------------------------------------
* Switching pair
* ---------------------------------------------------------------------------
* 135 uA/um: Vgs 1.11 V at ss (gmid table, l=0.15), so the source stays above the tail's Vdsat
XMinp  drainn  inp  common  vss  sky130_fd_pr__nfet_01v8_lvt  w=20  l=0.15  nf=4  ad=2.8  as=4.3  pd=21.12  ps=31.72
XMinn  drainp  inn  common  vss  sky130_fd_pr__nfet_01v8_lvt  w=20  l=0.15  nf=4  ad=2.8  as=4.3  pd=21.12  ps=31.72

* ---------------------------------------------------------------------------
* Tail mirror and idle switch
* ---------------------------------------------------------------------------
* 12.5 uA/um at l=0.5, ratio 26 for 2.6 mA at tt. The 4 um2 reference gives
* a tail current sigma of 1.3 % at ss and 2.0 % at ff (12 mismatch samples).
* A 1 um long mirror nearly halves that but leaves the tail in triode at ss.
XMref   ibias   ibias  foothold  vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5   nf=2   ad=2.32   as=2.32   pd=17.16  ps=17.16
XMtail  common  ibias  foot      vss  sky130_fd_pr__nfet_01v8_lvt  w=208  l=0.5   nf=52  ad=29.12  as=31.52  pd=222.6  ps=239.8

* 50 mV drop at tt, 70 mV at ss (operating point). The reference carries a copy
* of the idle switch, held on, so the drop does not skew the ratio.
XMhold  foothold  vdd  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.6   l=0.15  nf=1   ad=0.464  as=0.464  pd=3.78   ps=3.78
XMidle  foot      en   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=41.6  l=0.15  nf=26  ad=5.824  as=6.304  pd=48.88  ps=52.68

* Full-swing inputs cross near mid-supply, where both pair devices are off.
* The tail then empties the common node, and the device that turns on refills
* it from its output, which speeds the falling edge and lowers the select's
* clock crossing. A MIM holds the common node through the crossing.
XCcommon  common  vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* route to the select's gates, about 60 um of 1 um met2 each
Rwirep   drainp  outp  7.5
Cwirep0  drainp  vss   4f
Cwirep1  outp    vss   4f
Rwiren   drainn  outn  7.5
Cwiren0  drainn  vss   4f
Cwiren1  outn    vss   4f
* bias route from the bias block, about 300 um of met1
Cwirebias  ibias  vss  30f

.ends tx_predrv
