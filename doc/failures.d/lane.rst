.. ---------------------------------------------------------------------------
.. lane.rst    failures met while closing the lane bench
.. ---------------------------------------------------------------------------

Lane bench
==========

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
