* ---------------------------------------------------------------------------
* cml2cmos.spice    CML to full-swing CMOS clock converter
* ---------------------------------------------------------------------------
.subckt cml2cmos inp inn out outb ibias vdd vss

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* Every transistor is m copies of one finger (nf=1). Without ngbehavior=hsa an nf
* device is binned by its total width, and some of those bins fail at ff.
* 1.67 kohm: 500 mV per side at 0.3 mA, 410 mV at ff; body plus two heads of 3 licons (r)
XRp       vdd       prep      sky130_fd_pr__res_generic_po  w=1  l=30.55  r=107.3
XRn       vdd       pren      sky130_fd_pr__res_generic_po  w=1  l=30.55  r=107.3
* 7 um: gm/Id 12 at balance, 21.6 uA/um (gmid table, lvt l=0.15, tt)
XMp       pren      inp       tail      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=0.15  nf=1  ad=0.49    as=1.015   pd=3.78    ps=7.58    m=2
XMn       prep      inn       tail      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.5   l=0.15  nf=1  ad=0.49    as=1.015   pd=3.78    ps=7.58    m=2
* 1.83 um per 25 uA: gm/Id 8, Vdsat 0.19 V (gmid table, l=0.5, tt); diode 4 units, tail 12
* 0.3 mA: its load is one 4 um inverter behind a large coupling capacitor, about one
* fan-out-of-one load, 18 ps at 500 mV (delay table, tt)
XMdiode   ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.3934  pd=2.11    ps=3.175   m=4
XMtail    tail      ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=1.83  l=0.5   nf=1  ad=0.2562  as=0.3019  pd=2.11    ps=2.465   m=12

* ---------------------------------------------------------------------------
* Coupling and trip-point bias
* ---------------------------------------------------------------------------
* 151 fF and 30 kohm: 4.5 ns, so the 1 GHz clock droops less than 11 % in a half period
XCp       prep      ap        sky130_fd_pr__cap_mim_m3_1    w=8.7   l=8.7
XCn       pren      an        sky130_fd_pr__cap_mim_m3_1    w=8.7   l=8.7
* The bias resistors must be linear. A gate-on nfet in their place conducted more on
* the low half of the swing, lifted the input 130 mV above the trip point and cost 63 ps of duty.
XRbp      ap        trip      sky130_fd_pr__res_generic_po  w=0.35  l=183  r=322
XRbn      an        trip      sky130_fd_pr__res_generic_po  w=0.35  l=183  r=322
* replica of the first inverter, input tied to output, so the bias tracks its trip point
XMtn      trip      trip      vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XMtp      trip      trip      vdd       vdd       sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1

* ---------------------------------------------------------------------------
* Inverter chains
* ---------------------------------------------------------------------------
* fan-out near 3 per stage: 58.8 ps per fan-out-of-four stage, rise 68.9 ps, fall 48.6 ps
* (delay table, lvt 2/4 um, tt). The first stage sees only 0.5 V about its trip point,
* so it is twice the size its fan-out asks for, to keep its edges short at ss.
XM1pn     bp        ap        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XM1pp     bp        ap        vdd       vdd       sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XM1nn     bn        an        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XM1np     bn        an        vdd       vdd       sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58    m=1
XM2pn     cp        bp        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.19    as=0.19    pd=1.713   ps=1.713   m=3
XM2pp     cp        bp        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.38    as=0.38    pd=3.047   ps=3.047   m=3
XM2nn     cn        bn        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.19    as=0.19    pd=1.713   ps=1.713   m=3
XM2np     cn        bn        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.38    as=0.38    pd=3.047   ps=3.047   m=3
XM3pn     dp        cp        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.14    as=0.19    pd=1.28    ps=1.713   m=6
XM3pp     dp        cp        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.28    as=0.38    pd=2.28    ps=3.047   m=6
XM3nn     dn        cn        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.14    as=0.19    pd=1.28    ps=1.713   m=6
XM3np     dn        cn        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.28    as=0.38    pd=2.28    ps=3.047   m=6
* Output stage for 25 clock inputs of 3 fF and 300 um of wire, about 140 fF a phase.
* The pfet is 2.25x the nfet, because 2x gave -4 ps of duty error and 2.5x gave +5 ps.
XM4pn     ep        dp        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.3229  as=0.3229  pd=2.609   ps=2.609   m=7
XM4pp     ep        dp        vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.15  nf=1  ad=0.7264  as=0.7264  pd=5.466   ps=5.466   m=7
XM4nn     en        dn        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.3229  as=0.3229  pd=2.609   ps=2.609   m=7
XM4np     en        dn        vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.15  nf=1  ad=0.7264  as=0.7264  pd=5.466   ps=5.466   m=7

* ---------------------------------------------------------------------------
* Cross-coupled pairs
* ---------------------------------------------------------------------------
* These pull the two chains onto one crossing, which removes duty error common to both.
* The first pair is kept small so it cannot stall the first stage.
XMxbpn    bn        bp        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58    m=1
XMxbpp    bn        bp        vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XMxbnn    bp        bn        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58    m=1
XMxbnp    bp        bn        vdd       vdd       sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XMxcpn    cn        cp        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XMxcpp    cn        cp        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XMxcnn    cp        cn        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58    m=1
XMxcnp    cp        cn        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XMxdpn    dn        dp        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.19    as=0.19    pd=1.713   ps=1.713   m=3
XMxdpp    dn        dp        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.38    as=0.38    pd=3.047   ps=3.047   m=3
XMxdnn    dp        dn        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  nf=1  ad=0.19    as=0.19    pd=1.713   ps=1.713   m=3
XMxdnp    dp        dn        vdd       vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.38    as=0.38    pd=3.047   ps=3.047   m=3
XMxepn    en        ep        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XMxepp    en        ep        vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.15  nf=1  ad=1.305   as=1.305   pd=9.58    ps=9.58    m=1
XMxenn    ep        en        vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58    m=1
XMxenp    ep        en        vdd       vdd       sky130_fd_pr__pfet_01v8      w=4.5   l=0.15  nf=1  ad=1.305   as=1.305   pd=9.58    ps=9.58    m=1

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* clock distribution across the slice, about 300 um of 0.8 um met3 each
Rwirep    ep        out       18
Cwirep0   ep        vss       30f
Cwirep1   out       vss       30f
Rwiren    en        outb      18
Cwiren0   en        vss       30f
Cwiren1   outb      vss       30f
* bottom plates of the coupling capacitors, 76 um2 of met3
Cplatep   prep      vss       3f
Cplaten   pren      vss       3f
* bias route from the bias block, about 300 um of met1
Cwirebias ibias     vss       30f

.ends cml2cmos
