.. ---------------------------------------------------------------------------
.. txclk.rst    failures met on the transmit clock blocks
.. ---------------------------------------------------------------------------

Transmit clock path
===================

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
