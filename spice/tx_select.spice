* ---------------------------------------------------------------------------
* tx_select.spice    series-gated 2:1 select and output driver
* ---------------------------------------------------------------------------
.subckt tx_select d0p d0n d1p d1n ckp ckn padp padn ibias mode vdd vss

* ---------------------------------------------------------------------------
* Back-termination
* ---------------------------------------------------------------------------
* 50.4 ohm at tt (61.0 at ss, 42.5 at ff), body 41.4 ohm
* Two heads and their landing (r) of 9.0 ohm: three rows of 35 licons a head,
* from Magic's extraction with resistance (layout/tx_select_heads.txt)
XRtermp  vdd  padp  sky130_fd_pr__res_generic_po  w=12  l=10.25  r=9.0
XRtermn  vdd  padn  sky130_fd_pr__res_generic_po  w=12  l=10.25  r=9.0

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
* 12.5 uA/um: Vdsat 0.23 V at ss (tx_headroom bench, lvt l=0.5), ratio 79, 7.8 mA at tt
* Two equal halves of 79 fingers. Half b is switched off in the 4 mA mode, so
* half a alone keeps the same density, Vdsat and headroom at ratio 39.5.
* The 4 um2 reference has a Vt sigma of 2.7 mV, and the tail current's sigma
* is 1.5 % at ss and 2.1 % at ff (12 mismatch samples). A wider reference at
* l=0.25 did not help (16/0.25 left the spread as it was): at a fixed current
* the mirror's mismatch falls with its length, not its width.
* The lvt tail carries a third of the drain capacitance of a regular device,
* which the tail node charges at every clock crossing. The longer mirror
* doubles the tail's width and drain capacitance, and the pad dip inside runs
* of equal bits grew from 85 to 102 mV at tt (tx_driver bench).
XMref    ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=0.5   nf=2    ad=2.32   as=2.32   pd=17.16  ps=17.16
XMtaila  tail   ibias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5   nf=79   ad=44.84  as=44.84  pd=342.4  ps=342.4
XMtailb  tail   tailb  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=316  l=0.5   nf=79   ad=44.84  as=44.84  pd=342.4  ps=342.4

* The tail node dips at every clock crossing and kicks the mirror gate through
* Cgd, which drops the tail current for about 150 ps. Hold the gate with a MIM.
* The long tail's own gate carries most of the hold. A 30 x 30 um MIM gave
* the same pads at tt (tx_driver bench), but the bias outputs settled 14 ns
* later at tt after a supply ramp from zero (bias_startup bench).
XChold  ibias  vss  sky130_fd_pr__cap_mim_m3_1  w=15  l=15

* ---------------------------------------------------------------------------
* Mode switch: 8 mA with mode high, 4 mA with mode low
* ---------------------------------------------------------------------------
* Half b's gate is switched rather than its source, so no switch sits in the
* 8 mA path. Its own gate capacitance holds it against the tail's kicks, and
* the dip inside runs stays within 0.1 mV of the unsplit tail's whatever the
* pass (tx_driver bench, tt).
* The pass is sized for start-up instead. The bias block's boost lets go once
* ibias passes its threshold, so tailb must follow ibias closely until then.
* At tt the tails settled in 10.7, 7.1 and 5.8 ns with a pass of 4, 16 and
* 32 um, against 6.4 ns before the split (bias_startup bench).
* A 1 um clamp holds tailb within 20 mV of vss against the same kicks in the
* 4 mA mode (tx_driver bench with mode low, tt, ss and ff). The inverter only
* drives the clamp's gate. No switch carries DC current, so all four are
* regular devices at minimum length.
XMpass   ibias  mode   tailb  vss  sky130_fd_pr__nfet_01v8  w=32   l=0.15  nf=8  ad=9.28   as=9.28   pd=68.64  ps=68.64
XMclamp  tailb  moden  vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMinvp   moden  mode   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMinvn   moden  mode   vss    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends tx_select
