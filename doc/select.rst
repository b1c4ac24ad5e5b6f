.. ---------------------------------------------------------------------------
.. select.rst    drawn output select, modes, extraction and edge
.. ---------------------------------------------------------------------------

Drawn output select
===================

1 Design
--------

tx_select is drawn by layout/tx_select.py, a gdstk script for this block
alone, which writes build/layout/tx_select.gds (``make layout``). The GDS is a
build output and is never committed. Magic checks its DRC and extracts it, and
netgen matches it to spice/tx_select.spice, through ``signoff run
signoff/select.toml``. The lane's configuration takes the same layout, so every
bench of signoff/lane.toml that holds the select simulates the extracted
netlist of section 3 in place of the schematic.

The cell is 36.97 x 82.05 um (3033.2 um2). From the top down it holds the vdd
rail, the two back-termination resistors over the padn and padp straps, the d0
data row, the clock row, the d1 data row, four tail rows with the reference
unit in the middle of the third row from the top, and the hold capacitor at
the bottom. The mode devices of section 7 sit in the bottom right corner
beside the hold capacitor. A p+ tap ladder runs between every two rows and
around the cell, tied to vss.
doc/select_layout.png shows the drawn cell with each device group named
(``make layout-plot``).

.. image:: select_layout.png

The devices are placed as follows.

================  ==========================================  ==================================================
Devices           Placement                                    Reason
================  ==========================================  ==================================================
d0p/d0n, d1p/d1n  one row per pair, 40 two-finger units,       common centroid, and the row's mirror image swaps
                  ABBA x5 then BAAB x5                         the pair, as the pad columns do
ckp/ckn           one row between the data rows, same units    each gate contacted on the other pair's side,
                                                               which halves its coupling to its own source node
XMtaila, XMtailb  four rows of 4/0.5 um units in pairs that    both halves on nearly the same centroid
                  share one tail band, each row's gate bar
                  cut in two at its middle, 79 fingers a
                  half, ibias and tailb changing sides from
                  row to row
XMref             the middle of the third row from the top,    the tail's own units are the reference's dummies
                  among the always-on half's units
Rtermp, Rtermn    res_generic_po 12 x 10.25 um side by side    three licon rows a head keep the heads and their
                  under the vdd rail                           landing near 9 ohm (section 3)
Chold             cap_mim_m3_1 15 x 15 um under the tail       gate hold of the tail mirror
XMpass            8 fingers of 4 um beside the hold            short ibias path to the capacitor's top plate
                  capacitor, below its top plate's strap
XMclamp           1 um, right of the pass on the same tailb    short tailb path
                  run
XMinvp, XMinvn    over the clamp, the p device in its own n    the output strip drops straight onto the clamp's
                  well with an n tap above                     gate
================  ==========================================  ==================================================

The finger strips carry no met2, and the common sources s0 and s1 leave the
data rows in met1 and met2 bands that face the clock row. Each licon of a
drain strip sits in its own li island, halfway between the licons of the
neighbouring source strips. These choices set the pad nets' wiring, as
section 3 shows.

The tail gates are fed from met2 spines at both ends of the tail rows, ibias
on the outside and tailb on the inside. Each row's two half buses leave in
met1, and the one that meets the other net's spine first passes under it to
its own. A met1 link under the hold capacitor joins the two tailb spines, and
the right one continues down to a met2 run under the mode devices. The pass's
five ibias strips rise into a met1 bar, which a stack from met1 to met4, kept
1.35 um clear of the capacitor, joins to the met4 strap of the top plate. Its
four tailb strips and the clamp's strip drop into the met2 run. The mode pin's
met3 stub at the left edge feeds a met2 line under the capacitor to the gates
of the pass and the inverter. The inverter takes vdd from a met2 line that
runs down the right edge from the vdd rail. The nets tailb and moden are
labelled in the drawing, so the extracted netlist keeps their names, which
benches tx_headroom and bias_startup probe.

Each resistor head holds three rows of 35 licons under one li plate, 99 mcons,
met1 and met2 with 111 via1 between, and a met3 and met4 plate above. The
pad heads' plates run 4.6 um from the head toward the rows and are cut 0.4 um
clear of each pad column bridge that crosses under the head. The padp plate
lands in the padp strap above it, two via4 high. The padn head has the padp
strap above it, so its plate lands in a met5 block on its outer column, three
via4 high, and the plate's part beyond the padp bridge lands nowhere and is
kept as the mirror image of padp's. The vdd heads' plates lie under the
vdd rail, two via4 high. Each band landing's met4 pad is 2.8 um high for two
via4, and each met3 to met5 stack where a padn column drops under the padp
strap is 3.1 um wide for two via4 side by side.

2 Straps, rails and cuts
------------------------

Straps and rails are sized for the select's 8 mA, all of which one pad strap
carries in a long run of equal bits. The metal limits used are estimates for
the kit's aluminium stack, scaled from layer thickness (T. Edwards,
open-source-silicon.dev, sky130 channel, 2022): 0.65 mA/um for met1 and
met2, 1.5 mA/um for met3 and met4, 2.3 mA/um for met5. They lie well under the
average currents that the kit states at a junction temperature of 90 C in the
technology LEF of its high-density cell library (sky130_fd_sc_hd, layer
definitions, DCCURRENTDENSITY AVERAGE): 2.8 mA/um for met1 and met2, 6.8 mA/um
for met3 and met4 and 10.17 mA/um for met5. The table below gives the main
straps at 8 mA in one pad with the clock stopped, the worst static case.

==============================  ====================  ============  ==========
Strap                           Metal, width          Current       Density
==============================  ====================  ============  ==========
vdd rail, vss rail, pad straps  met5, 4 um            8 mA          2.0 mA/um
pad columns (three a pad)       met5, 1.8 um          3.2 mA        1.78 mA/um
tail columns (five)             met4, 1.4 um          1.95 mA       1.39 mA/um
s columns (six a side)          met3, 1.2 um          1.76 mA       1.47 mA/um
pad and clock in-row bands      met3, 0.78-1.34 um    per segment   1.5 mA/um
pad head plates                 met3 + met4, 5.4 um   8 mA          0.74 mA/um
==============================  ====================  ============  ==========

The finger strips are within 0.65 mA/um whenever the clock runs, with data
switching or held. With the clock stopped and the tail on, one data device and
one clock device carry the whole tail, and the pad, clock drain and data
source strips reach 1.16, 1.24 and 0.87 mA/um. The select's bias should
therefore not be left on for long with its clock stopped.

The same technology LEF states the average current of one cut: 0.36 mA for an
mcon, 0.29 mA for a via1, 0.48 mA for a via2 or via3 and 2.49 mA for a via4.
It states none for licon. The table takes the mcon's 0.36 mA for a licon, an
estimate for a contact of the same 0.17 um size, and the heads keep their
licons at about a fifth of it. The table below gives each current transition
between a pad and the devices, with its cuts counted in the GDS by
``python3 tools/select_rc.py --cuts`` and the current of its worst cut at a pad
current of 8 mA (the 8 mA mode with the far end open) and of 4 mA (the 4 mA
mode, or a head with the far end terminated). A head
carries the whole pad current, shared evenly by its cuts. A band landing or a
jog carries the share of its row's pad strips that lie nearest its column,
with the whole current in one row as when the clock is stopped, and a strip
landing one twentieth of it. The head rows count licons, mcons and via1 of a
pad head and a vdd head alike, and where the two pads differ the padn count
comes first.

======================================  ==========  =========  =========  ===========
Transition                              Cuts        mA a cut   mA a cut   Limit
                                                    at 8 mA    at 4 mA    (mA)
======================================  ==========  =========  =========  ===========
head, poly to li (licon)                105         0.076      0.038      0.36, est.
head, li to met1 (mcon)                 99          0.081      0.040      0.36
head, met1 to met2 (via1)               111         0.072      0.036      0.29
pad head to its plate (via2)            26, 42      0.308      0.154      0.48
pad head plate, met3 to met4 (via3)     143, 231    0.056      0.028      0.48
pad head plate to met5 (via4)           6, 10       1.333      0.667      2.49
vdd head to its plate (via2)            60          0.133      0.067      0.48
vdd head plate, met3 to met4 (via3)     270         0.030      0.015      0.48
vdd head plate to the rail (via4)       14          0.571      0.286      2.49
band landing, band to pad (via3)        8 or 12     0.350      0.175      0.48
band landing, pad to column (via4)      2           1.600      0.800      2.49
column jog, met3 to met4 (via3)         28          0.114      0.057      0.48
column jog, met4 to met5 (via4)         2           1.600      0.800      2.49
strip landing (licon)                   6           0.067      0.033      0.36, est.
strip landing (mcon)                    6           0.067      0.033      0.36
strip landing (via1)                    2           0.200      0.100      0.29
strip landing (via2)                    2           0.200      0.100      0.48
======================================  ==========  =========  =========  ===========

Every cut is within its limit at 8 mA. The closest are the via1 of a strip
landing at 69 % of its limit, and the padn head's via2, a band landing's via4
and a jog's via4 at 64 %. The part of the padn plate that lands nowhere is
left out of the padn counts. The jogs under the padp columns at slots -6 and 2
carry no DC current, because their bridges end under the padn strap, and are
counted with their column's share all the same. Note that the kit states these
limits at 90 C, below the 105 C of the ss corner, so the margins at ss are
smaller than the table shows. A PRBS7 pattern halves each pad's average
current.

3 Extraction
------------

Magic's capacitance-only extraction carries each back-termination body
(w=12, l=10.25) but not its heads, whose resistance the kit model takes as
its ``r``. tools/select_rc.py (``make select-rc``) takes the heads from
Magic's extraction with resistance of build/layout/tx_select.gds, through
signoff's own extraction with ``parasitics = "rc"`` on a copy of
signoff/select.toml. At each corner it finds the static resistance from each
pad to vdd by a DC operating point with the transistors off, and subtracts the
kit's body with ``r=0`` at tt to give the heads' ``r``. It writes both to
layout/tx_select_heads.txt, from which the simulated netlist takes each
body's ``r``. The file must be regenerated after every change to the drawing.
``python3 tools/select_rc.py --check`` repeats the measurement, writes
nothing, and fails if a body or a termination is off the file's by more than
2 % or a cut of section 2 is over its limit. The netlist with resistance
holds 21,738 resistors. On such a netlist of the first drawing bench select
took about 85 CPU minutes for one corner, so neither configuration simulates
it.

The table below gives the terminations from ``make select-rc`` (python3
tools/select_rc.py) on the extracted layout, with the kit's body and the
heads' ``r`` as the simulated netlist holds them (8.89 ohm for padp,
9.07 ohm for padn), and the schematic's resistor (w=12, l=10.2, r=9.2)
alone, each by the same DC operating point at each corner.

==========================================  =======  =======  =======
Termination (ohm)                           tt       ss       ff
==========================================  =======  =======  =======
padp, extraction with resistance            50.25    60.26    42.93
padn, extraction with resistance            50.43    60.44    43.11
padp, kit body and heads' r                 50.25    60.93    42.44
padn, kit body and heads' r                 50.43    61.12    42.61
body alone (r=0)                            41.36    51.37    34.05
schematic resistor                          50.36    61.01    42.56
==========================================  =======  =======  =======

Both pads are within 0.3 % of the schematic at tt, and the simulated netlist
is within 0.3 % of it at every corner. The extraction with resistance gives
the heads and their metal no temperature coefficient, while the kit applies
tc1 and tc2 to ``r`` as well, so the two differ by those coefficients acting on
about 9 ohm, 1.1 % at ss and 1.2 % at ff. Larger heads would widen that gap,
which is why the heads carry three licon rows and the body is 10.25 um long
rather than shorter.

The table below gives the wiring capacitance of each net in Magic's
capacitance-only netlist (build/extracted/tx_select.spice of ``make layout``),
with the estimated wire loads that the schematic carried before the layout
existed. The estimates were the pad straps to the pads and the bias route,
which lie outside the cell, and they are left out of spice/tx_select.spice
now. The bias route (30 fF) moved to tx_wire and tx_fwdclk, where the
select's ibias pin meets it. The 200 fF of each pad in the lane and in bench
select stands for the pad, its ESD and the strap to it.

========  ==========================  ========================================  =========
Net       Extracted wiring (fF)       Largest parts (fF)                        Estimate
========  ==========================  ========================================  =========
padp      99.7                        padn 30.5, s1 22.1, s0 21.2, vss 11.3     20
padn      102.2                       padp 30.5, s0 22.5, s1 20.8, vss 12.3     20
ibias     113.8                       vss 80.6, tail 14.0, tailb 13.8           30
tailb     82.4                        vss 53.5, tail 14.0, ibias 13.8           none
s0        91.3                        tail 29.9, padn 22.5, padp 21.2           none
s1        94.0                        tail 33.2, padp 22.1, padn 20.8           none
tail      164.9                       vss 60.0, s1 33.2, s0 29.9, tailb 14.0    none
ckp, ckn  15.0, 14.8                  vss 3.9, the other s 3.9, own s 2.9       none
mode      8.4                         vss 6.1, ibias 1.3, tailb 0.6             none
moden     0.9                         vss 0.4, vdd 0.2                          none
all       601.5                                                                 70
========  ==========================  ========================================  =========

Splitting the tail gate moved part of ibias's wiring onto tailb. Most of a
pad's wiring is the side coupling of the minimum-pitch drain and source strips
along every finger, which the layout cannot avoid. The heads of three licon
rows, their plates, the taller band landings and the wider jogs added 8.3 fF
between the pads and 17.7 fF in all.

4 Edge
------

Bench select (bench/blocks/select.sp) drives the drawn select from the
pre-drivers and gate terminations as schematics, fed by the bias block, with
PRBS7 at 4 Gb/s, into 200 fF and 50 ohm to vdd per pad. bench/edge.py measures
the 20-80 % time of every edge of the differential pad voltage over one
PRBS7 period (64 edges) and prints the worst. The table below gives the row
select_edge (at most 70 ps) at 8 mA on the merged extraction of the drawing
with the mode devices and the heads of section 3 (``signoff sim
signoff/select.toml select --corner C``), and on the schematic without wire
loads (the same command with ``--schematic``).

=======================================  =======  =======  =======
Figure                                   tt       ss       ff
=======================================  =======  =======  =======
Worst edge, extracted (ps)               46.28    64.88    36.34
Worst edge, schematic (ps)               40.53    58.33    31.86
Pad swing, extracted (mVppd)             410.1    462.3    375.6
=======================================  =======  =======  =======

The drawing before the mode devices gave 46.19 ps at tt and 64.81 ps at ss,
and the first drawing of the select 71.42 ps at ss with 843.5 fF of wiring
(the design failures, section 12). The edge moves little with the
termination. On the drawing before the mode devices at ss, with each head's
``r`` raised to 50 ohm (105 ohm in all), it moved from 64.81 to 66.33 ps, and
with 80 fF more on each pad to 65.49 ps (``signoff sim signoff/select.toml
select --corner ss`` on copies of the configuration that name altered copies
of the extracted netlist).

5 Lane at ss before and after extraction
----------------------------------------

The lane's eye rows at ss run on the merged extraction of the select. The
table below compares the long route at ss on the schematic with its estimated
wire loads (``python3 bench/lane.py --corner ss --route long`` on commit
b15b4bc), on the first drawing's extraction with one device per finger and no
heads (the clean-clone run of .ci/run on commit 423f72b), and on the merged
extraction of the drawing before the mode devices, with its heads (the
clean-clone run on commit a464675, ``signoff run signoff/lane.toml``, bench
lane). The first
extraction's eye was 10 % lower than the schematic's because its termination
lacked the heads (41.1 ohm in place of 50.4 at tt). With the heads the eye is
within 1.2 % of the schematic's, and the route costs 1239 CPU s in place of
1877.

==============================================  ============  ============  ============
Figure (long route, ss, 8 mA)                   Schematic     First         Merged
==============================================  ============  ============  ============
PRBS7 bit errors / bits compared                0 / 288       0 / 288       0 / 288
Eye height at the sampler input (mVppd)         344.2         310.6         340.3
Eye width at the sampler input (UI)             0.948         0.948         0.955
Model error, height / width (%)                 2.7 / 12.9    1.3 / 12.1    1.3 / 14.0
CPU seconds of the route                        1329          1877          1239
==============================================  ============  ============  ============

doc/eye_long_ss_schematic.png and doc/eye_long_ss.png show the schematic's and
the merged extraction's eyes, each beside the model's prediction of the same
bits.

6 Faults
--------

Two layout faults are planted by the configuration's [[fault]] entries.
tests/faults/select_ref_diode.patch leaves the reference unit's drain strip
off the tail gate bus, so the reference is no longer diode-connected. DRC
still passes, and LVS finds the reference's drain on a net of its own.

tests/faults/select_head_one_row.patch keeps each resistor head's licons in
the one row next to the body. DRC and LVS pass and the capacitance-only
extraction does not change, so no bench sees it. The extraction with
resistance puts each termination at about 72 ohm at tt, against the 50 ohm of
layout/tx_select_heads.txt, and ``python3 tools/select_rc.py --check`` fails.

No fault is planted against select_edge. A resistor body drawn at half width
fails LVS, which compares the bodies' w and l within 1 %, and section 4 shows
how little the edge moves with the termination and the pad capacitance.

7 Modes
-------

The mode pin sets the tail current, 8 mA with mode high for the long route and
4 mA with mode low for the short route. The tail mirror is split into two equal
halves of 79 fingers. The first half takes its gate from ibias and is always
on. The second half's gate (tailb) is joined to ibias by a pass device while
mode is high and held at vss by a clamp while mode is low. An inverter inside
the cell drives the clamp's gate (moden) from the mode pin. The half's gate is
switched rather than its source, so no switch carries DC current or sits in
the tail's path. In the 4 mA mode the first half alone runs at the current
density, saturation voltage and headroom of the whole tail at 8 mA, and the
mirror ratio is 39.5. The data and clock pairs are the same in both modes. The
mode devices are listed below.

==============  ===================  ======================  ====================  =============================
Device          Drain, gate, source  Model (sky130_fd_pr)    w / l (um), fingers   Function
==============  ===================  ======================  ====================  =============================
XMtaila         tail, ibias, vss     nfet_01v8_lvt           316 / 0.5, 79         always-on half of the tail
XMtailb         tail, tailb, vss     nfet_01v8_lvt           316 / 0.5, 79         switched half of the tail
XMpass          ibias, mode, tailb   nfet_01v8               32 / 0.15, 8          joins tailb to ibias at 8 mA
XMclamp         tailb, moden, vss    nfet_01v8               1 / 0.15, 1           holds tailb at vss at 4 mA
XMinvp, XMinvn  moden, mode, rail    pfet_01v8, nfet_01v8    1 / 0.15, 0.5 / 0.15  mode inverter
==============  ===================  ======================  ====================  =============================

The tail node dips at every clock crossing and kicks the tail's gates through
their drain overlap. The switched half's own gate capacitance carries nearly
all of its hold at 8 mA, so the pass's width hardly matters there. Bench
tx_driver on the schematic at tt (``python3 tools/sim.py
bench/blocks/tx_driver.sp --corner tt``) gives a pad dip inside runs of equal
bits of 102.89 mV, against 102.91 mV with the unsplit tail. Its pad swing,
sampled late in each bit, is 0.4 % lower at tt and 0.5 % lower at ss than
with the unsplit tail, while the static swing of bench tx_headroom is
unchanged.

The pass is sized for start-up instead. The bias block's boost on the select
pin lets go once ibias passes its threshold, so tailb must follow ibias closely
until then. The table below gives row bias_startup at tt for several pass
widths (bench bias_startup on copies of the schematic) and for the unsplit
tail.

==========================  ============  ====================  ==========
Tail                        tailb's lag   Select tails settle   Row (ns)
                            (mV, most)    (ns)
==========================  ============  ====================  ==========
Unsplit                     none          6.35                  6.35
Split, 4 um pass            69.3          10.66                 10.66
Split, 16 um pass           20.5          7.10                  7.10
Split, 32 um pass           10.5          5.85                  6.12
Split, 64 um pass           5.2           5.85                  6.14
==========================  ============  ====================  ==========

With 32 um the select tails settle before the slowest bias output, and the row
gives 6.12 ns (``signoff sim signoff/lane.toml bias_startup --schematic
--corner tt``). In the 4 mA mode the clamp holds tailb within 20 mV of vss
against the kicks (bench tx_driver with ``--param mode=0`` at tt, ss and ff),
and the switched half's replica in bench tx_headroom carries 5.7 nA at ss.

The table below gives the static levels of bench tx_headroom in both modes,
from ``signoff sim signoff/lane.toml tx_headroom --schematic --samples 0``,
and the worst of its 12 mismatch samples at ss and ff (the same command
without ``--samples 0``). Each headroom is Vds less Vdsat in the worst of the
four static states, and the tail current is that of both halves.

=====================================  =========  =========  =========  ================
Figure (schematic)                     tt         ss         ff         Worst sample
=====================================  =========  =========  =========  ================
Tail current at 8 mA (mA)              7.766      7.590      7.897      7.385 at ss
Tail current at 4 mA (mA)              3.918      3.846      3.979      3.738 at ss
4 mA current over 8 mA (%)             50.45      50.66      50.39      50.26 to 50.89
Data pair headroom, 8 / 4 mA (mV)      511 / 572  454 / 535  548 / 593  447 / 531 at ss
Clock pair headroom, 8 / 4 mA (mV)     189 / 217  177 / 217  201 / 220  156 / 195 at ss
Tail headroom, 8 / 4 mA (mV)           412 / 476  201 / 273  609 / 665  191 / 263 at ss
Static pad swing, 8 / 4 mA (mVppd)     391 / 197  463 / 235  336 / 169  324 / 163 at ff
=====================================  =========  =========  =========  ================

Every headroom is larger at 4 mA, because the lower current lowers each
device's Vgs and the pad's IR drop. The tail current's spread over the 12
mismatch samples is the same in both modes, 1.6 % at ss and 2.2 to 2.3 % at
ff (one sigma), because the reference sets it.

Bench select runs PRBS7 in each mode and then moves the mode pin once the
pattern has ended, with the clock still running. bench/edge.py with
``--modes`` measures the edges of both runs and the switch time, which is the
time from the mode pin's 50 % crossing until the select's ground current (tail
and reference), averaged over each whole clock period, stays within 1 % of its
final value. The table below gives its figures on the schematic
(``signoff sim signoff/select.toml select --schematic --corner C``) and on the
merged extraction of the drawing (``signoff sim signoff/select.toml select
--corner C``), both with ``python3 bench/edge.py --start 5e-9 --modes`` as the
post command. The extraction was run at tt and ss.

=================================  =========  =========  =========  =========  =========
Figure (bench select)              Schematic  Schematic  Schematic  Extracted  Extracted
                                   tt         ss         ff         tt         ss
=================================  =========  =========  =========  =========  =========
Worst edge at 8 mA (ps)            40.53      58.33      31.86      46.28      64.88
Worst edge at 4 mA (ps)            51.01      71.36      38.88      59.47      81.25
Pad swing at 8 mA (mVppd)          405.5      458.0      370.0      410.1      462.3
Pad swing at 4 mA (mVppd)          206.5      237.9      186.5      210.9      243.5
Ground current at 8 mA (mA)        7.778      7.542      7.908      7.769      7.475
Ground current at 4 mA (mA)        3.990      3.919      4.052      3.988      3.888
Switch time, 8 to 4 mA (ns)        0.5        1.5        2.0        3.0        1.5
Switch time, 4 to 8 mA (ns)        6.0        7.5        4.5        6.5        8.5
=================================  =========  =========  =========  =========  =========

The switch time is resolved to one clock period (0.5 ns). The change to 8 mA
is the slower one on the schematic and on the extraction. The switched half's gate takes its charge from ibias, which
drops by 179 mV at tt (a copy of bench select that saves ibias), and the
reference current from the bias block then recharges both gates. The change
to 4 mA discharges tailb through the clamp, and the pass's channel charge
pulls ibias down as it turns off, so the current undershoots its final value
by 1.7 % at ff for about 1 ns on the schematic.

On the extraction the change to 4 mA takes 3.0 ns at tt, against 0.5 ns on
the schematic. In the tt run of the table, the ground current's mean over one
clock period dips 2.2 % below its final value in the period that starts 1.5 ns
after the mode pin's crossing, and stays within 1 % of it from 3.0 ns. A likely
cause, which no run has tested, is the wiring's coupling of ibias to tailb
(13.8 fF) and to mode (1.3 fF), which section 3 gives.

The specification sets no limit on the edge at 4 mA, which on the extraction
reaches 81.25 ps at ss. Row select_edge (at most 70 ps) applies to the 8 mA
edge only. The 4 mA edge is slower because the data and clock pairs keep
their 8 mA size, so their source nodes recharge at every clock crossing with
half the current. Bench tx_driver shows the same in its mean 10-90 % edge, and
every bit of its pattern is right in both modes at tt, ss and ff. The table
below gives it from ``python3 tools/sim.py bench/blocks/tx_driver.sp --corner
C --param mode=M`` on the schematic.

=========================================  =========  =========  =========
Figure (schematic, bench tx_driver)        tt         ss         ff
=========================================  =========  =========  =========
Pad swing in each bit, 8 / 4 mA (mVppd)    406 / 209  518 / 281  340 / 170
Mean 10-90 % edge, 8 / 4 mA (ps)           66 / 73    96 / 109   50 / 53
Dip inside runs, 8 / 4 mA (mV)             103 / 60   142 / 89   86 / 50
Forwarded clock swing, 8 / 4 mA (mVppd)    407 / 210  519 / 281  338 / 168
=========================================  =========  =========  =========
