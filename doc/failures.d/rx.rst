.. ---------------------------------------------------------------------------
.. rx.rst    failures met on the receive clock blocks
.. ---------------------------------------------------------------------------

Receive clock path
==================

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
