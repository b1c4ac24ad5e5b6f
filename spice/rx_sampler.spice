* ---------------------------------------------------------------------------
* rx_sampler.spice    track-and-latch sampler with offset trim
* ---------------------------------------------------------------------------
.subckt rx_sampler inp inn ck ckb trim0 trim1 trim2 trim3 trim4 trim5 sign q qb ibias
+ vdd vss

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cinp   inp   vss 5f      $ 50 um met2 from the termination
cinn   inn   vss 5f      $ 50 um met2 from the termination
cck    ck    vss 5f      $ 50 um met2 from the deskew line
cckb   ckb   vss 5f      $ 50 um met2 from the deskew line
cq     q     vss 3f      $ 30 um met1 to the latch or demux
cqb    qb    vss 3f      $ 30 um met1
cbias  ibias vss 10f     $ 100 um met2 from the bias block
ctrim0 trim0 vss 2f      $ 20 um met1 from the trim register
ctrim1 trim1 vss 2f
ctrim2 trim2 vss 2f
ctrim3 trim3 vss 2f
ctrim4 trim4 vss 2f
ctrim5 trim5 vss 2f
csign  sign  vss 2f

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The diode is made of the DAC's own unit finger, so the trim step tracks the
* reference exactly. Tails use 4 um fingers at the same current density.
xbias  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=44 mult=44
+      ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 2.27 uA/um, gm/Id 15 at l=1

* ---------------------------------------------------------------------------
* Master, current-mode track and latch
* ---------------------------------------------------------------------------
* mp rises when inp is above inn. Tracks while ck is low.
xrmp    vdd mp sky130_fd_pr__res_generic_po w=1.5 l=30   $ 1.45 kohm, 0.44 V swing at 0.3 mA
xrmn    vdd mn sky130_fd_pr__res_generic_po w=1.5 l=30
cmp    mp  vss 3f       $ poly body, a third of it
cmn    mn  vss 3f

xmip   mn inp mtrack vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4
+      ad=2.24 as=3.44 pd=1.12 ps=17.7     $ 9.4 uA/um, gm/Id 13.6, gain 3
xmin   mp inn mtrack vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4
+      ad=2.24 as=3.44 pd=1.12 ps=17.7
xmlp   mp mn  mlatch vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+      ad=1.12 as=2.32 pd=0.56 ps=17.2     $ gm/Id 12.5, loop gain 2.7
xmln   mn mp  mlatch vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+      ad=1.12 as=2.32 pd=0.56 ps=17.2
xmst   mtrack ckb mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl   mlatch ck  mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail mtail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=176 mult=176
+      ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.29 mA

* ---------------------------------------------------------------------------
* Offset trim DAC
* ---------------------------------------------------------------------------
* Binary-weighted unit fingers sink from one master load. sign high pulls mp
* down, which raises the input threshold.
xd0    dd0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=1 mult=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1    dd1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=2 mult=2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2    dd2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=4 mult=4
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    dd3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=8 mult=8
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4    dd4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=16 mult=16
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5    dd5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 m=32 mult=32
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

xs0    dsum trim0 dd0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1    dsum trim1 dd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2    dsum trim2 dd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3    dsum trim3 dd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4    dsum trim4 dd4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5    dsum trim5 dd5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

xsignp mp   sign  dsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xsignn mn   signb dsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xsip   signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsin   signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Slave CML latch
* ---------------------------------------------------------------------------
* Transparent while ck is high. The shared resistor lowers the common mode
* by 0.25 V so the converter's input pair keeps its headroom at ff.
xrscm   vdd scm sky130_fd_pr__res_generic_po w=1 l=17   $ 1.27 kohm
xrsp    scm sp  sky130_fd_pr__res_generic_po w=1 l=27   $ 1.99 kohm, 0.4 V swing
xrsn    scm sn  sky130_fd_pr__res_generic_po w=1 l=27
csp    sp  vss 3f       $ poly body, a third of it
csn    sn  vss 3f

xneup  sp mp sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xneun  sn mn sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xsip2  sn mp strack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin2  sp mn strack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xslp   sp sn slatch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58     $ gm/Id 11.3, loop gain 2.3
xsln   sn sp slatch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xsst   strack ck  stail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xssl   slatch ckb stail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xstail stail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=132 mult=132
+      ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.2 mA

* ---------------------------------------------------------------------------
* CML to CMOS
* ---------------------------------------------------------------------------
xcip   ca sp ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xcin   cb sn ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xctail ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=88 mult=88
+      ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.15 mA

xcpa   ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xcpb   cb cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xcpm   cm cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xcnm   cm cm vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpo   q  ca vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2
+      ad=1.26 as=2.61 pd=0.56 ps=19.2
xcno   q  cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------
xqbp   qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn   qb q  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rx_sampler
