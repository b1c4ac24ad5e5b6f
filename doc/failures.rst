.. ---------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=================================
foyer-span design failures
=================================

Each note below records something that did not work when it was first
simulated, what caused it and what was changed. The notes are grouped by the
part of the design where they were met. Figures come from ngspice runs of the
schematic unless a note says otherwise.

1 Sizing tables
===============

Inverter multiplier dropped
---------------------------

The first fan-out-of-four chain passed each stage's multiplier into a bench
subcircuit as a parameter and wrote ``m={mult}`` on the kit device lines
inside it. ngspice ignored it, so every stage was a single inverter and the
figure was a fan-out-of-one delay (about 25 ps at tt instead of 67 ps). With
``m`` moved onto the subcircuit's own line it reached the nfet but not the
pfet, and the rise delay read 256 ps. The chain is now flat with a literal
``m`` on every kit device line, and the multipliers were checked with
``show m`` at the operating point.

Poly resistor width taken the wrong way
---------------------------------------

The CML loads were first sized with the body at 48.2 ohm/sq over the drawn
width plus 0.056 um. The kit's res_generic_po subtracts 0.056 um instead, so
a 1 um wide load came out 12 % high and the measured swing 10 % above its
setting. The length is now the body resistance times (w - 0.056 um) over
48.2 ohm, and the measured swings at tt are within 1.5 % of the setting.
A 3 um wide, 9.46 um long body is 154.9 ohm in the kit's model, not the
149 ohm that the added width gives.

gm/Id lookup refused the short pfet
-----------------------------------

The first lookup searched gm/Id from its peak upward and required it to fall
monotonically. pfet_01v8 at L = 0.15 um dips to 14.2 and rises again to 15.4
in weak inversion, so every lookup of that device failed. The lookup now
searches only the falling branch above the last peak, and a gm/Id above that
peak is refused with the range that the table holds.

2 Interposer routes
===================

Lossless line left with no delay
--------------------------------

The first ladder carried three quarters of the route's L and C. The inductance
of the skin branches added delay on top of that, so the lossless line of the
short route came out at 0.3 ps and carried almost none of the route's delay.
The ladder now carries half of the target line's L and C, which leaves 2.8 ps
of 10.5 ps on the short route's lossless line and 22.4 ps of 56 ps on the long
route's. Neither route has a lossless line now (see "Lossless lines started
empty").

Lossless lines started empty
----------------------------

The long route's ladder carried half of its delay and a lossless T line the
rest. ngspice's transient operating point steps a time of its own and never
advances the circuit's, so a T element's history stays at its start and the
line passes no DC. One line between 50 ohm ports came out of it with its far
end at 0 V, where the plain operating point gives 0.9 V. In the lane every line
of both long routes started the transient away from its operating point, and
the first nanosecond of an 8 ns run at tt took 650 to 730 accepted time points.
The long ladder now carries the whole delay, with 0.887 of the target line's L
and C fitted for 56 ps at 2 GHz, and its first nanosecond takes 130 to 150
points.

Coupling on the port nodes stalled KLU
--------------------------------------

The first ladder that carried the whole delay ended every line on a shunt
node, so its last coupling capacitors sat on the far-end ports, where the
receiver and the neighbours' far-end pads connect. Under KLU the lane's
transient operating point then took 16,714 Newton iterations over its first
2 ns, against 791 with those capacitors removed, and a 100 ns one had not
finished after 36 CPU minutes. The first and last series groups of every line
are now halves, so both ports see series elements and every coupling capacitor
lies inside the line. The 100 ns transient operating point then took 11,430
iterations (175 CPU s).

Neighbour edges set the long route's time step
----------------------------------------------

The lane drove the long route's neighbour pairs from PWL voltage sources with
40 ps linear edges, 26 ps from 20 to 80 % at the pad against the select's
45 ps. Every corner is a breakpoint, after which ngspice cuts the step to a
tenth, and with the neighbours driven the lane took 53 accepted time points per
UI against 32 with them idle. The same edges as a raised cosine in four PWL
segments per edge cost as much again in breakpoints. The neighbours are now
B-sources whose edges are the cosine of a ramp read from a pwl() table, which
sets no breakpoints. Their 20-80 % time is 40 ps at the source and 47 ps at the
pad. The lane then takes 35 points per UI, and with the ladder that carries the
whole delay an 8 ns run of the long route at tt fell from 5.6 to 2.4 CPU s per
UI.

Coupling fitted after the ladder
--------------------------------

Fitting the coupling after the uncoupled ladder met the loss at 2 GHz but left
the long route 1 dB above its target loss at 8 GHz, because a capacitance to a
neighbour line does not act as a capacitance to ground. The ladder and the
coupling are now fitted together on the coupled route, which stays within
0.015 dB of the target.

Inverse FFT cut too early
-------------------------

The inverse FFT of an AC run to 50 GHz differed from the short route's
transient by 1.6% of the peak, because its SDD21 was still 0.67 at 50 GHz and
the cut made the waveform ring. The AC run now goes to 100 GHz, which brings
the difference to 0.5%.

PWL times collapsed
-------------------

PWL times written with four significant digits fell onto each other after
about 40 ns of PRBS, and ngspice warned of non-increasing time points on
every source. They are now written with seven digits.

Fit that did not stop
---------------------

The fit ran for minutes on several BLAS threads because the optimiser kept
raising its damping after it had converged. It now stops when no step lowers
the error, and it sets one BLAS thread before numpy loads.

3 Transmit clock path
=====================

Finger count chose the wrong model bin
--------------------------------------

An nfet_01v8_lvt written as w=4 l=0.15 nf=2 stopped the ff run with
"Pclm = -0.0755 is not positive". Without ``set ngbehavior=hsa`` in a
.spiceinit, ngspice picks the kit's bin by the total width (bin 24, 3 to 5 um)
while BSIM4 evaluates it at the 2 um finger width, outside the bin. The same
device at nf=1 or with ngbehavior=hsa runs, and nfet_01v8 and pfet_01v8 at
other sizes fail the same way at ff. The kit's ``mult`` parameter reaches only
the mismatch terms, so w=2 mult=2 carries the current of one 2 um device. The
four blocks therefore write every transistor as m copies of one finger, with
the junction areas and perimeters of the intended finger row shared out per
copy. The clock bench at ff gives the same figures with and without
ngbehavior=hsa, within 0.3 ps and 0.1 mV.

MOS bias resistor shifted the converter's trip point
----------------------------------------------------

The first cml2cmos biased each coupled inverter input from the replica through
a 0.42/2 um nfet with its gate at vdd. The nfet conducted more while the input
was below the replica voltage than above it, so it rectified the 0.5 V swing
and held the input average 130 mV above the trip point. ck2g came out with
63 ps of duty-cycle error at tt. The bias resistors are now 30 kohm of
res_generic_po, linear in the swing, and the error at tt fell to 3 ps.

Weak first inverter at ss
-------------------------

With a 1/2 um first inverter loaded by the next stage and a cross-coupled pair,
the first stage's output at ss took about 150 ps per edge and the two chains
crossed apart, 18 ps of duty-cycle error on ck2g. Larger cross-coupled pairs
made it 23 ps, because they fought the slow stage. The first inverter is now
2/4 um with a 0.5/1 um pair behind it, the pairs grow only in the later
stages, and the error at ss is within 1 ps.

Bench clock started off balance
-------------------------------

A pulse source holds its first level through the operating point, so the
clock buffer, and with it the converter's coupling capacitors, started a half
swing off their running charge. The capacitors settle with a time constant of
about 5.6 ns at ss, and at 25 ns the two chains were still 18 mV apart, which
read as 7 ps of duty-cycle error against 3 ps balanced. The bench clock now
starts at its common mode. For the same reason the divider's start state was
first forced with a full-swing .ic, which left ck1g at -5.6 ps at ss. The
state is now set with a 20 mV imbalance, and the figures are taken from 30 ns.

Output stage ratio
------------------

The converter's duty-cycle error follows the pfet to nfet ratio of its output
stage. At 2x it was -3 to -4 ps at every corner, and at 2.5x it was +4 to
+6 ps. The stage is 2.25x, which gives less than 2 ps at the three corners and
stays within 2 ps with the clock load a third lighter or heavier.

Multiplier on a bench subcircuit
--------------------------------

The first clock load was one 3 fF inverter instanced with m=100 for a charge
measurement, and read 2.5 fF in all, because an m on the line of an own
subcircuit does not reach the kit devices inside. The bench loads carry the
multiplier on their kit lines.

Delay stage's duty drifted when cold
------------------------------------

ck2g had 15.3 ps of duty-cycle error at ss, 1.71 V, -40 C, against 5.7 ps at
ss. Every ck2g edge passes one pfet and one nfet of the two delay inverters,
so the duty holds over temperature only if both inverters switch about
equally fast. The first inverter drove the output driver at a fan-out of
about 5.5 and rose in 90 to 107 ps, and cold lvt nfets gain on the standard
pfets, so its rise and fall drifted apart, which the driver's p to n ratio,
chosen at ss and 105 C, no longer cancelled. The driver now has 6 fingers
instead of 12 and the first stage is a quarter smaller, both at a fan-out of
about 3.7. The duty-cycle error is within 1.2 ps at tt, ss, ff and the four
crossed corners, and the ck2g delay moved by 1 to 4 ps.


4 CMOS data path
================

Finger count passed as nf
-------------------------

The first netlists drew wide devices as one line with the total width and
nf fingers. On the continuous models this gave erratic drain currents: a pfet
of w=4 with nf=4 carried a quarter of the current of four single fingers at
tt, and at ff the same device stopped the run with "Vsat at current
temperature is not positive". An nfet of w=6 with nf=2 stopped the run the
same way at ff. Every device is now a single finger (nf=1) repeated with m,
and ad, as, pd and ps are given per finger for the intended layout (0.29 um
end strips, 0.28 um shared strips, half a shared strip inside a stack).

Retimer setup too long with a clocked-inverter master
-----------------------------------------------------

The first tx_retimer took its input through a minimum clocked inverter whose
output also drove the slave's data devices. A falling input then needed more
than 150 ps of setup at ss, more than half of the 250 ps between the ck2g
rise and fall in which the last tree level must change. The master is now a
transmission gate into an 0.84/1.68 um inverter, with lvt n devices, and the
window for the ck1g phase grew to 144 ps.

Last tree level too slow through an output inverter
---------------------------------------------------

The first tx_mux2 selected with two clocked inverters into a node that drove
an output inverter. At tt its output moved 95 to 150 ps after the ck1g edge,
and with ck1g 40 ps after the ck2g rise the tree reached the q0 retimer only
60 ps before its sampling edge. The select's clocked inverters now drive q
directly (lvt n 1.26 um, p two fingers of 1.68 um), and q moves 37 to 76 ps
after the ck2g rise at tt in the tx_retimer bench.

Divider too slow for the first receive stage
--------------------------------------------

A cmos_div2 with three output stages took 260 ps from the ck rise to q at tt
with a light load. The first demux stage captures at that delay after a rise
of the 2 GHz clock, which left almost no hold margin against the next change
of the sampler streams at ss. With the slave driving the output inverters
directly, the master then had to drive the slave's large data devices, and at
ss and 2 GHz its second node reached only 1.44 V by the next ck rise. The
master now has two 1.5/3.0 um inverters between its clocked inverter and the
slave, and q moves 125 ps after the ck rise at tt with a light load.

Operating point lost on bistable and floating nodes
---------------------------------------------------

With a cross-coupled keeper on the retimer's slave, the operating point of
the tx_retimer bench at ff printed "Dynamic gmin stepping failed" before a
later method converged. The slave holds for only 250 ps, so the keeper was
removed. The tx_mux2 latches were first dynamic, and at ff with the clock
low and an input high the held nodes sat near 1.0 V at the operating point
and the same warning came back in the tx_tree bench. A weak always-on keeper
(l=1) then lost to the clocked inverter's p stack at ff and a held node stuck
near 0.9 V, so the bench read a wrong bit. The latches now hold through
clocked feedback, which never fights the input.

Divider rise slower than its fall on the slice net
--------------------------------------------------

The divider's output inverters were first sized with p twice n. Into the
0.65 pF of the slice's 250 MHz net the rise took 657 ps (10-90 %) against a
405 ps fall at tt, and 762 ps at ss. The p side is now three times the n
side (6/18 um), and both edges lie between 0.52 and 0.56 ns at ss.

5 Output driver
===============

Select gates too slow with 400 um devices
-----------------------------------------

The first select used 400 um devices, the size that gives 0.2 V of overdrive
at 8 mA at ss. Each gate node then carried about 0.5 pF once its device was
on, and with the 190 ohm pull-up the rising gate edge took about 250 ps to
settle at tt. The falling edge is driven by the pre-driver's current and was
fast, so the gates moved with unequal edges. A scratch reading of the gate
waveforms of tx_driver.sp at tt put the differential gate voltage at 90 % of
its swing only 40 ps before the select's next selecting edge, short of the
50 ps that the transmit timing needs, and ss is slower still. The six select
devices are now 200 um (0.28 V of overdrive and a Vdsat of 0.21 V at ss),
which halves the gate load. The same reading at ss now gives 128 ps, and
every stack device keeps at least 155 mV above Vdsat in
tx_select_headroom.sp.

Tail current lost at every clock crossing
-----------------------------------------

The select's tail mirror was first a regular nfet at l = 0.35 um, 656 um
wide. Its drain junction and gate overlap put 0.36 pF on the tail node, which
dips by about 0.2 V at every clock crossing. The dip also kicked the mirror
gate through Cgd, and the tail current fell from 8 mA to 6.4 mA for about
150 ps after each clock edge. The tail is now an lvt device at l = 0.25 um
(a third of the capacitance at the same Vdsat), and a 1.8 pF MIM holds the
mirror gate. The current now stays above 7.2 mA through the crossing.

Pre-driver common node emptied at the input crossing
----------------------------------------------------

The pre-driver's full-swing inputs cross near mid-supply, where both pair
devices are off because their common node sits at 0.6 to 0.9 V. The tail
emptied the common node to 0.25 V at each crossing, its current fell to
1.6 mA, and the device that turned on refilled the node from its output. The
falling output edge was therefore faster than the rising one, which lowered
the select's clock crossing to 39 % of the swing and deepened the tail dip.
A 1 pF MIM on the common node now holds it within 70 mV, the tail current
within 2.5 to 2.7 mA, and the clock crossing at 48 % of the swing.

Shared clock pull-up capacitor gave nothing
-------------------------------------------

A 0.4 pF MIM from the clock termination's shared node to vdd was meant to
hold the level shift through unequal clock edges. With and without it the
dip of the pads inside a run of equal bits was 85 mV and 84 mV at tt, so it
was removed.

Driver bench stopped on coincident breakpoints
----------------------------------------------

tx_driver.sp stopped several times with "timestep too small" (a step of
1.25e-24 s), at 5.8 ns and 6.9 ns at tt and at 8.05 ns at ss, each time next
to a corner of the bench sources. The lossless route lines had a delay of
10 ps and repeat every source corner one delay later, so on the 10 ps grid of
the sources a repeated corner landed a rounding error from another one. Gear
integration only moved the stop to another corner. With a route delay of
10.3 ps the pattern runs to the end at every corner with the default
integration.

Bench measurements that kept stale values
-----------------------------------------

Three ngspice control-language traps gave wrong figures without an error
that stopped the run. A ``>`` or ``<`` inside ``let`` is taken as a file
redirection, so comparisons are written ``gt`` and ``lt``. ``compose`` reads
``0.19 -0.19`` as one subtraction, so every composed value is put in
parentheses. A ``let`` that fails leaves the vector's old value, and each
``op`` opens a new plot, so the headroom bench keeps its results in control
variables and removes the scratch vector before every new value. A stale
value then ends the run with an error instead of a plausible number.

Tail references spread the gate swing with mismatch
---------------------------------------------------

With one 4/0.25 um reference in each tail mirror and 3 um wide gate pull-ups,
the select's gate swing at ff fell to 370 mV on one of 12 fixed-seed mismatch
samples (423 mV nominal), below the 400 mV floor. At a fixed current a mirror's
mismatch falls with its length, not its width, and the 3 um poly pull-ups
carried 2.2 % mismatch each. The references are now 8/0.5 um (4 um2) at the
same ratios and the pull-ups 6 um wide, re-centred to 205 ohm at tt, which
gives 416 mV on the worst sample at ff.

Old data left the select's gates early at ff
--------------------------------------------

At ff the old d0 and d1 fell below 90 % of their swing 18 ps before the select
stopped looking at them. Two inverters now delay each retimer output, spending
setup margin on hold (setup 64 ps at ss and 139 ps at ff, hold 65 ps and
24 ps). With only the tail mirror changed, the tx_timing bench at ff stopped
with "Timestep too small" at 7.98 ns, where the route line repeated a source
corner one delay later onto a rounding error of another. A line delay of
10.37 ps runs, but that value is not shown safe for every netlist.

Route lines stopped the timing bench at crossed corners
-------------------------------------------------------

The tx_timing bench then stopped on a 1.25e-24 s time step at ff, 1.71 V,
105 C and at ss with resistors and capacitors low (10.37 ps lines), and at ff
with them high once the delay was set to 10 ps. A lossless line sets a
breakpoint one delay after each sharp slope change at its ends, and one that
lands a rounding error from another cuts the step below the minimum, so
changing the delay only moved the collision. The lines now carry rel=10 and
set no breakpoints of their own. The bench runs at every crossed corner, and
its figures at tt, ss and ff moved by at most one 1 ps sample.


6 Receive clock path
====================

Top-plate switch on a MIM load
------------------------------

The first deskew load was a 1 x 1 um MIM capacitor behind an nfet switch on
the chain node. The switch stops conducting once the node rises above vdd less
a threshold, so the capacitor only charged to about 1.1 V. At tt one unit added
20 ps to the rising edge of the loaded node and 5.5 ps to the falling edge, and
a 64-code line built that way would have lost its pulses at the high codes. The
switch now grounds the bottom plate of the load, and the node drives the top.

MIM loads spread the step over the corners
------------------------------------------

With bottom-plate switching the MIM unit added 7.3 ps at ff and 18.8 ps at ss,
a ratio of 2.6, because the capacitor follows the cap corner while the driver
follows the transistor corner. A 500 ps range at ff would then have cost about
20 ps per step at ss. The load is now the gate of an nfet whose source and
drain are switched to ground, which gave a ratio of 1.4 in the same probe. The
gate inverts only above its threshold, so it slows falling edges of its node
more than rising ones, and every code bit sits on pairs of adjacent stages.

Floating bottom plates
----------------------

With a code bit cleared, the switched node of each load floated. Its charge
depended on the history of the line, and the true and complement lines, which
start from opposite levels, differed by 27 ps at ff in an 8 ns run. A keeper
pfet on every switched node now holds it at vdd while the bit is clear, which
also keeps the gate from inverting. The two lines then agree to 0.1 ps.

Line too slow at ss
-------------------

A chain of 0.42/1.0 um inverters with up to four units per stage stopped
passing the clock at ss. Inner nodes swung only from 0.49 V to 1.75 V and then
stuck. A 0.6/1.4 um chain with two units per stage still passed it but grew
its range at ss to 1.3 ns, 2.5 times the ff range, because the stages no longer
settled within a half period. The chain is now 0.84/2.0 um with at most two
units per stage, 32 loaded stages per line.

Cross-coupled pair as strong as the line
----------------------------------------

A cross-coupled inverter pair of the same size as the line's stages, placed
between the two lines, latched them, and outp stayed low. The pairs are now
half the strength of the stage they sit on and only at the end of the lines.

Feedback bias around the receiver's first inverter
--------------------------------------------------

The first receiver biased each AC-coupled inverter with a long-channel
transmission gate from its output to its input. That resistance was several
hundred kohm, so the inputs took tens of ns to settle, and feedback around the
inverter sets its average output rather than its crossing. At ss a
cross-coupled pair after the inverters latched and ck stopped. Each input is
now held at the trip point of a replica inverter through 5 kohm of
res_generic_po.

One CML stage before the inverters
----------------------------------

With one CML stage, 250 mVppd at the pads gave the coupled inverters about
230 mV per side, and ck came out with 45 ps of duty-cycle error at ss. The
error was the same on ck and ckb, so the phase between them stayed within
1 ps, but the two clocks overlapped. A second, limiting CML stage brought it to
9 ps, and a cross-coupled pair on the second inverters to 4 ps at every corner
and input level.

Finger count chose the wrong model bin
--------------------------------------

A 23.2 um nfet_01v8_lvt written with nf=4 drew 9 % more current at ff than four
5.8 um copies, because ngspice bins the device by its total width. Every
transistor of the three blocks is now m copies of one finger.

Edge count lost a period in the deskew bench
--------------------------------------------

The deskew bench first paired the edges of ck and outp by count, since the
line is longer than several periods. The AC-coupled receiver's first high
pulse came out 193 ps wide, a code-63 line at tt swallowed it, and the count
then read the line 500 ps long. Lengthening the first phases and checking the
first edge did not hold at ss, where the receiver leaves its balanced
operating point only after three cycles and its first pulses vary by 50 ps.
The bench clock now carries a tag, one high phase of 330 ps after the
receiver has settled, and the sweep pairs edges from the last such pulse, so
nothing before it matters. A tag with a 200 ps low phase after it, which would
have kept the later edges in place, was swallowed by the line at ss and
code 63.

Coarse time step
----------------

A transient with a 20 ps print step moved the line's delay by 10 to 14 ps
against a 4 ps step, more than a step of the line. The benches run at 4 ps.

Equal load units gave a long middle step
----------------------------------------

The first complete deskew line used the same 1.68 um load unit on every
stage. Stages with two units delay more per unit than stages with one,
because their slower edges also slow the next stage, so the code3, code4 and
code5 loads came out 4 to 7 % above their binary weight. The step from code 31
to code 32 was 18.2 ps at ss and 12.7 ps at ff against means of 12.8 ps and
8.3 ps. The units on the one-unit stages (code0 to code2) are now 1.76 um, and
the step from code 31 to 32 fell to 14.6 ps at ss and 10.1 ps at ff.

Tag pulse disturbed the line it measured
----------------------------------------

The first deskew bench carried a 375 ps high phase in every code's run and
paired the edges through it. At ss the line's delay depends on the width of the
phases ahead of an edge, so the tag's falling edge left the line 88.7 ps later
than its rising edge at code 37, against about 7 ps on the steady clock, and the
width check stopped the sweep at code 38. At code 63 the pulses ahead of the tag
merged into it. The bench now tags only the run at code 0 and takes every
code's delay from the seventh cycle of a regular clock, pairing each edge
through the previous code's delay. The line's sensitivity to the width of the
phases ahead at ss and high codes stays, and no row looks at it yet.

Forwarded-clock receiver stopped at slow and cold
-------------------------------------------------

At ss, 1.71 V and -40 C (a crossed corner) the receiver never toggled from
250 mVppd, and both deskew benches failed there. The first inverter after the
coupling capacitors sits at its own trip point, and with thresholds of 0.85 V
and 0.88 V that add up to more than the supply it carried 2.6 uA there, too
little to slew the next stage across its threshold before the cross-coupled
pairs latched the chain. The first inverters and their trip-point replica are
now lvt devices (27 uA at that point). The third stage is smaller and the
output stage larger, so the duty-cycle error stays within 10 ps with the lane's
clock load (it was -20 ps at slow and cold with the old output stage).

7 Receive sampler
=================

Finger count and mult on the mirror units
-----------------------------------------

The first mirrors were written with nf, and nfet_01v8 at w=4 l=1 nf=4 stopped
every corner with "Fatal: Dsub is negative", while nf=2 and nf=8 of the same
finger ran. The bin is chosen by the total width and evaluated at the finger
width. Written as w=1 l=1 mult=4, the unit carried the current of one finger,
because the kit's mult reaches only the mismatch terms. Every mirror is now m
copies of one 1 um by 1 um unit with mult set to the same count, so the
ratios are exact and the mismatch belongs to the whole area. The wider pairs
were rewritten the same way.

Converter and output inverter too slow
--------------------------------------

A symmetric amplifier at 100 uA followed by an inverter to q gave 216 ps from
the clock edge to q at tt with a 20 mVppd input, about half of it in the
amplifier's output node and the inverter. Doubling the amplifier's current
saved only 10 ps. The inverter was removed, so the amplifier's 3 x mirrors now
drive q rail to rail and qb follows through one inverter. With 200 uA in the
converter and 300 uA in the slave the delay is 150 ps at tt.

Trim step 2.5 times the estimate
--------------------------------

The DAC was sized by the unit current over the input pair's gm, but its step
came out 2.5 times larger, about 2.8 mV. The input pair cancels the DAC's
current only while it tracks. During regeneration it is off and the DAC's
current alone pushes the latch. The step therefore also hardly follows 1/gm
over the corners (full scale 57 mV at tt, 58 at ss and 60 at ff in that run).
The unit was lengthened from l=1 to l=3 and the full scale set from the bench.

Memory of the previous decision at ss
-------------------------------------

With 0.29 mA and 1.45 kohm loads the master's outputs settled with a 45 ps
time constant at ss. Its 0.52 V latched swing left about 8 mV behind after the
250 ps of tracking, and the trim bench showed 9 mV of hysteresis at ss. The
loads were cut to 1 kohm and the tail raised to 0.4 mA, which keeps the swing
near 0.4 V and brings the hysteresis within the bench's resolution.

Kickback of the slave latch
---------------------------

After the memory was fixed, a 3 mVppd alternating input still failed every
second decision at ss. The slave's input pair turns on at the same edge as the
master starts to regenerate, and its gate-drain charge, unequal because the
slave still holds the previous decision, pushed the master's outputs about
12 mV toward that decision. A 2 um lvt gate capacitor from each master output
to the slave output on its own side cancels the kick. Decisions are correct
down to 1 mVppd at ss, and 3 um or 4 um capacitors overcompensate and fail.

Raw offset three times the area estimate
----------------------------------------

The areas gave about 5 mV sigma of raw offset, with the latch pair divided by
the master's gain of 2.4. The first mismatch run (seeds 1 and 2, seven
samplers each) gave 12 mV sigma at tt, with a worst sample of 23 mV, and one
sample at ff lay outside the bench's +-30 mV ramp. The groups were separated
by setting mult to 1e6, which removes the mismatch, on every device but one
group, with the same seed: the latch pair gave 10 mV sigma, the loads 4 mV,
the input pair 3.3 mV and the slave 0.2 mV. Like the DAC current, a current
imbalance of the latch pair or the loads acts while the input pair is off.
The DAC unit was shortened from l=3 to l=2.5, which raises the full scale from
74 mV to about 86 mV at ss, so the range in the smaller direction keeps
above 40 mV. The latch pair's share is still open.

Trim search stuck inside the sampler's memory band
--------------------------------------------------

The first threshold search of the sampler bench counted four decisions after
two settling cycles and bisected for both edges of the band in which the ones
split evenly. Near its threshold the sampler alternates at a constant input,
and across a band of about 1 mV at code 0 at tt the count of ones over four
decisions came out 1, 2 or 3 in no monotonic order. At one sample the search
set its lower bracket above its tie points and then tried the same input six
times until its step count ran out. The bench now counts five decisions after
one settling cycle, judges each step by the majority and bisects plainly, so
every search closes with the threshold inside the band.

Output grid not the print step
------------------------------

With ``option interp`` and a maximum step of 10 ps against a 5 ps print step,
a 4.2 ns transient wrote 518 rows instead of 841, so decisions read by index
would have come from the wrong times. An index past the end of an ngspice
vector is clamped with only a warning. The sampler bench now runs with the
print step as its maximum step, checks the row count of every step, and prints
values that both of its rows reject when a count is wrong.

Loop count read before it was set
---------------------------------

A ``repeat $n`` inside a ``foreach`` body took its count when the body was
parsed, before ``n`` was set. ngspice printed "Undefined number after command
'repeat', assume 1" and ran the loop once. Loops whose count is a variable are
now ``while`` loops on a control variable.

Full-scale thresholds moved with the time step
----------------------------------------------

At 20 ps the sampler's thresholds at codes +63 and -63 came out about 1 mV
closer to zero than at 2 ps, 0.5 mV at 10 ps and 0.2 mV at 5 ps, while the
thresholds near code 0 moved by less than 0.1 mV. The sampler bench runs at
10 ps, which kept the trim range of one tt sample within 0.5 mV of the 2 ps
figure at about 60 % of the cost of 5 ps.

8 Logic and d_cosim
===================

FIFO started reading too late
-----------------------------

The first rx_fifo started reading when its synchronised write pointer showed
four words. Each two-flop synchroniser hides about two words, so four words
seen by the reader meant six held, and the writer then saw its read pointer
two words late as well. With the write edge on the read edge the writer found
the FIFO full and dropped a word, flagged as overflow, in one of the 18 start
phases of the phase-sweep bench. The reader now starts at a synchronised count
of two, which is four words held at the first read. The fill then sits two
words clear of both ends, and the sweep passes at every phase. A scratch sweep
of plus or minus 3 ns, beyond the bench's 1 ns, also passed without a flag.

Two d_cosim instances in one netlist
------------------------------------

The first demo deck had one d_cosim instance for the transmit logic and one
for the receive logic. ivlng loads Icarus's libvvp, whose engine runs once per
process, so the second instance printed "This VVP simulation has already run
and can not be reused" and ngspice ended with a segmentation fault. Both
blocks now sit under one top module (lane_logic) in a single instance,
and the lane needs the same for all its wires. Each port of that top must be
32 bits or fewer, since ivlng passes a port's value as one 32-bit word.

Checker line missing from the ngspice log
-----------------------------------------

The bench-side checker that the lane used then printed its counts from a final
block. In batch mode ngspice quit without removing the d_cosim instance, so
Icarus never finished and the line never appeared. The deck now ends its
control block with ``remcirc``, which ends the Icarus run and prints the line.

Demo judged failed by tools/sim.py
----------------------------------

tools/sim.py counts any line that starts with "error" as a failure. The
operating-point listing of a node named ``errored``, and then a measure named
``errored_end``, made a clean run exit with status 1. The status nodes are now
``status_*`` and the measures ``end_*``.

Missing measure passed silently
-------------------------------

An ngspice ``if`` on a vector that does not exist only warns and takes the
false branch, so a mistyped measure name let the demo pass. The deck now sets
a verdict of zero, raises it only when every measure is present and good, and
prints the failure line otherwise.

Asynchronous reset without an edge
-----------------------------------

A testbench that held reset high from time zero, with no edge, never fired the
asynchronous resets. A FIFO whose write clock first ticked after the release
kept unknown pointers and overflow flag. Every testbench now raises reset
1 ps after time zero, and the demo deck raises it at 0.5 ns, after ivlng has
set every input to zero.

SystemVerilog keywords as names
-------------------------------

The first foyer_logic named its reset synchroniser ``release``, its per-wire
generate block ``wire`` and a checker instance ``checker``, and train named
its sequential block ``sequence``. All four are reserved words, so Icarus
stopped with syntax errors far from the cause. The names are now
reset_release, data_wire, check and in_window.

Packed arrays indexed by variables
----------------------------------

The first regs and train kept codes in multi-level packed arrays indexed by
mode, wire and sampler in loops. Icarus 13 refused every variable index above
the innermost dimension and printed a "sorry" for each constant select read in
an always_comb block. Every array is now a flat vector addressed with ``+:``
selects, and the ports became flat vectors as well, which a d_cosim instance
also needs. A packed-array parameter of prbs7_gen's tap table met the same
limit and is now one flat 224-bit vector.

Temporaries in the sequential block
-----------------------------------

train first computed its phase changes and the kept magnitude bits in
variables declared inside the always_ff block. Yosys read them as flip-flops
without a reset value and warned five times. They are now continuous
assignments, and synthesis is free of warnings.

Register writes at a variable offset
------------------------------------

regs first wrote training codes at an offset computed from the mode, wire and
sampler, and read the code registers the same way. Yosys built a barrel
shifter for each, and regs alone came to 5,586 cells. Loops over both modes
and every wire with a compare on the mode and address, so that each select is
constant, brought it to 2,515 cells with the same function.

Logic bench too slow in Icarus
------------------------------

The first logic bench took 6 minutes 26 s for 11 cases, about 29,000 word
clocks. Icarus builds a new frame for every call of an automatic function,
and the PHY model made up to 256 such calls a word clock. The model's
functions are now static, it caches each sampler's offset and eye window until
a code, idle or the mode changes, it decides whole words with masks where no
decision is near the threshold, and train counts ones with masks. The bench
now takes about 130 s, of which about 60 % is the eight prbs7_chk instances.

Fixed trim tolerance at the slow corner
---------------------------------------

The logic bench first required every trim within 1.5 LSB of the sampler's
idle offset, and at the slow corner one sampler ended 1.46 LSB away. With a
15 mV sensitivity spread, the count of 256 decisions moves by 8 counts (one
sigma) for 0.47 mV, so a step near the threshold can keep a wrong bit. The
residual is then one LSB plus up to about three times the sensitivity over 32,
2.9 mV at ss against the specification's 8 mV, and the bench allows exactly
that. The plan's residual line (1 LSB plus DAC mismatch) leaves out this count
resolution.

Lock latency that depended on the junk bits
-------------------------------------------

The first self-synchronisation test of prbs7_chk put random bits ahead of the
PRBS and expected lock at the first word whose bits and the seven before them
are all PRBS. With 26 junk bits the checker locked one word early, because the
last junk bit happened to equal the PRBS bit that precedes the sequence. The
test now forces the last junk bit to the complement of that bit.

String case statement fails in Icarus 13
----------------------------------------

The first lane_rx_replay chose the signal to drive with a ``case`` over the
event's name, a string. It compiled clean, but vvp stopped at the first event
with "%cmp/u operand width mismatch" and left every checker output at x. The
name is now matched with an if-else chain of string comparisons.

Return from a loop that declares a variable
-------------------------------------------

The token check in lane_rx_replay first returned from inside a ``for`` loop
whose body declared its own ``byte``. vvp 13 crashed with a segmentation fault
on the first bad character. The variable is now declared at function level and
a flag replaces the early return.

$fatal still runs the final blocks
----------------------------------

In Icarus 13, ``$fatal(1, ...)`` ends vvp with status 1, but before exiting it
runs every ``final`` block, so the bench-side checker printed a normal-looking
checker line even when the replay stopped at a bad event. bench/replay.py tests
the exit status before it reads any line.

Checker too slow in Icarus
--------------------------

The self-synchronising checker took about 68 s for 8 checkers over 50,000
words, because its 32-bit search ran in procedural loops and in continuous
logic that Icarus evaluated again on every input change. The word logic is now
in automatic functions called from the clocked process, without loops, and the
same run takes 11 s. Icarus refuses a function's part-select inside
``always_comb``, and Yosys warns of a missing asynchronous load value for
static function temporaries in a reset process, so the functions must be
automatic.

Deskew code counted clean with no bits checked
----------------------------------------------

The training sequencer took a code as error-free whenever the PRBS7 checker was
locked with no errors, which included a checker that locked in the last words
of the dwell and compared no bits (normal case, wire 3 at code 26, outside its
eye). On its own such a code is rejected by the minimum run of 4, but next to a
real run it lengthens the run by one and moves the chosen code by half a code.
The checker's bit count, left unconnected before, now goes to the sequencer,
and a code is good only after at least MIN_BITS compared bits (512 by default
of the 960 that a clean code compares). The logic bench's late-lock case fails
on the old logic.


9 Lane bench
============

Short route several times slower than the long one
--------------------------------------------------

The first lane decks ran the short route at a fraction of the long route's
speed. Its lossless line carried only 2.8 ps of delay, which held ngspice's
time step near that value, while a route alone ran fast. The short ladder now
carries the whole delay and has no lossless line. Its loss and the pulse
against the inverse FFT of its own S21 still meet their tests.

Operating point failed at random
--------------------------------

The whole lane's operating point went through dynamic and true gmin stepping
and source stepping, all of which failed, before the transient ramp found a
state after thousands of iterations. The same ramp then failed on the long
route with "timestep too small" when the steppings were skipped. The plain
operating point of the lane without the logic still fails every stepping (the
short route at tt, 5,964 iterations in 103 s). The lane decks now start from
ngspice's transient operating point with DC supplies, which took about 175 CPU
s on the short route and 250 on the long one and was found on every deck run
so far, at tt and ss. A supply ramp with ``uic`` is the fallback.

Gate loads of the other wires did not load
------------------------------------------

The first copies of the other wires' clock gates were written as one device
of many narrow fingers, and the kit refused the model bin at run time. They
are now one kit device each with ``m`` set to the number of gates, which
ngspice applies on a kit device line, unlike on a project subcircuit, where
``m`` was ignored without a message.

Logic co-simulation tripled the step count
------------------------------------------

With the logic in d_cosim, the lane took about three times the steps of the
same deck driven by PWL sources (6,313 against 2,917 steps over 22 ns at tt),
at about 6 CPU seconds per UI against 2, because the bridges' events break the
time step. The logic now runs in Icarus before and after the analog run. The
serialiser's halves enter as PWL through the kit's buffers, timed from the
transmit divider's phase measured in the phase run and checked again in the
lane run, and the received words are sampled at the receive word clock's
simulated edges and replayed into the FIFO, the deserialiser and the checker.
The short route at tt then ran at 2.5 CPU s per UI.

Bias too slow to start from zero supplies
-----------------------------------------

The first whole run of the lane at every corner stopped in its deskew
measurement with no clock crossings. With the supplies ramped from zero, the
bias block's pmos mirror gates, about 3.3 pF, are charged by the 100 uA
reference alone and take over 20 ns to reach their level, and every block's
own mirror gate and hold capacitor (1.8 pF at the select's tail) is charged by
100 uA too. Initial conditions on the bias block's own nodes did not start the
lane. The lane decks now start from ngspice's transient operating point with DC
supplies and fall back to a supply ramp with ``uic`` where it is not found.

A start-up path was then added to the bias block. A kick pulled its mirror
lines and iref and boosted the select and sampler gates, and while starting, a
copy of the reference with four times its current drove the output gate lines,
timed by two poly and MIM RC delays followed by inverters. In the start-up bench
(the whole slice as load, supplies ramped from zero in 1 ns, ``uic``) every
output current and both select tails were inside 1 % at 9.5 ns at tt, 13.6 ns at
ss and 12.6 ns at ff, against 58 ns before. It was taken out again, because its
timers stopped the lane (see "Start-up timers stopped the long route" below).

Start-up timers stopped the long route
--------------------------------------

With the start-up path in the bias block, the whole lane on the long route at
tt stopped with "Timestep too small" at 50 ns, at the node of the first
inverter after the kick's RC delay, and its fallback from a supply ramp stopped
the same way at 68 ns at the start-up switches' control node. The transient
operating point does not advance the circuit's own time, so the RC timers were
still charging when the lane began, and each slow input ramp met an inverter
in the middle of the run. The short route had passed with the same block at tt.
The start-up path was removed until its timers can be made safe inside a lane
run, so the lane rests on the transient operating point alone, and the start-up
row stands pending with the block's 58 ns.

Start-up path without timers
----------------------------

The start-up path was built again with no timer, delay, logic gate or stored
state. A sense unit of the output mirror is compared with a current from iref,
and its shortfall is mirrored into pull-downs on pgate and pcasc, which fade
out as the lines arrive and are off at the operating point. A follower from
vdd, gated by pgate, charges iref while the lines are still high. Each select
pin gets a sense device and a mirrored boost of its shortfall. The reference
now runs at 200 uA (two units at the outputs' density), and each select pin
gets a second output unit into a copy of the select's reference device, so
both recover with twice the conductance and every DC value is unchanged. In
the start-up bench the outputs and select tails then settled in 8.7, 10.7 and
9.5 ns at tt, ss and ff, and the long-route lane at tt ran from its transient
operating point with no time-step failure (0 errors in 313 bits). At ss the
select tails still settled late, because the six pre-driver pins, 0.9 pF each
since their references grew, were charged by 100 uA alone. The second output
units must stay identical to the select's reference device: a first version
copied the older 4/0.25 um device and the select's tail came out at 9.25 mA
instead of 7.6 mA.

Select boosts overshot their pins
---------------------------------

The select's boost mirrored its shortfall 36 times from a gate node of about
50 fF that a few microamperes drive, so it went on after the pin passed its
threshold and lifted the pin 20 to 27 mV past its level. The select's tail
follows its pin at about 0.85 % per millivolt and needed 2 ns more to come back
inside 1 %. A copy of that boost on the six pre-driver pins made it worse
(11.8 ns at tt), and so did a capacitor from the pin to the boost's gate. Each
boost now runs at three times the sense current through a 12:1 (select) or
18:1 (pre-driver) mirror, which keeps the peak current and lets go within the
pin's own settling, and the pre-driver pins are boosted too. The outputs and
select tails settle in 6.4, 8.1 and 8.6 ns at tt, ss and ff, with every output
current unchanged and 0.83 mA more standing current than the block without a
start-up path. The pull-down ratio is sensitive (one unit more or less moves
the settling by about 4 ns), so a change to the pre-driver or select mirrors
needs the start-up bench again at every corner.

Start-up copy pulled the reference off at release
-------------------------------------------------

The first start-up path joined a scaled copy of the reference to pgate and
pcasc and turned the copy's sink off as it let go. For a few tens of
picoseconds the copy's stack still fed its resistors while the switches
opened, which lifted pcasc by 12 %, and pcasc then took more than 10 ns to
recover through the 2.7 kohm. The copy's sink gate is now released one slow
inverter after the switches open, so the copy is balanced while it is cut
away.

Replica switches stepped the load gates at release
--------------------------------------------------

The select's and sampler's replicas were first joined to their pins by one
4 um switch each, with the replica gate tied to the pin. Releasing them moved
the select's gate by 2.7 mV, a 2 % tail step that took 3 ns to recover, and
took 7 mV off the sampler's gate. Each replica's gate and drain now reach the
pin through separate 2 um switches, a dummy driven by the complement takes
back their channel charge, and the replica is turned off on its own side. The
remaining step is 0.4 % at the select's tail.

Open-loop kick lands off target at the extreme corners
------------------------------------------------------

The kick's length is set by a poly and MIM RC, and its strength by nfet
pull-downs. At ss the RC is longest, and the kick leaves the output mirror
line at half its final voltage (outputs four times too strong). At ff it is
shortest, and the cascode line is still 33 % high after the kick. Both recover
at the start-up path's time constants of about 2 ns, which sets the ss and ff
settling (13.6 and 12.6 ns against 9.5 ns at tt). A timer charged by a pfet,
meant to track the pull-downs, gave 15.6 to 19.3 ns at its best size. This is
not solved, and the start-up row stands pending at ss and ff.

Even bits sent a pair late at ss
--------------------------------

The first lane run at ss never locked its checker on either route. Every even
serial position was right and about a third of the odd ones wrong, and moving
the odd stream by one of its own positions made 92 % of them agree. The receive
timing bench (rx_timing) showed at least 216 ps from a change at the first
demux stage to its capturing edge at every corner and deskew code, and a lane
run at ss with the inner nodes saved showed the data at the receive pads
already wrong. The model bench decoded the transmit pad at ss and found the
halves 0xfffe and 0x0001 sent as 0xfffd and 0x0002, serial positions 0 and 1
exchanged.

The even retimer, which captures the tree's last level at the ck2g fall, missed
25 of 39 captures. With the slice's clock loads at ss, ck1g rose 72 ps after
ck2g, the last tree level moved its output 44 to 106 ps after ck1g, and the ck2g
fall came 241 ps after its rise, which left 71 ps of setup where the retimer
needs about 120 ps with 95 ps clock edges. The block benches drove ck2g and ck1g
from ideal 30 ps sources with ck1g a fixed 10 ps late, so none of them saw the
path. Two inverter stages per phase now delay ck2g behind the 2 GHz converter
(109 ps at ss, 83 ps at tt, 64 ps at ff), so ck1g leads ck2g and the even
retimer has about 200 ps of setup at every corner, the odd retimer 12 to 24 ps
of hold. ck2g, the retimers, the clock replica and the forwarded clock move
together, so the select's alignment is unchanged. The tree bench now takes its
clocks through the real clock path with the slice's loads.

Transmit dividers started in another state
------------------------------------------

The halves were first timed from the ck250 phase that the phase run measured,
0.25 ns after its rise. After the bias block gained its start-up path, the lane
run's transient operating point left the dividers in another state than the
phase run's, and ck250 came out 998 ps from the phase run's, so the bench
stopped before it could mistime the halves. The operating point holds the bench
clock still, and which state each divider keeps depends on the deck. The
tree's first level samples its inputs only at the ck250 fall, and every start
state puts that fall on the same 500 ps grid of the 2 GHz clock. The halves now
change halfway between two grid points, so each half is captured once in any
state, and the lane run measures the distance from every change at the tree's
input to the nearest capture and stops below 100 ps.

Halves changed while the tree's first latches were open
-------------------------------------------------------

After the ck2g delay went in, the model bench's edge run on the long route at
tt read 24 ones where its 0xffff half should give 16, and at every later half
8 of the 16 bits came from the next one. The halves changed 227 ps before a
ck250 fall, inside its high phase, where the first level's d0 latches are
open, so their half of the bits left a word early. The old check took only the
distance to the nearest fall (more than 100 ps), and the 500 ps grid of the
phase run fixes where a fall can lie but not which of the eight grid points in
a word clock it takes, which the operating point of each deck decides. The
edge run and the lane run now check that every change lies in the low phase of
ck250 with 100 ps to spare, and where one does not they run the deck once more
with the halves timed from its own falls. The edge run at tt took that second
run and then gave the expected edges.

Lane run paid twice at ss
-------------------------

At ss the long route's lane run found a half in the high phase of ck250 every
time and ran the whole deck again with the halves timed from its own falls,
so the route took 2225 CPU s against the 1800 s that the review's finding L2
allows. The halves are now timed from the ck250 falls of a 10 ns probe of the
same deck with the halves held low, whose time points equal the whole run's
up to the first half change, and a whole run that still finds a change inside
100 ps of the high phase fails. At ss the route then took 1329 CPU s, 168 s of
it in the probe. The model bench's edge run uses the same probe.

Transient operating point cut short
-----------------------------------

A 25 ns transient operating point instead of 100 ns saved about 130 CPU s per
lane deck, but the clock path's supply current then started at 3.7 mA and was
still climbing through 20 mA 10 ns into the run, against 31 mA settled. The
mirrors had not reached their DC state, since the operating point holds the
sources but starts every capacitor from zero. The lane keeps 100 ns.

Pre-driver swing at the select's gates short at ff
--------------------------------------------------

The headroom bench gave 399.3 mV of gate swing at ff against the 400 mV that
the review's headroom case asks for, with 183 ohm pull-ups. The pull-ups are
now 195 ohm, which gives 423 mV at ff and 584 mV at ss. The data and clock
pairs keep 453 and 168 mV of headroom at ss, and the select's data margin at
its gates is 115 ps at ss and 169 ps at ff.

Neighbours launched half an edge late
-------------------------------------

The first run with the neighbour sources launched at the victim's own launch
time put their crossings 46.5 ps after the victim's at the receive pad. The
delay from a neighbour source to its far pad was measured from the source
edge's midpoint but applied at the bit boundary. With the offset applied at the
same point the long route at tt measured 1.1 ps.


10 Lane measurements
====================

Eye width cut where the fold wrapped
------------------------------------

The first eye measurement folded the waveform on a bit grid that started at
the window's start, labelled the bits at whichever sampled phase matched the
PRBS7 best, and let the opening wrap around the end of the fold. When the data
crossing fell inside the fold, the labels could follow the bit before the
crossing and the opening was cut where it wrapped. A raised-cosine PRBS7 test
signal with a known width of 0.92 UI read 0.164 UI with its crossing 0.2 UI
into the window and 0.764 UI with it 0.8 UI in. The fold is now centred half a
UI from the circular mean of the data crossings, the bits are labelled from
decisions at that centre, and the fold is taken again on the middle of the
opening. Both placements now read the known width to within 0.002 UI.

11 Model
========

Unequal edges close the eye more at a zero threshold
----------------------------------------------------

In the model's tests, a slow rising edge (tau = 0.5 UI) with a fast falling
edge (0.3 UI) gave a worst-case opening of 331 mVppd against 292 mVppd for two
slow edges, but the eye's middle moved 20 mV toward the low level, so at a zero
threshold the height was 291 mVppd and the width 0.805 UI. Idle calibration
trims the sampler to zero differential, not to the eye's middle, so the model
takes the threshold's distance from the middle as its own voltage-budget line.

Middle of the opening away from the best margin
-----------------------------------------------

On a first-order channel (tau = UI/2) the middle of the opening lay 47 ps
before the time of the largest margin. Training puts the code at the middle of
its error-free run, so the margin at the trained code is below the reported eye
height. The model gives the margin of every code for the training model.

Settling after the operating point in the crosstalk run
-------------------------------------------------------

The model bench's crosstalk run at ff stopped with "a's rising edge ends at
0.01364 V, not at the other edge's starting level". The victim's far end,
idle from its DC operating point, dipped by 38 mV at 1 ns and was still 10 mV
away at 1.9 ns, and the first neighbour's edge started at 2 ns. The
neighbours now start at 8 ns, where the victim is within 0.5 mV and moves less
than 0.3 mV over the records.

Edge runs without a DC operating point at ff
--------------------------------------------

The model bench's edge decks first started from their DC operating point. At ff
it failed and ngspice's own fallback ran for more than ten CPU minutes before
it was stopped. The edge decks now start from the transient operating point,
as the lane does.

Idle data pair kicked the record's start
----------------------------------------

The edge records first opened half a UI before the driving pair's crossing. The
select's idle data pair moves a UI before its turn and kicks the pads, which put
a step at the end of the previous record, and the long route failed the 2 %
settling check of its records. Records now open 1.5 UI before the crossing.

12 Drawn select
===============

Edge slowed by the first floor plan's wiring
--------------------------------------------

The first drawing of tx_select passed DRC and LVS but gave a worst pad edge of
71.42 ps at ss in bench select against 58.53 ps on the schematic, with
843.5 fF of wiring (padp 150.2, padn 145.7, tail 358.7 fF). Removing groups of
extracted capacitors at ss showed where the time went: the clock gate to its
own source node cost about 0.11 ps/fF, s0 to s1 0.06, tail to vss 0.024 and
the pads to s0 and s1 0.018. The finger strips lost their met2, s0 and s1
left the data rows in bands that face the clock row, each clock gate was
contacted on the other pair's side, the tail rows were paired to share one
tail band, and each drain licon got its own li island halfway between the
source licons. The wiring fell to 536.9 fF and the edge at ss to 64.11 ps.

Crossed-corner start-up of the bias block
-----------------------------------------

At the crossed corners the bias outputs and select tails settled in 16.4 ns
at ss, 1.71 V, -40 C, in 18.6 ns at ff, 1.71 V, 105 C and in 10.9 ns at ff
with resistors and capacitors high, against 10 ns. One self-biased reference
drives both 3.3 pF bias lines, the cascode line is charged only through its
resistor, and after the start-up pull-downs let go the two lines settle
together with a 2.5 to 4 ns time constant. A reference split per line brought
ss at -40 C to 9.3 ns but left the select tails short at ss (11.5 ns), so it
was not taken. At ff and 105 C the figure is set by a transmit data latch that
leaves its symmetric power-up state at about 19 ns. The item stays open.

Device probes lost in the extraction
------------------------------------

With the drawn select in the lane's configuration, the clean-clone run on
commit 423f72b stopped every run of benches tx_headroom and bias_startup at
their first probe of a select device (``@m.xsel.xmtail...``). Magic's
extraction gives one device per finger under new names (X0, X1, ...), so
the schematic's device names no longer exist. Both benches now take
each select device's saturation voltage and current from a replica of it,
whose gate, drain and source follow the select's nodes through unit
controlled sources, and take drain-source voltages from the nodes. On the
schematic at ss the replicas read the data and clock headroom 4.9 mV higher
and the tail's 1.6 mV higher than the device probes did, with the same
tail current and tail saturation voltage. The same extraction raised the lane's route CPU from 1047 to 1324 s on
the schematic to 1694 to 2201 s, over the review's budget.

One via4 at the d1 padp band landings
-------------------------------------

Growing the band-landing pads downward for two via4 each left the landings of
padp on the d1 row with a single via4, because the pad column began above the
new pads. DRC cannot see a missing cut, and the cut count from the GDS
(``python3 tools/select_rc.py --cuts``) found it. The column now starts
0.2 um below the lowest landing pad.

Half-width termination body fails LVS
-------------------------------------

A back-termination body drawn at half width was meant as the layout fault that
the extraction catches. signoff's LVS compares a resistor's w and l within
1 %, so it fails LVS instead. The select's edge also hardly depends on the
termination: at ss, raising it to 105 ohm moved bench select's worst edge from
64.81 to 66.33 ps, and 80 fF more on each pad only to 65.49 ps, because the
gate drive sets the edge. A slip in the heads (one licon row instead of three)
passes DRC, LVS and the capacitance-only extraction, and is caught by the
extraction with resistance against layout/tx_select_heads.txt instead.

LVS faults stop the layout build
--------------------------------

``make layout`` runs ``signoff extract``, which matches the layout to the
schematic before it writes a netlist. A planted fault that breaks LVS then
failed in its build, which signoff does not count as a catch. Such a fault
builds the GDS alone (``make build/layout/tx_select.gds``).

Body length at the edge of LVS's tolerance
------------------------------------------

The first redrawn body was 10.3 um long against the schematic's 10.2, 0.98 %
apart and inside LVS's 1 % only just. The body is 10.25 um, and the schematic
follows it with r = 9.0 ohm of heads and landing from the extraction with
resistance.

13 Decks and memory
===================

Saves lost at a reset
---------------------

Two decks that rerun their transient after a ``reset`` kept every node in the
rerun. ngspice's ``reset`` drops the control block's save list, while
``alter`` keeps it. Each such deck repeats its ``save`` after every
``reset``, just before the ``tran``.

Unsaved device parameter reads one number
-----------------------------------------

Once a deck has a save list, a device parameter such as ``@m...[id]`` that is
not on it returns the device's last value instead of its waveform, with no
error. The headroom bench saves each device parameter that it reads by name,
and tests/test_saves.py compares every deck's saves with what it reads, which
also finds a misspelt save (``save v(nosuch)`` is silent in ngspice).

Driver bench stopped at tt
--------------------------

bench/blocks/tx_driver.sp, which only the crossed-corner runs use, stopped at
5.46 ns at tt on a 1.25e-24 s time step at a route line's branch. Its four
10.3 ps lines now set no breakpoints of their own (``rel=10``), as in the
timing bench, and the deck ran to the end at tt with no pattern error, a
407.8 mVppd pad swing and 67.4 ps edges. The crossed-corner table was made
with the earlier deck.

Standalone lane lost its cells netlist
--------------------------------------

``make lane`` on a clean clone stopped in its first simulation: with a
relative ``--out``, ngspice ran in each deck's folder and could not find
build/lane/tt/cells.spice ("Could not find include file"). The output folder
and every included path are made absolute, and tests/test_lane_decks.py
checks that each deck written from a relative folder includes files that
resolve from the deck's own folder.

Deskew line delay run held 2.9 GB
---------------------------------

The model bench ran nine deskew lines of 388 devices in one deck at 4 ps steps
to 6 ns. Three decks of three lines now run one after another, each stopping
once every output passes 90 % of the supply. The delays agree within 0.01 ps
at tt, and each run takes 0.96 GB and about a third of the CPU time.

Phase run could not time the lane's halves
------------------------------------------

Using the phase run as the lane run's probe was tried, to save one transient
operating point per route. The transient operating point leaves the transmit
dividers in a state that each deck's own numerics set: on the short route at
tt ck250 first fell at 1.51 ns in the phase run, 2.51 ns in the lane deck and
2.02 ns in the edge deck, and ``.ic`` on the divider's latch nodes did not
change it. Each deck keeps its own probe, shortened to one word clock and one
UI past 2 ns, and the operating point runs over 30 ns instead of 100 ns,
which moved the phase figures by at most 0.4 ps at tt, ss and ff.

14 Logic closure, driver modes and handshake
============================================

Split tail slowed the start-up
------------------------------

With the tail split in two halves and a pass of 4 um, row bias_startup at tt
on the schematic rose from 6.35 to 10.66 ns. The bias block boosts the
select's pin only until ibias passes its threshold. tailb followed ibias
through the pass up to 69 mV behind, so once the boost let go the switched
half's gates were charged by the steady mirror current alone. The pass is now
32 um wide, which holds the lag to 10.5 mV and gives 6.12 ns (``signoff sim
signoff/lane.toml bias_startup --schematic --corner tt``). A 16 um pass gave
7.10 ns.

First drawing of the mode devices failed DRC
--------------------------------------------

The first drawing of the pass, the clamp and the inverter failed DRC on 10
rules. The met3 of the stack that takes ibias to the hold capacitor sat
0.31 um from the capacitor's bottom plate, where capm.2b_a needs 1.2 um and
capm.11 0.5 um. The inverter's gate contact lay nearer both diffusions than
licon.14 and licon.9 allow (0.19 um, and 0.235 um to the p diffusion with its
psdm). The li of a gate contact came 0.12 um diagonally from the strips' li
islands (li.3), and a via1 sat in a met1 strip 0.23 um wide (via.4a). The
stack now keeps 1.2 um clear of the plate, the inverter's gate contact is
given a 1.15 um gap, the gate bars run 0.25 um off the diffusion, and every
via1 lands on a met1 pad 0.26 um wide. LVS matched at
every step.

Wider pass crowded the capacitor
--------------------------------

Widening the pass from two fingers of 2 um to eight of 4 um, for the start-up
above, failed DRC again. The capacitor's spacing to other met3 (capm.11) broke
at 1.34 um, the clamp came within the nsdm spacing of the pass (0.38 um), and a
notch was left in met1 (met1.2). The stack is now placed from the capacitor's
edge, 1.35 um clear of it, and the clamp and the inverter are spaced from the
pass by the nsdm and n-well rules.

Runs without the project's ngspice settings
-------------------------------------------

ngspice run without the project's .spiceinit, which sets ngbehavior=hsa,
gives other figures. On the schematic at tt it gave 7.93 ns for bias_startup
against 6.35 ns, and a dip of 108.5 mV in bench tx_driver against 102.9 mV.
Only figures from ``signoff sim`` or tools/sim.py are compared.

Far reset taken for a mode change
---------------------------------

The far report and the far driver mode were first synchronised apart. A far
reset drops both lines at once, so the mode change could be accepted one clock
before the report read off, and training then aborted where it should have
restarted. The report and the mode are now accepted together as one 3-bit
code, and after reset the report is held at off until the mode's synchroniser
has filled. The pair bench's case sideband drops the two lines up to 3 ns
apart at 16 phases.

Word-delay choice in one chain
------------------------------

The first choice of the word delays took the largest of eight differences in
one chain of logic, and after placement it missed the 8 ns word clock by
8.5 ns in the stock flow. It now forms a thermometer OR across the wires and a
registered compare, and tries one target per word clock.

Checker counts behind their words
---------------------------------

Once the checker was pipelined, its counts lagged the words. A code would
have been judged on incomplete counts, and a checker left running would have
counted words after the dwell. Each wire now takes exactly the dwell's words
into registered counts, two flush clocks follow, and the figures are
registered before they are judged.

Decision paths after repair
---------------------------

Paths from the sequencer's phase through the take, the search select and the
limit compare still failed by up to 0.85 ns after placement and repair in
OpenROAD at the slow corner, ideal clocks.
Those signals and the handshake decisions are now registered.

Wait ended on the previous phase's match
----------------------------------------

With the report match registered, a wait could end on the match left from the
phase before. Every wait now ignores its first clock.

Far generators without a reset
------------------------------

In the logic bench's PHY model the far PRBS7 generators had no reset, so their
words stayed unknown and no checker locked. They now start from a reset.

Shifter select behind a mux
---------------------------

The marker search's 64-to-32 shifter took its select from a mux between the
scanned offset and the bit slip, fed by the sequencer, so the sequencer's
flop, the mux and five shifter levels shared one word clock. The shift code
is now a register loaded from the offset's next value, and a new bit slip
takes effect one word clock later.

Checker clear decoded from the phase
------------------------------------

The checker clear was decoded from the sequencer's phase and stage and
reached every checker flop in the same clock (-6.0 ns in an unplaced trial at
the slow corner). It is now a register that rises one clock into the settle
and drops on its last clock, because a clear on the first word taken would
drop that word.

Unbuffered timing trials
------------------------

Yosys and OpenSTA without buffering report flop-driven nets of high fanout 7
to 67 ns late at the slow corner (the top's reset synchroniser drives 3,381
loads). Logic depth is judged after a fanout repair (``repair_design`` with a
fanout limit of 16) or in the stock flow.

Half-cycle phase in the 250 MHz stages
--------------------------------------

The falling-edge phase flop of ser_32to16 and des_16to32 enabled 32 flops on
the next rising edge and missed by about 0.3 ns at the slow corner. A toggle
flop on the word clock is sampled by a rising-edge clk250 flop, and the XOR of
the two is the phase. The serialiser's halves were compared before and after
over 60 halves and were equal.

FIFO read cycle
---------------

The Gray-to-binary conversion and subtraction in rx_fifo's read cycle failed
by 1.97 ns at the slow corner after placement. Empty is now the equality of
the Gray pointers and the start test a bit mask on the synchronised write
pointer, with the same behaviour cycle for cycle.

Word-clock crossings in the flow top
------------------------------------

Words between the word clock and the 250 MHz stages had only 4 ns, because
the serialiser takes and the deserialiser changes its word at the clk250 edge
in the middle of the word period (-3.1 ns into the sequencer). rtl/foyer_top.sv
registers them on the word clock each way, one word clock of latency that the
sequencer's settle time covers.

Floorplan repair on the unbuffered netlist
------------------------------------------

The stock flow's floorplan repair ran on the unbuffered netlist, where the
reset nets failed by 149 ns, and did not finish. ``REMOVE_ABC_BUFFERS = 1``
in flow/config.mk skips it.

Removal check on the toggle flops
---------------------------------

The clk250 reset into the word-clock toggle flops failed removal by 0.17 ns at
the fast corner after global routing. The phase decode reads only the
toggle's changes, so either start is correct, and the check is cut in
flow/foyer_top.sdc.

Stock flow too long for CI
--------------------------

With word alignment and the handshake the flow top grew to about 34,000
cells, and one run of flow/flow.py took 125 minutes on three threads: 17
minutes of global routing with repair and about 95 of detailed routing with
three rounds of antenna repair. A trial at 30 % utilisation on four threads
spent 29 minutes before detailed routing. Bench ``flow`` therefore stays out
of the configuration, and ``make flow`` runs it.

Short route counted too few bits
--------------------------------

The first lane run across the mode change (tt, switch at 80 UI, 616 UI)
counted 224 bits against the 254 that row prbs_bits asks for. The pipelined
checker counts each word two word clocks after comparing it, and with the
FIFO's start the first count comes about 70 ns after the receive logic leaves
reset, while that run kept only 130 ns after reset. Every lane run now keeps
140 ns from the end of reset (584 UI, 632 UI with the switch), and the switch
moved to 56 UI.

Model width at 4 mA
-------------------

In the CI run on commit 2416898 the short route ran at 4 mA after a switch
from 8 mA inside its run, and at ss the model's eye width was 0.760 UI against
0.975 UI on the transistors, 22.1 % against the 20 % of row
model_width_agreement. The model takes the select's ripple at each clock
crossing as intersymbol interference, and that ripple weighs twice as much
against the 4 mA swing. The lane's short route runs at 8 mA again, with no
mode switch inside the run. The switch stays in the lane bench, whose tests
run it with the short route set to 4 mA, and the 4 mA evidence stands as not
met.

Start-up slowed by the switched tail half
-----------------------------------------

In the same CI run row bias_startup took 10.05 ns at ss against at most
10 ns. The time was set by the select tails, because the switched half of
each tail charges through the mode pass behind the pin. The start-up boosts of
the select's pins (XNneed7 and XNneed11 in spice/bias.spice) now compare with
36 uA in place of 34 uA, with w 8 um in place of 7.5 um at l 1 um. ``signoff
sim signoff/lane.toml bias_startup --corner C``, on the blocks' schematics with
the select's merged extraction, gave 6.10, 8.26 and 8.95 ns at tt, ss and ff,
where the CI run gave 7.75, 10.05 and 8.48 ns. With only the width edited in
those decks, 7.75 um gave 9.28 ns at ss, wider boosts slowed tt and ff, and
9 um gave 7.88, 8.65 and 9.55 ns.

15 Model ripple, tree bench start and flow in CI
================================================

Tree words on fixed times
-------------------------

In the CI run on commit 42de40e row tree_bits read 128 bits at tt. The bench
drove its words from sources on fixed times, and the dividers start in one of
eight phases that the bias block's start-up sets. After the select's start-up
boosts were widened, the first word change fell 106 ps before a first-level
capture at tt, under the bench's 300 ps bound, so the bench counted every bit
as wrong. A probe run that placed the words from the phase it found did not
help, because a second run after reset started the dividers in another phase.
Holding the forwarded clock until the bias settled moved the retimer figures
by up to 64 ps through the converters' coupling capacitors. The words now pass
through a master-slave sample and hold clocked by ck250 and a 600 ps line, so
each word launches 600 ps after a ck250 rise as the serialiser's flops would
(602 to 609 ps at tt, ss and ff), and the retimer figures are those of the
earlier runs within 0.4 ps.

Select ripple taken as interference
-----------------------------------

Every steady level at the sampler input dips at each clock crossing where the
select hands over between equal bits, by 85 to 250 mVpp in proportion to the
level. The edge records carried that dip, and their superposition added it as
interference that cancelled or doubled with the pattern and moved the model's
crossings, so every model width came out narrow, by 5.7 to 22.1 %. The model
now measures the ripple over one clock period from the records' settled
tails, takes it out of the records and adds it back only where a bit equals
the one before. On the kept waves of the CI run on commit 2416898 the width
errors fell to 0.1 to 1.9 % and the height errors to 0.2 to 2.7 %.

Ripple window at the dip's bottom
---------------------------------

The first rule for where a ripple window opens took the flattest point of the
profile. At ss on the short route the profile has no flat stretch before the
dip, so the flattest point was the dip's rounded bottom. The window now opens
at the knee between the preceding peak and the dip. The comparison figures did
not move, only the split between the interference and ripple lines of the
budget.

Sequencer written as one process
--------------------------------

The sequencer held about 1,100 flops in one process under a five-level chain
of phase changes, and synthesis gave a multiplexer per level for every
register assigned in it, 7,371 of train's 15,848 cells. Each condition is now
computed once, and each register group has a small block of its own, which
left 5,838 cells.

Word delay as a variable part-select
------------------------------------

The word delay took a variable part-select of the 224-bit history with an
integer index, which became a 480-multiplexer shifter per wire. The delay line
is now stages of 1, 2 and 4 words, with the same range of 0 to 7.

Run length from a popcount
--------------------------

The checker's run length took a popcount of a thermometer code, which became a
220-cell adder tree on the path from the aligned word to the run counter. The
thermometer is now decoded with masks.

Reset releases merged
---------------------

Yosys merges identical reset synchronisers, with the same clock and reset,
into one flop that carries every load. The synchroniser now carries a keep
attribute, and a test synthesises the logic and counts the releases.

Mode latch fanned out to every code set
---------------------------------------

The latched mode reached all 448 bits of the per-mode code sets and failed by
8.8 ns in a placed trial. The sequencer now registers a commit for each mode.

Checker slow in simulation
--------------------------

A loop inside a checker function called every word made the checker simulate
2.6 times slower in Icarus. Functions called every clock now use plain
arithmetic, and loops stay in rarely called ones or behind their enables.

Bit count wrong in simulation
-----------------------------

Icarus 13.0 gave wrong results for ``$countones`` of a 16-bit expression such
as ``$countones(w[31:16] & 16'h5555)``, 15 for a word of all ones, where Yosys
counted it right. The offset search then drove the trims to full scale, and
three logic bench cases failed. The count now takes the whole 32-bit word
under a 32-bit mask.

Registered start moved training
-------------------------------

With the register bus registered before its decode, the start of training
was registered too and began one word clock later against the PHY model,
which changed the deskew trace and the bit count of one case (9,376 in place
of 9,344). The start is decoded from the bus inputs as before, and only the
other writes and the reads are registered, so a read now returns two clocks
after its address.

Antenna repair after the route
------------------------------

The stock flow's antenna repair after detailed routing inserted 38 diodes and
routed the whole design again, twice, for about 50 of the flow's 125 minutes.
Antenna repair now runs after global routing with a 30 % margin, the repair
after detailed routing is skipped, and the flow prints the violations left as
figure antenna_violations.

One reset release for all wires
-------------------------------

Yosys merged the identical reset synchronisers of the eight wires into one
flop, whose clk250 release drove every wire's resets and failed recovery by
1.63 ns at slow. The synchroniser now carries a keep attribute.

Word stage held at the wrong edge
---------------------------------

The stage from the 250 MHz deserialiser into the word clock was checked for
hold at the shared edge, where the word never changes, and about 550 hold
buffers went in for it. The hold check now moves to the middle clk250 rise by
a multicycle in the flow's constraints.

FIFO full flag in a loop
------------------------

Registering the FIFO's full flag put the adder, the Gray code and the compare
into a loop from the flag to itself, which failed by 1.59 ns at slow. The next
Gray count and a one-hot write row are now kept in flops, and the read side's
empty and start tests are registered one cycle ahead in the same way.

One phase detector for 33 enables
---------------------------------

One XOR phase detector drove 33 enables across the crossing from the word
clock to clk250, with the word clock's registers 0.95 ns later than clk250's
at slow (1.55 ns short). The serialiser and deserialiser now hold eight kept
copies. A registered phase was tried and dropped, because it loses the first
word after reset.

Hold margin of 0.2 ns
---------------------

A hold margin of 0.2 ns added 2,000 to 2,600 buffers. The flow now repairs
hold with a 0.1 ns margin and 0.15 ns of hold uncertainty between the word
clock and clk250 only.

FIFO read enable through the start test
---------------------------------------

The FIFO's read enable ran from the started flag through an OR with the start
test and an AND with the empty compare to about 40 enables, 0.38 ns short at
slow. The tests are now registered one cycle ahead, and the enables come
straight from kept copies of one flop.

Delay cells as port buffers
---------------------------

The placer's automatic port buffer was the delay cell clkdlybuf4s15_1, which
cost 0.77 ns at slow on every input and output. The flow now names buf_4 for
the port buffers.

FIFO flags held at the shared edge
----------------------------------

The FIFO flags changed at the clk250 rise on which the word clock captures
them, so their hold check had only the skew between the two trees, 0.072 ns
short at fast. The flags are now staged at the middle clk250 rise, and the
hold check moves with a multicycle, as for the deserialiser's word.

Shared compare ahead of the full select
---------------------------------------

In the FIFO's full loop synthesis shared one compare behind a multiplexer,
which put the full flag's select ahead of the compare (0.14 ns short). The two
compares are now written as an AND-OR with the select last.

Lane checker never reset on the long route
------------------------------------------

The clean-clone CI run on commit a5ff822 failed bench lane at every corner.
The checker now takes reset on the clock edge, and the lane's receive logic
fed it the raw reset, which the long route releases at 8.0 ns, before the
first clk125 rise at 8.1 to 8.3 ns. No clock edge fell inside reset, so the
checker's counts stayed unknown, and the replay printed bits=x. The short
route, which releases reset after its mode change at about 21 ns, counted
288 bits with no error. The lane's receive logic now holds the checker's
reset through a synchroniser on clk125, as foyer_logic does, and the
replays of that run's kept events give 288 bits and no error on both routes
at tt, ss and ff. A replay test now starts the read clocks after reset. In the
clean-clone CI run on commit 16a889f both routes counted 288 bits with no
error at every corner.
