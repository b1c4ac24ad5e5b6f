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
* The sink is two units of the reference, so the cascode reference below runs at 200 uA.
XRdrop    iref      refdrain  sky130_fd_pr__res_generic_po  w=1  l=70  r=107.3
XMref     refdrain  iref      vss       vss       sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=5
XMsink    pcasc     iref      vss       vss       sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=10

* ---------------------------------------------------------------------------
* Self-biased cascode reference
* ---------------------------------------------------------------------------
* 45 um per 100 uA, l=0.5: gm/Id 10, 2.2 uA/um, Vdsat 0.18 V, gm/gds 84 (gmid table, pfet, tt)
* 2.7 kohm per 100 uA: 0.27 V between mirror and cascode gates, the mirror's Vdsat plus 0.1 V at tt
* Two units in parallel at the outputs' density leave every voltage as it was, and
* double the conductance that holds the 3.3 pF lines after start-up.
XRcasc    pgate     pcasc     sky130_fd_pr__res_generic_po  w=1  l=50.78  r=107.3
XRcasc2   pgate     pcasc     sky130_fd_pr__res_generic_po  w=1  l=50.78  r=107.3
XPref     refmid    pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18
XPrefc    pgate     pcasc     refmid    vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=18

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
XP0       mid0      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP0c      ib0       pcasc     mid0      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP1       mid1      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP1c      ib1       pcasc     mid1      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP2       mid2      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP2c      ib2       pcasc     mid2      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP3       mid3      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP3c      ib3       pcasc     mid3      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP4       mid4      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP4c      ib4       pcasc     mid4      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP5       mid5      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP5c      ib5       pcasc     mid5      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP6       mid6      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP6c      ib6       pcasc     mid6      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP7       mid7      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP7c      ib7       pcasc     mid7      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP8       mid8      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP8c      ib8       pcasc     mid8      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP9       mid9      pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP9c      ib9       pcasc     mid9      vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP10      mid10     pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP10c     ib10      pcasc     mid10     vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP11      mid11     pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP11c     ib11      pcasc     mid11     vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP12      mid12     pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP12c     ib12      pcasc     mid12     vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP13      mid13     pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP13c     ib13      pcasc     mid13     vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP14      mid14     pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP14c     ib14      pcasc     mid14     vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP15      mid15     pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XP15c     ib15      pcasc     mid15     vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9

* ---------------------------------------------------------------------------
* Select tails: second units
* ---------------------------------------------------------------------------
* Each select pin also gets a second output unit into a copy of the select's
* own reference device (lvt 8/0.5, two fingers). The pin sits at the same
* voltage with twice the conductance, which halves the time constant of its
* 3.2 pF (632/0.5 tail gate and 15 x 15 um hold). The copy must follow the
* select's reference device, or the two split the pin's current unequally.
XPextra7    extramid7   pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XPextra7c   ib7         pcasc     extramid7 vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XMextra7    ib7         ib7       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16   m=1
XPextra11   extramid11  pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XPextra11c  ib11        pcasc     extramid11 vdd      sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XMextra11   ib11        ib11      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5   nf=2  ad=2.32    as=2.32    pd=17.16   ps=17.16   m=1

* ---------------------------------------------------------------------------
* Start-up: reference input
* ---------------------------------------------------------------------------
* While the lines sit near vdd after the supply rises, this follower charges
* iref and its 107 um2 of gates. At the operating point pgate is 0.1 V
* below iref, so the follower is off.
XNfollow    vdd         pgate     iref      vss       sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1

* ---------------------------------------------------------------------------
* Start-up: mirror lines
* ---------------------------------------------------------------------------
* The lines follow vdd up through their gate capacitance when the supply rises.
* A sense unit of two output devices is compared with 18 uA from iref. Its
* shortfall is mirrored ten times into pull, less a 10 uA bleed, and the two
* pull-downs copy pull four and seven times, so they fade out as the lines
* approach their level. At the operating point the sense unit could carry
* 22 uA, sense sits within 0.14 V of vdd and the pull-downs are off. Nothing in
* the path switches or holds a state.
XPsense     sense       pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=2
XNsense     sense       iref      vss       vss       sky130_fd_pr__nfet_01v8      w=4.2   l=1     nf=1  ad=0.714   as=0.714   pd=5.54    ps=5.54    m=1
* short devices keep the load on sense and pull small
XPpull      sense       sense     vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPpullm     pull        sense     vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=10
XNpull      pull        pull      vss       vss       sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=2
* holds pull at ground against the 10:1 mirror's leakage and ends its tail
XNbleed     pull        iref      vss       vss       sky130_fd_pr__nfet_01v8      w=2.5   l=1     nf=1  ad=0.425   as=0.425   pd=4.34    ps=4.34    m=1
* pcasc falls 1.34 V against pgate's 1.12 V. The ratio gives the flattest landing
* of the outputs in the start-up bench at tt, ss and ff. It depends on the pin
* boosts below, which charge the pins before the lines arrive, so the cascodes
* no longer lift pcasc as the pins rise.
XNpullgate  pgate       pull      vss       vss       sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=8
XNpullcasc  pcasc       pull      vss       vss       sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=14

* ---------------------------------------------------------------------------
* Start-up: select tails
* ---------------------------------------------------------------------------
* An lvt device on the pin (3.6/0.25) is compared with 36 uA from iref, and
* the pin gets twelve times the shortfall. The boost ends well below the pin's
* level, and at the operating point boost7 sits near vdd and the boost is off.
* A 12:1 mirror at three times the sense current keeps boost7 light, so the
* boost lets go as the pin passes its threshold instead of carrying on and
* lifting the pin past its level.
* The switched tail half charges through the mode pass behind the pin, so the
* compare current rose from 34 to 36 uA (w 7.5 -> 8): slowest tail at ss
* 10.05 -> 8.26 ns, fast 8.48 -> 8.95 ns (bias_startup, drawn select).
XMsense7    sense7      ib7       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=0.25  nf=1  ad=1.044   as=1.044   pd=7.78    ps=7.78    m=1
XPsense7    sense7      sense7    vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.25  nf=1  ad=1.305   as=1.305   pd=9.58    ps=9.58    m=1
XPsense7m   boost7      sense7    vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.25  nf=1  ad=1.305   as=1.305   pd=9.58    ps=9.58    m=1
XNneed7     boost7      iref      vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=1     nf=1  ad=1.36    as=1.36    pd=16.34   ps=16.34   m=1
XPboost7d   boost7      boost7    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost7    ib7         boost7    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=12
XMsense11   sense11     ib11      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=0.25  nf=1  ad=1.044   as=1.044   pd=7.78    ps=7.78    m=1
XPsense11   sense11     sense11   vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.25  nf=1  ad=1.305   as=1.305   pd=9.58    ps=9.58    m=1
XPsense11m  boost11     sense11   vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.25  nf=1  ad=1.305   as=1.305   pd=9.58    ps=9.58    m=1
XNneed11    boost11     iref      vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=1     nf=1  ad=1.36    as=1.36    pd=16.34   ps=16.34   m=1
XPboost11d  boost11     boost11   vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost11   ib11        boost11   vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=12

* ---------------------------------------------------------------------------
* Start-up: pre-driver tails
* ---------------------------------------------------------------------------
* The same boost on each pre-driver pin (0.9 pF of 208/0.5 tail gate): an lvt
* 2/0.5 sense against 20 uA from iref, 18 times the shortfall into the pin.
* The short need devices keep the added load on iref to 10 um2.
XMsense4    sense4      ib4       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPsense4    sense4      sense4    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XPsense4m   boost4      sense4    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XNneed4     boost4      iref      vss       vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.5   nf=1  ad=0.986   as=0.986   pd=7.38    ps=7.38    m=1
XPboost4d   boost4      boost4    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost4    ib4         boost4    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=18
XMsense5    sense5      ib5       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPsense5    sense5      sense5    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XPsense5m   boost5      sense5    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XNneed5     boost5      iref      vss       vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.5   nf=1  ad=0.986   as=0.986   pd=7.38    ps=7.38    m=1
XPboost5d   boost5      boost5    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost5    ib5         boost5    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=18
XMsense6    sense6      ib6       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPsense6    sense6      sense6    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XPsense6m   boost6      sense6    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XNneed6     boost6      iref      vss       vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.5   nf=1  ad=0.986   as=0.986   pd=7.38    ps=7.38    m=1
XPboost6d   boost6      boost6    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost6    ib6         boost6    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=18
XMsense8    sense8      ib8       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPsense8    sense8      sense8    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XPsense8m   boost8      sense8    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XNneed8     boost8      iref      vss       vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.5   nf=1  ad=0.986   as=0.986   pd=7.38    ps=7.38    m=1
XPboost8d   boost8      boost8    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost8    ib8         boost8    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=18
XMsense9    sense9      ib9       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPsense9    sense9      sense9    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XPsense9m   boost9      sense9    vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XNneed9     boost9      iref      vss       vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.5   nf=1  ad=0.986   as=0.986   pd=7.38    ps=7.38    m=1
XPboost9d   boost9      boost9    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost9    ib9         boost9    vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=18
XMsense10   sense10     ib10      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XPsense10   sense10     sense10   vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XPsense10m  boost10     sense10   vdd       vdd       sky130_fd_pr__pfet_01v8      w=3     l=0.25  nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58    m=1
XNneed10    boost10     iref      vss       vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.5   nf=1  ad=0.986   as=0.986   pd=7.38    ps=7.38    m=1
XPboost10d  boost10     boost10   vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XPboost10   ib10        boost10   vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=18

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* reference route, about 300 um of met1
Cwireref  iref      vss       30f
* Each output's route is counted once, at the ibias pin of the block it feeds.
.ends bias
