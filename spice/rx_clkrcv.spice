* ---------------------------------------------------------------------------
* rx_clkrcv.spice    forwarded clock receiver, CML in, CMOS out
* ---------------------------------------------------------------------------
.subckt rx_clkrcv inp inn ck ckb ibias vdd vss

* Every transistor is m copies of one finger (nf=1). Without ngbehavior=hsa an nf
* device is binned by its total width and evaluated at its finger width.

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* 1.8 um per 25 uA, gm/Id 8 and Vdsat 0.19 V (gmid table, l=0.5, tt), diode 4 units, tails 40
xdiode  ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8       w=1.8   l=0.5   nf=1  ad=0.252  as=0.387  pd=2.08   ps=3.13   m=4
xtail1  tail1  ibias  vss    vss  sky130_fd_pr__nfet_01v8       w=1.8   l=0.5   nf=1  ad=0.252  as=0.2655 pd=2.08   ps=2.185  m=40
xtail2  tail2  ibias  vss    vss  sky130_fd_pr__nfet_01v8       w=1.8   l=0.5   nf=1  ad=0.252  as=0.2655 pd=2.08   ps=2.185  m=40

* ---------------------------------------------------------------------------
* Preamplifier and limiter
* ---------------------------------------------------------------------------
* 1 mA into 400 ohm gives 400 mV per side at tt and a gain of 2.4 at balance.
* The second stage limits, so the coupled inverters see full CML edges even
* from 250 mVppd at the pads.
* 23.2 um: gm/Id 12 at balance, 21.7 uA/um (gmid table, lvt l=0.15, tt)
xinp    cmln   inp    tail1  vss  sky130_fd_pr__nfet_01v8_lvt   w=5.8   l=0.15  nf=1  ad=0.812  as=1.247  pd=6.08   ps=9.13   m=4
xinn    cmlp   inn    tail1  vss  sky130_fd_pr__nfet_01v8_lvt   w=5.8   l=0.15  nf=1  ad=0.812  as=1.247  pd=6.08   ps=9.13   m=4
* 400 ohm, body plus two heads of 6 licons (r), 15 ps per stage at 400 mV (delay table, tt)
xloadp  vdd    cmlp   sky130_fd_pr__res_generic_po      w=2     l=13.97  r=53.7
xloadn  vdd    cmln   sky130_fd_pr__res_generic_po      w=2     l=13.97  r=53.7

xlimp   limn   cmlp   tail2  vss  sky130_fd_pr__nfet_01v8_lvt   w=5.8   l=0.15  nf=1  ad=0.812  as=1.247  pd=6.08   ps=9.13   m=4
xlimn   limp   cmln   tail2  vss  sky130_fd_pr__nfet_01v8_lvt   w=5.8   l=0.15  nf=1  ad=0.812  as=1.247  pd=6.08   ps=9.13   m=4
xlloadp vdd    limp   sky130_fd_pr__res_generic_po      w=2     l=13.97  r=53.7
xlloadn vdd    limn   sky130_fd_pr__res_generic_po      w=2     l=13.97  r=53.7

* ---------------------------------------------------------------------------
* Coupling and trip-point bias
* ---------------------------------------------------------------------------
* 59 fF against about 5 fF of inverter input loses 8 % of the swing. With the
* 5 kohm bias resistors the corner is 530 MHz and the time constant 0.3 ns.
xcoupp  gatep  limp   sky130_fd_pr__cap_mim_m3_1        w=5.3   l=5.3
xcoupn  gaten  limn   sky130_fd_pr__cap_mim_m3_1        w=5.3   l=5.3
* Each input is held at the replica's trip point through its own resistor, not
* by feedback around the inverter, which would set the average output instead
* of the crossing.
xbiasp  gatep  vbias  sky130_fd_pr__res_generic_po      w=0.35  l=28.5   r=322
xbiasn  gaten  vbias  sky130_fd_pr__res_generic_po      w=0.35  l=28.5   r=322
* replica of the first inverters at half size, input tied to output
xnrep   vbias  vbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=1
xprep   vbias  vbias  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt   w=1.5   l=0.35  nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   m=1
xdecap  vbias  vss    sky130_fd_pr__cap_mim_m3_1        w=5     l=5

* ---------------------------------------------------------------------------
* CMOS stages
* ---------------------------------------------------------------------------
* The clock nets carry about 160 fF: the 60 fF below, the 60 fF wire across
* the slice that the lane adds, and eight deskew line inputs. The fourth
* stage drives them at a fan-out near 3.5. The pfet is 2.4 times the nfet
* because a 2x stage rises slower than it falls (delay table FO4, 1.0/2.0,
* 70.9 and 64.0 ps).
* The first inverters are low-threshold devices because their gates swing
* only about 220 mV each way around the trip point. At ss, 1.71 V and -40 C
* the standard thresholds (0.85 and 0.88 V) add up to more than the supply,
* a standard inverter carries 2.6 uA at its trip point and the chain never
* toggles. The lvt pair carries 27 uA there, near the standard pair at tt.
* 0.35 um is the shortest lvt pfet the kit models.
xn1p    in1p   gatep  vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
xp1p    in1p   gatep  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt   w=3     l=0.35  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   m=1
xn1n    in1n   gaten  vss    vss  sky130_fd_pr__nfet_01v8_lvt   w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
xp1n    in1n   gaten  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt   w=3     l=0.35  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   m=1

xn2p    in2p   in1p   vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
xp2p    in2p   in1p   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.4   l=0.15  nf=1  ad=0.696  as=0.696  pd=5.38   ps=5.38   m=1
xn2n    in2n   in1n   vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
xp2n    in2n   in1n   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.4   l=0.15  nf=1  ad=0.696  as=0.696  pd=5.38   ps=5.38   m=1

* The duty cycle at ck follows the rise-fall difference of the second and
* fourth stages less that of the first and third. Each difference moves
* with temperature in step with its stage's delay, and the lvt first stage
* hardly moves at all. A small third stage and a large fourth one even out
* the parts that move, and the first stage's wider pfet centres the rest.
* Over the seven corners ck duty is -5.8 to +7.4 ps from 250 mVppd with
* the lane's load (rx_clock bench).
xn3p    in3p   in2p   vss    vss  sky130_fd_pr__nfet_01v8       w=1.8   l=0.15  nf=1  ad=0.522  as=0.522  pd=4.18   ps=4.18   m=1
xp3p    in3p   in2p   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.2   l=0.15  nf=1  ad=0.308  as=0.638  pd=2.48   ps=4.98   m=2
xn3n    in3n   in2n   vss    vss  sky130_fd_pr__nfet_01v8       w=1.8   l=0.15  nf=1  ad=0.522  as=0.522  pd=4.18   ps=4.18   m=1
xp3n    in3n   in2n   vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.2   l=0.15  nf=1  ad=0.308  as=0.638  pd=2.48   ps=4.98   m=2

xn4p    ck     in3p   vss    vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15  nf=1  ad=0.42   as=0.87   pd=3.28   ps=6.58   m=3
xp4p    ck     in3p   vdd    vdd  sky130_fd_pr__pfet_01v8       w=3.6   l=0.15  nf=1  ad=0.504  as=0.774  pd=3.88   ps=5.83   m=6
xn4n    ckb    in3n   vss    vss  sky130_fd_pr__nfet_01v8       w=3     l=0.15  nf=1  ad=0.42   as=0.87   pd=3.28   ps=6.58   m=3
xp4n    ckb    in3n   vdd    vdd  sky130_fd_pr__pfet_01v8       w=3.6   l=0.15  nf=1  ad=0.504  as=0.774  pd=3.88   ps=5.83   m=6

* ---------------------------------------------------------------------------
* Cross-coupled pairs
* ---------------------------------------------------------------------------
* Each pair pulls the crossings of the two chains together. The stages from
* the coupled inverters onwards differ in threshold and edge rate over the
* corners, which moves both clocks' duty cycle the same way, and the pairs
* cancel that common part. They have a fifth to a half of the strength of the
* stage they sit on, and none sits on in1, whose swing is not yet full.
xnkin2p in2n   in2p   vss    vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=1
xpkin2p in2n   in2p   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.2   l=0.15  nf=1  ad=0.348  as=0.348  pd=2.98   ps=2.98   m=1
xnkin2n in2p   in2n   vss    vss  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   m=1
xpkin2n in2p   in2n   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.2   l=0.15  nf=1  ad=0.348  as=0.348  pd=2.98   ps=2.98   m=1

xnkin3p in3n   in3p   vss    vss  sky130_fd_pr__nfet_01v8       w=0.75  l=0.15  nf=1  ad=0.2175 as=0.2175 pd=2.08   ps=2.08   m=1
xpkin3p in3n   in3p   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.8   l=0.15  nf=1  ad=0.522  as=0.522  pd=4.18   ps=4.18   m=1
xnkin3n in3p   in3n   vss    vss  sky130_fd_pr__nfet_01v8       w=0.75  l=0.15  nf=1  ad=0.2175 as=0.2175 pd=2.08   ps=2.08   m=1
xpkin3n in3p   in3n   vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.8   l=0.15  nf=1  ad=0.522  as=0.522  pd=4.18   ps=4.18   m=1

xnkck   ckb    ck     vss    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   m=1
xpkck   ckb    ck     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.4   l=0.15  nf=1  ad=0.336  as=0.696  pd=2.68   ps=5.38   m=2
xnkckb  ck     ckb    vss    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   m=1
xpkckb  ck     ckb    vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.4   l=0.15  nf=1  ad=0.336  as=0.696  pd=2.68   ps=5.38   m=2

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cwirep  ck     vss    60f    $ 300 um met3 across the slice to eight deskew lines
cwiren  ckb    vss    60f    $ 300 um met3 across the slice to eight deskew lines
cbias   ibias  vss    10f    $ 100 um met2 from the bias block

.ends rx_clkrcv
