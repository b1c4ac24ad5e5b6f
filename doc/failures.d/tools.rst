.. ---------------------------------------------------------------------------
.. tools.rst    failures met while building the sizing tables
.. ---------------------------------------------------------------------------

Sizing tables
=============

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
