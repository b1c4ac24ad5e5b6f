.. ---------------------------------------------------------------------------
.. channel.rst    interposer route models for the benches
.. ---------------------------------------------------------------------------

Interposer routes
=================

1 Design
--------

The two interposer routes of the lane benches are bench parts, not IP. Each
line of a route is an RLGC ladder of equal sections. On the long route a
lossless transmission line follows the ladder. The ladder carries the loss and
the lossless line carries the part of the route's delay that the ladder does
not, so that the group delay at 2 GHz is 7 ps/mm. The short ladder carries its
whole delay (12.7 ps at 2 GHz against 10.5 ps for 7 ps/mm), because a lossless
line of a few ps held ngspice's time step near its delay in the lane. The two lines of a pair are not coupled to each
other, so the differential response equals the response of one 50 ohm line.

One section of a line holds a series resistor R0 for the DC resistance, two
parallel R-L pairs (R1 with L1, R2 with L2) whose resistance rises with
frequency as in skin effect, a series inductor L, a shunt capacitor C and a
dielectric branch of Rd in series with Cd across C. The lossless line is an
ngspice T element with z0 = 50 ohm and rel = 10, which keeps its breakpoints
sparse in a long transient.

The ladder is fitted to a target line of 50 ohm per line and 7 ps/mm. The
target's conductor resistance is R_dc sqrt(1 + f / 1.5 GHz) and its
dielectric has an effective loss tangent of 0.1 (oxide over the silicon
substrate). R_dc is set so that the target meets the route's loss at 2 GHz.
The fit matches the magnitude of SDD21 from 10 MHz to 8 GHz in 100 MHz steps,
with extra weight at 2 GHz, so the route's delay takes no part in it. The
ladder's own L and C are half of the target line's, and the lossless line is
then sized to bring the group delay at 2 GHz to the route's.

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
with b_p, by a capacitance and a mutual inductance (K = 0.1 on L) in every
section. Each coupling capacitance is taken from the line's capacitance to
ground, and the outer lines a_p and b_n carry the same capacitance to ground,
so every line has about the same impedance. The coupling capacitance was
fitted together with the ladder for -30 dB of far-end crosstalk at 2 GHz from
each neighbour pair to the pair between them, with 100 ohm differential
terminations.

3 Element values
----------------

The fitted values of one section, which are the same for every section and
every line of a route, are given in the following table.

=============================== ============== ==============
Element                         Short route    Long route
=============================== ============== ==============
Sections per line               2              4
R0                              3.778 ohm      5.6756 ohm
R1, L1                          0.72036 ohm,   0.95085 ohm,
                                318.6 pH       575.26 pH
R2, L2                          8.3729 ohm,    11.249 ohm,
                                145.99 pH      296.69 pH
L                               262.5 pH       350 pH
C (to ground and neighbours)    105 fF         140 fF
Rd, Cd                          1223.2 ohm,    1245.7 ohm,
                                64.477 fF      88.028 fF
Coupling capacitance            none           66.78 fF
Coupling K on L                 none           0.1
Lossless line delay             none           22.427 ps
Target R_dc per line            7.452 ohm      22.459 ohm
=============================== ============== ==============

channel/fit_ladder.py makes these values and writes both netlists. Its fit
stays within 0.007 dB of the target line on the short route and 0.015 dB on
the long route from 10 MHz to 8 GHz.

4 Frequency response
--------------------

The figures below are from ngspice AC runs of the netlists with 50 ohm per
side and no pads. They are model figures of the bench parts, not of a drawn
route.

========================================= ========= ========= ========= =========
Figure                                    50 MHz    2 GHz     4 GHz     8 GHz
========================================= ========= ========= ========= =========
Short route, differential loss (dB)       0.636     1.000     1.289     1.765
Long route, differential loss (dB)        1.788     3.000     4.098     6.027
Long route, far-end crosstalk, a (dB)     -61.0     -30.0     -24.5     -20.0
Long route, far-end crosstalk, b (dB)     -61.0     -30.0     -24.5     -20.0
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
Long        no    325.8     57.0      95.0      313.7     305.7     13.6      2.9
Long        yes   325.8     68.3      101.2     313.0     304.5     14.7      3.0
=========== ===== ========= ========= ========= ========= ========= ========= =========

The pre-cursor is below 0.1 mV on every route. The far-end crosstalk of one
neighbour's lone bit on the long route, from the inverse FFT of an AC run, reaches +27.7 mV and -27.8 mV without
pads and +23.4 mV and -23.6 mV with pads. It peaks at the neighbour's edges,
so at the main cursor of a victim bit sent in phase it is -0.4 mV without pads
and -0.8 mV with pads. Neighbours whose edges fall near the victim's sample
see the full peak. channel/responses.py prints these figures.

6 Simulation cost
-----------------

A 160 ns ngspice transient of the long route with pads, all three pairs sending
PRBS7 (seeds 1, 37 and 101) at 4 Gb/s with 30 ps edges, took 14.6 s of CPU time
(163,386 time points) with a 1 ps step ceiling and 3.1 s (35,388 time points)
with a 5 ps ceiling, on one thread. CPU time on this shared machine varied by
about 20% between repeated runs. Inside a lane run the long route adds 132
nodes to the circuit.

7 Verification
--------------

tests/test_channel.py runs ngspice and checks the loss at 2 GHz within 0.2 dB,
the crosstalk at 2 GHz from each neighbour within 1 dB, and the transient
response to a 250 ps bit against the inverse FFT of the route's own SDD21
within 2% of the peak. The inverse FFT uses the SDD21 of an AC run from 50 MHz
to 100 GHz in 50 MHz steps. The measurement code is checked on an RC low-pass
pair whose S21 and pulse response are known in closed form, on the pad
capacitance through a near-zero route, and on malformed and missing tables.
The routes are passive and have no corner dependence, so they were run at
one setting only.
