.. ---------------------------------------------------------------------------
.. channel.rst    interposer route models for the benches
.. ---------------------------------------------------------------------------

Interposer routes
=================

1 Design
--------

The two interposer routes of the lane benches are bench parts, not IP. Each
line of a route is an RLGC ladder, and the ladder carries both the loss and
the delay of the route. The two lines of a pair are not coupled to each other,
so the differential response equals the response of one 50 ohm line.

One series group of a line holds a series resistor R0 for the DC resistance,
two parallel R-L pairs (R1 with L1, R2 with L2) whose resistance rises with
frequency as in skin effect, and a series inductor L. Each shunt node carries
a capacitor C and a dielectric branch of Rd in series with Cd. On the short
route every series group is followed by a shunt node, so its far-end port is a
shunt node. On the long route the first and last series groups are halves
(every R and L halved), so both ports see series elements and every shunt node
lies inside the line.

The ladder is fitted to a target line of 50 ohm per line and 7 ps/mm. The
target's conductor resistance is R_dc sqrt(1 + f / 1.5 GHz) and its
dielectric has an effective loss tangent of 0.1 (oxide over the silicon
substrate). R_dc is set so that the target meets the route's loss at 2 GHz.
The fit matches the magnitude of SDD21 from 10 MHz to 8 GHz in 100 MHz steps,
with extra weight at 2 GHz. The short ladder's L and C are the whole target
line's, which gives 12.7 ps of group delay at 2 GHz against 10.5 ps for
7 ps/mm. The long ladder's L and C are a fraction of the target line's, and
that fraction is refitted until the group delay at 2 GHz is 56 ps.

Neither route uses a lossless transmission line. ngspice's transient
operating point, which starts the lane, never advances the history of a T
element, so a lossless line behind the ladder passed no DC, and every line
started the lane's transient far from its operating point.

The parts and their ports are listed in the following table.

============ ================================================= ==================
Part         Ports                                             File
============ ================================================= ==================
chan_short   inp inn outp outn                                 channel/short.spice
chan_long    inp inn outp outn a_inp a_inn a_outp a_outn       channel/long.spice
             b_inp b_inn b_outp b_outn
pad_cap      p n                                               channel/pads.spice
============ ================================================= ==================

Every part is referred to ground node 0. pad_cap places 200 fF from each pad
of a pair to ground, and the decks place one at each end of every route.

2 Coupling of the long route
----------------------------

The long route carries its own pair between neighbour pair a and neighbour
pair b, and the neighbours are routes of the same kind. The lines lie in the
order a_p, a_n, p, n, b_p, b_n. Only next lines are coupled: a_n with p and n
with b_p, by a capacitance at every shunt node and a mutual inductance
(K = 0.1) between the series inductors L of every series group. Each coupling
capacitance is taken from the line's capacitance to ground, and the outer
lines a_p and b_n carry the same capacitance to ground, so every line has
about the same impedance. The coupling capacitance was fitted together with
the ladder for -30 dB of far-end crosstalk at 2 GHz from each neighbour pair
to the pair between them, with 100 ohm differential terminations.

No coupling capacitor sits on a port. With coupling capacitors on the far-end
port nodes, where the lane's receiver and the neighbours' far-end pads
connect, the lane's transient operating point under KLU took 16,714 Newton
iterations over its first 2 ns, against 791 without them.

3 Element values
----------------

The fitted values of one section are given in the following table. They are
the same for every section and every line of a route, and the halved end
groups of the long route carry half of each series value.

=============================== ============== ==============
Element                         Short route    Long route
=============================== ============== ==============
Shunt nodes per line            2              4
Series groups per line          2              5 (2 halved)
R0                              3.778 ohm      5.6741 ohm
R1, L1                          0.72036 ohm,   0.93931 ohm,
                                318.6 pH       579.41 pH
R2, L2                          8.3729 ohm,    11.949 ohm,
                                145.99 pH      306.36 pH
L                               262.5 pH       620.66 pH
C (to ground and neighbours)    105 fF         248.26 fF
Rd, Cd                          1223.2 ohm,    1249.4 ohm,
                                64.477 fF      88.176 fF
Coupling capacitance            none           73.865 fF
Coupling K on L                 none           0.1
Share of the target L and C     1              0.8867
Target R_dc per line            7.452 ohm      22.459 ohm
=============================== ============== ==============

channel/fit_ladder.py makes these values and writes both netlists. Its fit
stays within 0.007 dB of the target line on the short route and 0.014 dB on
the long route from 10 MHz to 8 GHz.

4 Frequency response
--------------------

The figures below are from ngspice AC runs of the netlists with 50 ohm per
side and no pads. They are model figures of the bench parts, not of a drawn
route.

========================================= ========= ========= ========= =========
Figure                                    50 MHz    2 GHz     4 GHz     8 GHz
========================================= ========= ========= ========= =========
Short route, differential loss (dB)       0.635     1.000     1.289     1.766
Long route, differential loss (dB)        1.788     3.000     4.099     6.037
Long route, far-end crosstalk, a (dB)     -61.0     -30.0     -24.6     -21.0
Long route, far-end crosstalk, b (dB)     -61.0     -30.0     -24.6     -21.0
========================================= ========= ========= ========= =========

.. figure:: channel_loss.png
   :width: 600px

   Figure 1. Differential insertion loss of both routes (solid) with their
   target lines (dotted), and the far-end crosstalk of the long route from
   each neighbour. Made by channel/plot_loss.py from ngspice-45 AC runs of
   channel/short.spice and channel/long.spice, 50 MHz steps, 50 ohm per side,
   no pads (model figures).

5 Time-domain response
----------------------

The pulse and step responses below come from ngspice transients of each route with 50 ohm
source and load per side, a launch of 400 mVppd differential into matched
ports and 30 ps linear edges. The neighbours of the long route are quiet and
terminated. The step delay is taken between the 50% points of source and far
end. The main cursor is read at the centre of the bit plus the step delay,
and the other cursors at whole bits from it. A lone 1 after a long run of 0s
moves the far end by the pulse figures.

=========== ===== ========= ========= ========= ========= ========= ========= =========
Route       Pads  Step, mV  Delay, ps 10-90, ps Peak, mV  Main, mV  Post 1,   Post 2,
                                                                    mV        mV
=========== ===== ========= ========= ========= ========= ========= ========= =========
Short       no    371.9     12.9      30.3      367.9     364.7     4.9       1.1
Short       yes   371.9     23.2      39.5      367.6     364.3     5.3       1.1
Long        no    325.8     58.3      96.1      313.1     306.1     13.2      2.9
Long        yes   325.8     69.2      99.1      312.3     305.0     14.2      3.0
=========== ===== ========= ========= ========= ========= ========= ========= =========

The pre-cursor is below 0.1 mV on every route. The far-end crosstalk of one
neighbour's lone bit on the long route, from the inverse FFT of an AC run,
reaches +24.9 mV and -25.1 mV without pads and +19.9 mV and -20.2 mV with pads.
It peaks at the neighbour's edges, so at the main cursor of a victim bit sent
in phase it is -0.2 mV without pads and -0.9 mV with pads. Neighbours whose
edges fall near the victim's sample see the full peak. channel/responses.py
prints these figures.

6 Simulation cost
-----------------

The lane bench drives the long route's neighbour pairs with their own PRBS7
from B-source expressions, with the select's swing, source and termination
resistances and pad edge at the corner (lane bench, neighbour drive). Each
edge is a raised cosine. When the table below was measured the source edge
was a fixed 40 ps (20-80 %), which gave 47 ps at the neighbour's pad against
45 ps for the select's own pad edges at tt. The cosine is taken of a ramp read
from a pwl() table, which sets no breakpoints. A PWL voltage source sets a
breakpoint at every corner, and ngspice cuts the step after each one to a
tenth of the step before it.

The whole transistor lane on the long route was run at tt in its phase mode,
with the neighbours driven, from the transient operating point for 8 ns with
a 10 ps step ceiling under KLU, on one thread. The following table gives the
transient after the operating point. The machine was shared, and two runs of
the split ladder with raised-cosine edges took 2.44 and 2.58 CPU s per UI with
the same time points.

=========================================== ========== ========== =========
Route model and neighbour edges             CPU s/UI   Accepted   Rejected
=========================================== ========== ========== =========
Lossless lines, linear 40 ps PWL            5.56       2225       711
Lossless lines, raised cosine               4.35       1989       631
Split ladder, linear 40 ps PWL              3.16       1432       450
Split ladder, raised cosine in a PWL source 3.15       1505       335
Split ladder, raised cosine                 2.44       1132       293
Lossless lines, neighbours idle             4.21       1547       358
Split ladder, neighbours idle               2.17       1010       124
=========================================== ========== ========== =========

With lossless lines the first nanosecond alone took 650 to 730 accepted time
points, while every line settled from its empty start. The split ladder takes
130 to 150 there. After the first nanosecond the lane with idle neighbours
needs about 32 accepted time points per UI with either model. Driven by
linear PWL edges, the neighbours raised that to 53 per UI on the lossless-line
model, and the raised-cosine edges raise it to 35 per UI on the split ladder.
The PWL source of the fourth row follows the same raised cosine in four
segments per edge.

A 160 ns ngspice transient of the long route alone with pads, all three pairs
sending PRBS7 (seeds 1, 37 and 101) at 4 Gb/s with the same raised-cosine
edges, took 15.3 s of CPU time (160,008 time points) with a 1 ps step ceiling
and 3.5 s (32,010 time points) with a 5 ps ceiling, on one thread. Each
instance of the long route holds 138 internal nodes and 90 inductors.

7 Verification
--------------

tests/test_channel.py runs ngspice and checks the loss at 2 GHz within 0.2 dB,
the crosstalk at 2 GHz from each neighbour within 1 dB, the long route's
group delay at 2 GHz within 1 ps of 56 ps, and the transient response to a
250 ps bit against the inverse FFT of the route's own SDD21 within 2% of the
peak. The inverse FFT uses the SDD21 of an AC run from 50 MHz to 100 GHz in
50 MHz steps. It also checks that neither netlist holds a T element and that
no coupling capacitor of the long route touches a port. The measurement code
is checked on an RC low-pass pair whose S21 and pulse response are known in
closed form, on the pad capacitance through a near-zero route, and on
malformed and missing tables. The neighbour drivers of the lane bench and the
raised-cosine source of the route bench are run in ngspice and checked for
their levels, the 20-80 % time of every edge and the time of every crossing.
The routes are passive and have no corner dependence, so they were run at one
setting only.
