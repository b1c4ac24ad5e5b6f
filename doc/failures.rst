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
route's.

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

prbs7_check prints its counts from a final block. In batch mode ngspice quit
without removing the d_cosim instance, so Icarus never finished and the line
never appeared. The deck now ends its control block with ``remcirc``, which
ends the Icarus run and prints the line.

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
route with "timestep too small" when the steppings were skipped, and on the
short route in the logic mode. The supplies now ramp from zero in 1 ns and
the transient starts with ``uic``, so no operating point is solved. Bias and
the clock converters' AC coupling settle for 25 ns before reset ends.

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
at about 6 CPU seconds per UI against 2. The bridges' events break the time
step. No cure was found yet, so the lane's CPU time is well above the plan's
one second per bit, and CI runs longer than the 30 minutes it aims at.

Bias too slow to start from zero supplies
-----------------------------------------

The first whole run of the lane at every corner stopped in its deskew
measurement with no clock crossings. With the supplies ramped from zero, the
bias block's pmos mirror gates, about 2 pF, are charged by the 100 uA
reference alone and take over 20 ns to reach their level, so the clock buffer
had no tail current and neither the data pads nor the forwarded clock moved
within the 16 ns before the measurement window. The cause is the bench's start,
not the block's DC state, which the block bench shows settled. Initial
conditions on the bias block's own nodes alone did not start the lane: the
blocks' mirror gates and hold capacitors (1.8 pF at the select's tail, 1 pF at
each pre-driver) are charged by 100 uA too, and the pads still did not move by
25 ns. The lane needs its whole DC state, for example an operating point solved
with the bench clock held still and given back as initial conditions, or a
much longer start. It is not made yet, so the lane rows stand in the pending
list.

Pre-driver swing at the select's gates short at ff
--------------------------------------------------

The headroom bench gave 399.3 mV of gate swing at ff against the 400 mV that
the review's headroom case asks for, with 183 ohm pull-ups. The pull-ups are
now 195 ohm, which gives 423 mV at ff and 584 mV at ss. The data and clock
pairs keep 453 and 168 mV of headroom at ss, and the select's data margin at
its gates is 115 ps at ss and 169 ps at ff.
