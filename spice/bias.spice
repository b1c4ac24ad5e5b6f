* ---------------------------------------------------------------------------
* bias.spice    100 uA reference fanned out to sixteen blocks
* ---------------------------------------------------------------------------
.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vdd vss

* ---------------------------------------------------------------------------
* Reference sink
* ---------------------------------------------------------------------------
* Every transistor is m copies of one finger (nf=1). Without ngbehavior=hsa an nf
* device is binned by its total width, and some of those bins fail at ff.
* 25 um, l=1: gm/Id 10, 4.4 uA/um, gm/gds 124 (gmid table, tt)
* The reference is diode-connected through 3.7 kohm, which drops its drain to the sink's
* drain voltage, so the two nfets see about the same Vds at every corner.
XRdrop         iref            refdrain        sky130_fd_pr__res_generic_po w=1  l=70  r=107.3
XMref          refdrain        iref            vss             vss             sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=5
XMsink         pcasc           iref            vss             vss             sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=5

* ---------------------------------------------------------------------------
* Self-biased cascode reference
* ---------------------------------------------------------------------------
* 45 um, l=0.5: gm/Id 10, 2.2 uA/um, Vdsat 0.18 V, gm/gds 84 (gmid table, pfet, tt)
* 2.7 kohm: 0.27 V between mirror and cascode gates, the mirror's Vdsat plus 0.1 V at tt
XRcasc         pgate           pcasc           sky130_fd_pr__res_generic_po w=1  l=50.78  r=107.3
XPref          refmid          pgate           vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XPrefc         pgate           pcasc           refmid          vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* The output gates sit on their own lines, joined to the reference through
* switches that carry no current once started. During start-up the lines
* hang on the scaled copy below instead, so the reference stays light.
XP0            mid0            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP0c           ib0             cascodeline     mid0            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP1            mid1            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP1c           ib1             cascodeline     mid1            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP2            mid2            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP2c           ib2             cascodeline     mid2            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP3            mid3            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP3c           ib3             cascodeline     mid3            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP4            mid4            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP4c           ib4             cascodeline     mid4            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP5            mid5            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP5c           ib5             cascodeline     mid5            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP6            mid6            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP6c           ib6             cascodeline     mid6            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP7            mid7            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP7c           ib7             cascodeline     mid7            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP8            mid8            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP8c           ib8             cascodeline     mid8            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP9            mid9            mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP9c           ib9             cascodeline     mid9            vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP10           mid10           mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP10c          ib10            cascodeline     mid10           vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP11           mid11           mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP11c          ib11            cascodeline     mid11           vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP12           mid12           mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP12c          ib12            cascodeline     mid12           vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP13           mid13           mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP13c          ib13            cascodeline     mid13           vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP14           mid14           mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP14c          ib14            cascodeline     mid14           vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP15           mid15           mirrorline      vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP15c          ib15            cascodeline     mid15           vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9

* ---------------------------------------------------------------------------
* Line switches
* ---------------------------------------------------------------------------
* 300 ohm at 0.66 V, well below 1/gm of the nodes they join. The two of a pair
* switch together, and one's channel charge cancels the other's.
XNjoinmirror   mirrorline      settled         pgate           vss             sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=1  ad=1.74    as=1.74    pd=12.58   ps=12.58   m=1
XNjoincascode  cascodeline     settled         pcasc           vss             sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=1  ad=1.74    as=1.74    pd=12.58   ps=12.58   m=1
XNcopymirror   mirrorline      startup         copygate        vss             sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=1  ad=1.74    as=1.74    pd=12.58   ps=12.58   m=1
XNcopycascode  cascodeline     startup         copycascode     vss             sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=1  ad=1.74    as=1.74    pd=12.58   ps=12.58   m=1

* ---------------------------------------------------------------------------
* Start-up timers
* ---------------------------------------------------------------------------
* Both delays follow vdd through their resistors, and a slow supply ramp never
* starts the path. From a 1 ns ramp the kick ends at 2.2 ns and the copy lets
* go at 33 ns (tt), 3.1 and 53 ns (ss), 1.6 and 21 ns (ff).
XRkick         vdd             kickdelay       sky130_fd_pr__res_generic_po w=0.35  l=60  r=322
XCkick         kickdelay       vss             sky130_fd_pr__cap_mim_m3_1   w=10  l=10
XNkick1        kickstage1      kickdelay       vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPkick1        kickstage1      kickdelay       vdd             vdd             sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNkick2        kickstage2      kickstage1      vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPkick2        kickstage2      kickstage1      vdd             vdd             sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNkick3        kick            kickstage2      vss             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPkick3        kick            kickstage2      vdd             vdd             sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XNkick4        kickb           kick            vss             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPkick4        kickb           kick            vdd             vdd             sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XRstart        vdd             startdelay      sky130_fd_pr__res_generic_po w=0.35  l=1400  r=322
XCstart        startdelay      vss             sky130_fd_pr__cap_mim_m3_1   w=10  l=10
XNstart1       startstage      startdelay      vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPstart1       startstage      startdelay      vdd             vdd             sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNstart2       settled         startstage      vss             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPstart2       settled         startstage      vdd             vdd             sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XNstart3       startup         settled         vss             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPstart3       startup         settled         vdd             vdd             sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
* slow stage, so the copy's sink lets go of iref before it is pulled down
XNlate1        latestage       startup         vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XPlate1        latestage       startup         vdd             vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNlate2        late            latestage       vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPlate2        late            latestage       vdd             vdd             sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNlate3        lateb           late            vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPlate3        lateb           late            vdd             vdd             sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1

* ---------------------------------------------------------------------------
* Kick
* ---------------------------------------------------------------------------
* sized in the start-up bench for the shortest settling over the corners, with
* the lines overshooting at ss and falling short at ff
XNpullgate     pgate           kick            vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNpullcasc     pcasc           kick            vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNpullmirror   mirrorline      kick            vss             vss             sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XNpullcascode  cascodeline     kick            vss             vss             sky130_fd_pr__nfet_01v8      w=6.5   l=0.15  nf=1  ad=1.885   as=1.885   pd=13.58   ps=13.58   m=1
* follower, charges iref and the copy's sink gate
XNliftref      vdd             kick            iref            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
* select tails (2.5 pF with the hold) and samplers (about 4 pF of mirror gates)
XPboost7       ib7             kickb           vdd             vdd             sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XPboost11      ib11            kickb           vdd             vdd             sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XPboost13      ib13            kickb           vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.15  nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58   m=1
XPboost14      ib14            kickb           vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.15  nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58   m=1

* ---------------------------------------------------------------------------
* Scaled copy
* ---------------------------------------------------------------------------
* Four units of the reference at its own current density and Vds, so its gates
* sit at the reference's voltages with four times the drive. Its sink hangs on
* iref only while starting, and iref's pole stays near 1 ns.
XNcopyref      copyref         startup         iref            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNcopyoff      copyref         lateb           vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
* half of the switch's channel, on iref, takes back its charge
XNdummyref     iref            settled         iref            vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPcopy         copymid         copygate        vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=36
XPcopyc        copygate        copycascode     copymid         vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=36
XRcopy1        copygate        copycascode     sky130_fd_pr__res_generic_po w=1  l=50.78  r=107.3
XRcopy2        copygate        copycascode     sky130_fd_pr__res_generic_po w=1  l=50.78  r=107.3
XRcopy3        copygate        copycascode     sky130_fd_pr__res_generic_po w=1  l=50.78  r=107.3
XRcopy4        copygate        copycascode     sky130_fd_pr__res_generic_po w=1  l=50.78  r=107.3
XMcopy         copycascode     copyref         vss             vss             sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=20

* ---------------------------------------------------------------------------
* Load replicas
* ---------------------------------------------------------------------------
* Each slow load gets two units of current into two copies of its own
* reference device while starting, which triples the conductance at its gate
* (select 2.9 ns and sampler 3.3 ns alone at tt). The replica's gate and drain
* reach the load through separate switches, so no current crosses the gate's.
XPreplica7     replica7mid     copygate        vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XPreplica7c    replica7drain   copycascode     replica7mid     vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XMreplica7     replica7drain   replica7gate    vss             vss             sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.25  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=2
XNdrain7       replica7drain   startup         ib7             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgate7        replica7gate    startup         ib7             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgateoff7     replica7gate    settled         vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNdummy7       ib7             settled         ib7             vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPreplica11    replica11mid    copygate        vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XPreplica11c   replica11drain  copycascode     replica11mid    vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XMreplica11    replica11drain  replica11gate   vss             vss             sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.25  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=2
XNdrain11      replica11drain  startup         ib11            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgate11       replica11gate   startup         ib11            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgateoff11    replica11gate   settled         vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNdummy11      ib11            settled         ib11            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPreplica13    replica13mid    copygate        vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XPreplica13c   replica13drain  copycascode     replica13mid    vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XMreplica13    replica13drain  replica13gate   vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=1     nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=88
XNdrain13      replica13drain  startup         ib13            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgate13       replica13gate   startup         ib13            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgateoff13    replica13gate   settled         vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNdummy13      ib13            settled         ib13            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPreplica14    replica14mid    copygate        vdd             vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XPreplica14c   replica14drain  copycascode     replica14mid    vdd             sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XMreplica14    replica14drain  replica14gate   vss             vss             sky130_fd_pr__nfet_01v8      w=1     l=1     nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=88
XNdrain14      replica14drain  startup         ib14            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgate14       replica14gate   startup         ib14            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XNgateoff14    replica14gate   settled         vss             vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42    m=1
XNdummy14      ib14            settled         ib14            vss             sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* reference route, about 300 um of met1
Cwireref  iref      vss       30f
* Each output's route is counted once, at the ibias pin of the block it feeds.
.ends bias
