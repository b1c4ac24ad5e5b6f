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
XRdrop    iref      refdrain  sky130_fd_pr__res_generic_po  w=1  l=70  r=107.3
XMref     refdrain  iref      vss       vss       sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=5
XMsink    pcasc     iref      vss       vss       sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=0.85    as=0.85    pd=6.34    ps=6.34    m=5

* ---------------------------------------------------------------------------
* Self-biased cascode reference
* ---------------------------------------------------------------------------
* 45 um, l=0.5: gm/Id 10, 2.2 uA/um, Vdsat 0.18 V, gm/gds 84 (gmid table, pfet, tt)
* 2.7 kohm: 0.27 V between mirror and cascode gates, the mirror's Vdsat plus 0.1 V at tt
XRcasc    pgate     pcasc     sky130_fd_pr__res_generic_po  w=1  l=50.78  r=107.3
XPref     refmid    pgate     vdd       vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9
XPrefc    pgate     pcasc     refmid    vdd       sky130_fd_pr__pfet_01v8      w=5     l=0.5   nf=1  ad=0.7833  as=0.7833  pd=5.869   ps=5.869   m=9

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
* Wire loads
* ---------------------------------------------------------------------------
* reference route, about 300 um of met1
Cwireref  iref      vss       30f
* Each output's route is counted once, at the ibias pin of the block it feeds.
.ends bias
