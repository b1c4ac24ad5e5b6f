.. ---------------------------------------------------------------------------
.. channel.rst    failures met while fitting the interposer routes
.. ---------------------------------------------------------------------------

Interposer routes
=================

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
