.. ---------------------------------------------------------------------------
.. design_review.rst    findings against the plan and where each is covered
.. ---------------------------------------------------------------------------

=====================================
foyer-span design review findings
=====================================

1 Findings on the plan
======================

The plan was reviewed before any circuit existed. Each finding was worked as a
concrete failing case by reading and calculation. The table below gives the
case, its severity, the change made to the plan and the test or run that covers
it. A run that does not exist yet is marked pending, and its row stands in the
pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A track-and-latch decision is valid only while the sampler latches, and
       both first demux stages capture on the same edge, so the odd capture
       copies the even bit at tt.
     - serious
     - CML slave latch in every sampler, CMOS latch open on ck low on the even
       stream, so both streams change after the falling edge.
     - rx_sampler and rx_latch in the lane (``prbs_typical``). The receive-path
       timing bench at ss and ff over the deskew codes is pending.
   * - R2
     - A two-entry FIFO with synchronised pointers passes two words in five.
     - serious
     - Eight entries with Gray pointers, reading from four words, overflow and
       underflow flags.
     - RTL test of the FIFO with the write clock stepped through 1 ns, and the
       lane. The register block that reports the flags is pending.
   * - R3
     - The select clocked from the CML clock loses alignment with the data
       retimed by ck2g at ss, costing 0.2 to 0.6 UI.
     - serious
     - Select clock from ck2g through tx_clkrep and the clock pre-driver.
     - Transmit timing bench ``tx_timing`` at ss and ff (row of the project's
       own, met: 115 ps at ss, 169 ps at ff), and ``eye_width`` at ss, pending
       with the lane. The same bench shows the old data held only 4 ps at ss
       and 18 ps short at ff after the select lets go, which no row holds yet.
   * - R4
     - A 400 UI lane run compares fewer than 254 bits.
     - serious
     - Each route runs for its latency plus 254 bits plus one word.
     - ``prbs_bits`` at every corner.
   * - R5
     - A fixed 8-code floor in deskew training rejects an eye that meets the
       specification at ss.
     - serious
     - Minimum run held in a register, 4 codes by default.
     - Pending with the training logic.
   * - R6
     - Headroom was planned with a Vgs below threshold at ss, and without the
       poly resistor's temperature coefficient.
     - serious
     - Levels at 0.2 V overdrive with resistors at 1.24 x and 0.82 x, tail
       saturation at most 0.25 V, pre-driver sized for 400 mV at ff.
     - Headroom bench ``tx_headroom`` at ss and ff (rows of the project's own,
       met after the gate pull-ups were raised to 195 ohm: 423 mV of gate swing
       at ff).
   * - R7
     - Offset calibration in electrical idle trims out the transmit pair's
       mismatch and samples the clock's crosstalk at an untrained phase.
     - moderate
     - Second offset pass at the trained codes, transmit pair term in the
       voltage budget.
     - Pending with the model and the training logic.
   * - R8
     - The crosstalk line used the bit amplitude, not the pattern's
       fundamental.
     - moderate
     - 32 mVppd from worst-case superposition of the neighbours' edges.
     - Pending with the model. The long route's neighbours are driven in the
       lane.
   * - R9
     - The trim range was the specification's limit at tt, not a figure from
       the DAC, which falls as 1/gm at ff.
     - moderate
     - DAC full scale sized at ff, at least 50 mV there.
     - ``trim_range`` and ``offset_residual`` over the mismatch run, pending
       with the sampler bench.

2 Second set of cases
=====================

A second reading of the plan gave five more cases. None was simulated when it
was written. Each is listed with what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 45

   * - No.
     - Case
     - Severity
     - State
   * - C1
     - Each wire's receive dividers and FIFO start in an arbitrary phase, so
       the 32-bit words are rotated differently on each wire and nothing
       aligns them. The self-synchronising checker hides it.
     - serious
     - Open. A word-alignment step of the training logic, with a marker and a
       slip setting per wire, is needed and is pending with the logic.
   * - C2
     - Deskew trained at one temperature and supply drifts out of the eye at
       the other end of the range.
     - serious
     - Open. Drift tracking and a lane run trained at one extreme and run at
       the other are pending.
   * - C3
     - Offset calibration needs the far transmitters idle, and nothing
       coordinates two chiplets leaving reset at different times.
     - serious
     - Open. A handshake between the transmit state and the receive training
       is pending with the logic.
   * - C4
     - Trim found in idle includes the select pair's mismatch, which leaves
       when data runs, so the residual can reach 9 mV, and the sampler bench
       leaves this term out.
     - serious
     - Open. The sampler bench must search the trim from an idle tx_select
       with mismatch and both terminations. Pending with the sampler bench.
   * - C5
     - Shared clock circuits simulated with one wire's load see eight times
       that load in the slice.
     - serious
     - Still open. The shared clock drivers are sized for eight wires, and
       the lane loads ck2g, the divided transmit clocks and the receive clock
       with copies of the other seven wires' clock gates and 300 um of wiring,
       whose charge the clock path's energy includes. The lane has not yet run
       to the end, and the deskew bench with the same loads is not built.
