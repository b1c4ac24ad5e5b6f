* ---------------------------------------------------------------------------
* tx_clkbuf.spice    CML buffer for the 2 GHz input clock
* ---------------------------------------------------------------------------
.subckt tx_clkbuf ckp ckn outp outn ibias vdd vss

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Every transistor is m copies of one finger (nf=1). Without ngbehavior=hsa an nf
* device is binned by its total width, and some of those bins fail at ff.
* 417 ohm: 500 mV per side at 1.2 mA, 410 mV at ff, 620 mV at ss; body plus two heads of 6 licons (r)
XRp       vdd       drainp    sky130_fd_pr__res_generic_po  w=2  l=14.65  r=53.7
XRn       vdd       drainn    sky130_fd_pr__res_generic_po  w=2  l=14.65  r=53.7

* ---------------------------------------------------------------------------
* Switching pair
* ---------------------------------------------------------------------------
* 30 um: gm/Id 12 at balance, 21.6 uA/um (gmid table, lvt l=0.15, tt)
XMp       drainn    ckp       tail      vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15  nf=1  ad=0.7     as=0.95    pd=5.28    ps=7.047   m=6
XMn       drainp    ckn       tail      vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15  nf=1  ad=0.7     as=0.95    pd=5.28    ps=7.047   m=6

* ---------------------------------------------------------------------------
* Tail mirror
* ---------------------------------------------------------------------------
* 1.83 um per 25 uA: gm/Id 8, Vdsat 0.19 V (gmid table, l=0.5, tt); diode 4 units, tail 48
* 1.2 mA: a fan-out-of-one stage takes 18.0 ps at 500 mV (delay table, tt; 22.9 ps at ss),
* and this stage drives about 2.5 such loads (two divider clock pairs, the converter, 100 um)
XMdiode   ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.3934  pd=2.11    ps=3.175   m=4
XMtail    tail      ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.2676  pd=2.11    ps=2.199   m=48

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* to the divider and the 2 GHz converter, about 100 um of 0.5 um met2 each
Rwirep    drainp    outp      25
Cwirep0   drainp    vss       10f
Cwirep1   outp      vss       10f
Rwiren    drainn    outn      25
Cwiren0   drainn    vss       10f
Cwiren1   outn      vss       10f
* bias route from the bias block, about 300 um of met1
Cwirebias ibias     vss       30f

.ends tx_clkbuf
