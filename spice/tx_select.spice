* ---------------------------------------------------------------------------
* tx_select.spice    series-gated 2:1 select and output driver
* ---------------------------------------------------------------------------
.subckt tx_select d0p d0n d1p d1n ckp ckn padp padn ibias mode vdd vss

* ---------------------------------------------------------------------------
* Back-termination
* ---------------------------------------------------------------------------
* 50.4 ohm at tt (61.0 at ss, 42.6 at ff), body 41.2 ohm
* Two heads (r) of 35 licon at 152 ohm and 35 mcon at 9.3 ohm
XRtermp  vdd  padp  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
XRtermn  vdd  padn  sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2

* ---------------------------------------------------------------------------
* Data pairs
* ---------------------------------------------------------------------------
* 40 uA/um at 8 mA: gm/Id 7.3, Vdsat 0.21 V, 1.21 fF/um at ss (gmid table, l=0.15)
* Width is half the 0.2 V overdrive size, so the gate settles within the half cycle.
* Drains sit on the shared strips.
XMd0p  padn  d0p  s0  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40  ad=28  as=29.5  pd=211.2  ps=221.8
XMd0n  padp  d0n  s0  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40  ad=28  as=29.5  pd=211.2  ps=221.8
XMd1p  padn  d1p  s1  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40  ad=28  as=29.5  pd=211.2  ps=221.8
XMd1n  padp  d1n  s1  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40  ad=28  as=29.5  pd=211.2  ps=221.8

* ---------------------------------------------------------------------------
* Clock pair
* ---------------------------------------------------------------------------
* 40 uA/um at 8 mA: gm/Id 7.3, Vdsat 0.21 V at ss (gmid table, l=0.15)
XMckp  s0  ckp  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40  ad=28  as=29.5  pd=211.2  ps=221.8
XMckn  s1  ckn  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=200  l=0.15  nf=40  ad=28  as=29.5  pd=211.2  ps=221.8

* ---------------------------------------------------------------------------
* Tail mirror
* ---------------------------------------------------------------------------
* 25 uA/um: Vdsat 0.21 V at ss (gmid table, lvt l=0.25), ratio 79 for 8.0 mA at tt
* The lvt tail carries a third of the drain capacitance of a regular device,
* which the tail node charges at every clock crossing.
XMref   ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.25  nf=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMtail  tail   ibias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.25  nf=79  ad=44.84  as=44.84  pd=342.4  ps=342.4

* The tail node dips at every clock crossing and kicks the mirror gate through
* Cgd, which drops the tail current for about 150 ps. Hold the gate with a MIM.
XChold  ibias  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* The mode pin is not connected until the 4 mA tail is added.

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* pad straps, about 50 um of 10 um met5 each
Cwirepadp  padp   vss  20f
Cwirepadn  padn   vss  20f
* bias route from the bias block, about 300 um of met1
Cwirebias  ibias  vss  30f

.ends tx_select
