.. ---------------------------------------------------------------------------
.. txdrv.rst    failures met on the pre-drivers, gate terminations and select
.. ---------------------------------------------------------------------------

Output driver
=============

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
