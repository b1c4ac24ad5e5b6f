* ---------------------------------------------------------------------------
* rx_sampler.spice    track-and-latch sampler with offset trim
* ---------------------------------------------------------------------------
.subckt rx_sampler inp inn ck ckb trim0 trim1 trim2 trim3 trim4 trim5 sign q qb ibias
+ vdd vss

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cinp    inp   vss 5f     $ 50 um met2 from the termination
cinn    inn   vss 5f     $ 50 um met2 from the termination
cck     ck    vss 5f     $ 50 um met2 from the deskew line
cckb    ckb   vss 5f     $ 50 um met2 from the deskew line
cq      q     vss 3f     $ 30 um met1 to the latch or demux
cqb     qb    vss 3f     $ 30 um met1
cbias   ibias vss 10f    $ 100 um met2 from the bias block
ctrim0  trim0 vss 2f     $ 20 um met1 from the trim register
ctrim1  trim1 vss 2f     $ 20 um met1
ctrim2  trim2 vss 2f     $ 20 um met1
ctrim3  trim3 vss 2f     $ 20 um met1
ctrim4  trim4 vss 2f     $ 20 um met1
ctrim5  trim5 vss 2f     $ 20 um met1
csign   sign  vss 2f     $ 20 um met1

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* Every device is m copies of one finger with m and mult set alike, and the
* junctions of its finger row shared out per copy. The kit's mult scales only
* the mismatch, and a finger count picks the model bin by the total width.
* Mirrors are built from one 1 um by 1 um unit, so their ratios are exact.
xbias   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=44 mult=44
+       ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 2.27 uA/um, gm/Id 13.2, Vdsat 0.13 V

* ---------------------------------------------------------------------------
* Master, current-mode track and latch
* ---------------------------------------------------------------------------
* Tracks while ck is low. mp is high when inp is above inn.
xrmp    vdd mp sky130_fd_pr__res_generic_po w=1.5 l=30  $ 0.98 kohm, 0.4 V swing, 25 ps track time constant
xrmn    vdd mn sky130_fd_pr__res_generic_po w=1.5 l=30  $ 1.8 % sigma each, 4 mV sigma at the input
cmp     mp  vss 3f       $ a third of the poly body
cmn     mn  vss 3f       $ a third of the poly body

xmip    mn inp mtrack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 m=4 mult=4
+       ad=0.56 as=0.86 pd=0.28 ps=4.43     $ 12.5 uA/um, gm/Id 12.1, 2.7 mV sigma
xmin    mp inn mtrack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 m=4 mult=4
+       ad=0.56 as=0.86 pd=0.28 ps=4.43
* The latch pair's mismatch acts while the input pair is off and sets most
* of the raw offset, about 10 mV sigma at tt.
xmlp    mp mn  mlatch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2
+       ad=0.56 as=1.16 pd=0.28 ps=8.6      $ 25 uA/um, gm/Id 11.2, loop gain 2.2
xmln    mn mp  mlatch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2
+       ad=0.56 as=1.16 pd=0.28 ps=8.6
xmst    mtrack ckb mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 100 uA/um, Vdsat 0.2 V
xmsl    mlatch ck  mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail  mtail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=176 mult=176
+       ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.4 mA

* ---------------------------------------------------------------------------
* Offset trim DAC
* ---------------------------------------------------------------------------
* Binary-weighted units sink from one master load. sign high pulls mp down,
* which raises the input threshold. The current keeps flowing while the
* master regenerates, after its input pair has let go, so one step is about
* 2.5 times the unit current over gm and does not follow 1/gm over the
* corners.
xd0     dd0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=1 mult=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 1.22 uA unit, 1.3 mV step near code 0
xd1     dd1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=2 mult=2
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2     dd2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=4 mult=4
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3     dd3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=8 mult=8
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4     dd4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=16 mult=16
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5     dd5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 m=32 mult=32
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

xw0     dsum trim0 dd0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1     dsum trim1 dd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2     dsum trim2 dd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xw3     dsum trim3 dd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xw4     dsum trim4 dd4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
xw5     dsum trim5 dd5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

xsteerp mp   sign  dsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xsteern mn   signb dsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp   signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+       ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn   signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+       ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Slave CML latch
* ---------------------------------------------------------------------------
* Transparent while ck is high. The shared resistor lowers the common mode
* by 0.25 V, so the converter's input pair keeps its headroom at ff.
xrscm   vdd scm sky130_fd_pr__res_generic_po w=1 l=17   $ 0.85 kohm
xrsp    scm sp  sky130_fd_pr__res_generic_po w=1 l=27   $ 1.33 kohm, 0.4 V swing
xrsn    scm sn  sky130_fd_pr__res_generic_po w=1 l=27
csp     sp  vss 2f       $ a third of the poly body
csn     sn  vss 2f       $ a third of the poly body

* The slave's input pair turns on as the master starts to regenerate, and its
* gate-drain charge, set by the slave's previous state, kicks the master
* toward the previous decision. The cross-coupled gate capacitors cancel
* that kick.
xsnp    sp mp sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn    sn mn sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58

xsip    sn mp strack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 37.5 uA/um, gm/Id 9.0
xsin    sp mn strack vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xslp    sp sn slatch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58     $ gm/Id 9.0, loop gain 1.8
xsln    sn sp slatch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xsst    strack ck  stail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+       ad=0.87 as=0.87 pd=6.58 ps=6.58
xssl    slatch ckb stail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
+       ad=0.87 as=0.87 pd=6.58 ps=6.58
xstail  stail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=132 mult=132
+       ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.3 mA

* ---------------------------------------------------------------------------
* CML to CMOS
* ---------------------------------------------------------------------------
* A symmetric amplifier whose mirrors drive q rail to rail. The output
* mirrors carry current only while q moves.
xcip    ca sp ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 25 uA/um, gm/Id 11.2
xcin    cb sn ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xctail  ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=88 mult=88
+       ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 0.2 mA

xcpa    ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58     $ Vsg 1.11 V at 25 uA/um
xcpb    cb cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpm    cm cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnm    cm cm vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15
+       ad=0.386 as=0.386 pd=3.24 ps=3.24
xcpo    q  ca vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 mult=2
+       ad=0.84 as=1.74 pd=0.28 ps=12.6     $ 3 x mirror, 0.3 mA edge current
xcno    q  cm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+       ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 3 x mirror

* ---------------------------------------------------------------------------
* Complement output
* ---------------------------------------------------------------------------
xqbp    qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn    qb q  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rx_sampler
