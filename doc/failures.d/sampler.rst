.. ---------------------------------------------------------------------------
.. sampler.rst    failures met on the receive sampler
.. ---------------------------------------------------------------------------

Receive sampler
===============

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
