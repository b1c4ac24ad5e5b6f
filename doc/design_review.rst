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
     - Rows ``receive_capture_margin`` and ``receive_hold_margin`` of bench
       ``rx_timing`` (at least 100 ps at ss and ff, deskew codes 0, 32 and
       63), and ``prbs_corners``.
   * - R2
     - A two-entry FIFO with synchronised pointers passes two words in five.
     - serious
     - Eight entries with Gray pointers, reading from four words, overflow and
       underflow flags.
     - RTL test of the FIFO with the write clock stepped through 1 ns, the
       logic bench's write-phase case (no lost word, no flag, flags in the
       register block), and the lane's FIFO flags.
   * - R3
     - The select clocked from the CML clock loses alignment with the data
       retimed by ck2g at ss, costing 0.2 to 0.6 UI.
     - serious
     - Select clock from ck2g through tx_clkrep and the clock pre-driver.
     - Transmit timing bench ``tx_timing`` at ss and ff (rows
       ``select_data_margin`` and ``select_data_hold`` of the project's own),
       and ``eye_width`` at ss in the lane.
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
     - Logic bench cases on a 0.5 UI eye at the ss step, a closed eye, and
       runs of exactly the minimum (``logic_failures``), and the logic fault
       that compares the run with ``>``.
   * - R6
     - Headroom was planned with a Vgs below threshold at ss, and without the
       poly resistor's temperature coefficient.
     - serious
     - Levels at 0.2 V overdrive with resistors at 1.24 x and 0.82 x, tail
       saturation at most 0.25 V, pre-driver sized for 400 mV at ff.
     - Headroom bench ``tx_headroom`` at ss and ff with 12 mismatch samples
       (rows of the project's own).
   * - R7
     - Offset calibration in electrical idle trims out the transmit pair's
       mismatch and samples the clock's crosstalk at an untrained phase.
     - moderate
     - Second offset pass at the trained codes, transmit pair term in the
       voltage budget.
     - The logic bench's second-pass case, and the model's voltage budget,
       which carries the 7 mV idle offset as a line.
   * - R8
     - The crosstalk line used the bit amplitude, not the pattern's
       fundamental.
     - moderate
     - 32 mVppd from worst-case superposition of the neighbours' edges.
     - The model bench's crosstalk line from worst-case superposition of both
       neighbours' measured edges (``crosstalk_mv``), and the lane's long route
       with the neighbours driven.
   * - R9
     - The trim range was the specification's limit at tt, not a figure from
       the DAC, which falls as 1/gm at ff.
     - moderate
     - DAC full scale sized at ff, at least 50 mV there.
     - ``trim_range`` and ``offset_residual`` over the 12-sample mismatch run
       at every corner (bench ``sampler``).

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
     - Closed. Word alignment follows the second offset pass. Each wire
       searches 32 offsets of a 64-bit window for the marker and sets a bit
       slip of 0 to 31 and a word delay of 0 to 7, chosen for the smallest
       spread across the wires, ahead of the checker. The logic bench cases
       align_late7, align_late06 and corrupt_marker cover it, and every
       training case compares the aligned words with the words sent.
   * - C2
     - Deskew trained at one temperature and supply drifts out of the eye at
       the other end of the range.
     - serious
     - Open, as V5.
   * - C3
     - Offset calibration needs the far transmitters idle, and nothing
       coordinates two chiplets leaving reset at different times.
     - serious
     - Closed. A sideband carries each side's request to the far
       transmitters and the report of its own transmit state
       (rtl/sideband.sv). The pair bench of two logic instances covers it with
       the cases together, apart, reset_in_deskew, reset_in_offset, late,
       no_clock, clock_stops, mode_in_deskew and mode_in_align. Its assertions
       fail the bench if a side counts an offset step while the far
       transmitters are not idle, or counts a deskew code within 16 clocks of
       a marker arriving.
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
     - Closed. The shared clock drivers are sized for eight wires, and the
       lane loads ck2g, the divided transmit clocks and the receive clock
       with copies of the other seven wires' clock gates and 300 um of wiring,
       whose charge the clock path's energy includes. The deskew bench
       carries the same loads on the clock receiver's outputs.

3 Findings on the first transistor lane
=======================================

The first transistor lane was reviewed by reading its netlists, benches and
design-failure notes, by short block runs at tt, ss and ff, and by one whole
run of the lane at tt from a transient operating point. The table below gives
each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The 100 uA reference alone charges the bias block's 3.3 pF of pfet
       mirror gates and every block's own mirror gate from a supply ramp, so
       the select's tail reached 8 mA only near 60 ns and the lane stopped at
       every corner.
     - serious
     - Every lane and model deck starts from ngspice's transient operating
       point (``optran``) with DC supplies, and falls back to a supply ramp
       with ``uic`` where that is not found. The bias block has a start-up
       path with no timer or stored state: mirrored shortfalls of sense
       devices pull the mirror lines and the select's pins and fade out as
       they arrive. The earlier path with RC timers stopped the long-route
       lane and was removed (design failures).
     - Row ``bias_startup`` at every corner, and the lane's settling from the
       clock path's supply current, which must end before the receive logic
       leaves reset (``settle_short_ns``, ``settle_long_ns``); both routes of
       the lane at every corner in the clean-clone run of CI.
   * - L2
     - With the logic in d_cosim the lane cost 4.7 to 8.7 CPU s per UI,
       because the bridges' events break the time step.
     - serious
     - The RTL runs in Icarus before and after the analog run. The
       serialiser's halves enter as PWL through the kit's buffers between the
       tree's first-level captures, and the received words are sampled at the
       receive word clock's simulated edges and replayed into the FIFO, the
       deserialiser and the checker. Setup and hold of the received words and
       the margin of each half to the tree's first capture are printed. The
       long route's model carries its whole delay in the ladder and its
       neighbours have raised-cosine edges.
     - The lane bench prints the CPU seconds of each route
       (``cpu_seconds_short``, ``cpu_seconds_long``) and of the model's block
       runs; the README records them from the clean-clone run of CI. On
       the schematic (commit 6b03c5b) the routes took 1047 to 1324 CPU s, at
       most 2.59 CPU s per UI. With the select drawn and simulated as its
       extraction with one device per finger (commit 423f72b) they took 1694
       to 2201 CPU s, over the budget. With the fingers merged (finding V1,
       commit a464675) they took 1134 to 1459 CPU s, at most 2.85 CPU s per
       UI, within the budget of 3 CPU s per UI and 30 CPU minutes.
   * - L3
     - One 1 um2 reference sets the 79:1 select tail and the 26:1 pre-driver
       tail, so the gate swing spreads below 400 mV with mismatch at ff.
     - serious
     - The references are 8/0.5 um (4 um2) at the same ratios, and the gate
       pull-ups are 6 um wide, re-centred to 205 ohm at tt. The tail current
       sigma over 12 samples is 1.5 % at ss and 2.1 % at ff in the select.
     - The headroom and gate-swing rows of bench ``tx_headroom`` with
       ``samples = 12`` at ss and ff (``signoff sim signoff/lane.toml
       tx_headroom --samples 12``): worst gate swing 611 mV at ss and 416 mV
       at ff.
   * - L4
     - The old data leaves the select's gates before the select lets go of
       it at ff (18 ps short), about 0.07 UI of data-dependent jitter.
     - moderate
     - Two inverters delay each retimer output, spending setup margin on
       hold.
     - Row ``select_data_hold`` of bench ``tx_timing``, at least 15 ps at ss
       and ff: 65 ps and 24 ps, with setup 64 ps and 139 ps.
   * - L5
     - The long route's neighbour sources do not follow the corner and switch
       on the ideal bit grid rather than at the victim's launch.
     - moderate
     - The lane solves a small deck of the bias, pre-drivers, select and long
       route at the corner for the tail current and both resistances, matches
       the neighbours' edge to the victim's own pad edge in the phase run, and
       starts them at the victim's launch time.
     - The lane prints the neighbours' drive and ``neighbour_phase_long_ps``
       (1.1 ps at tt on the long route); ``eye_height`` at ss.
   * - L6
     - The eye measurement folded from a fixed start and let the opening wrap
       around the window's end, so the long route read 0.164 UI.
     - serious
     - The fold is centred half a UI from the circular mean of the data
       crossings, and taken again on the middle of the opening.
     - tests/test_measure.py, the known-offset and known-ISI eyes with the
       crossing 0.2 UI and 0.8 UI into the window (same height and width
       within 0.002 UI), and ``eye_width`` at every corner of the clean-clone
       run of CI.

4 Findings on the lane at every corner, the model, the logic and the drawn select
==================================================================================

The landed design was reviewed by reading its netlists, benches, model, logic,
layout script and documents, by a clean-clone run of CI and by short runs of
single blocks. The table below gives each finding with its fix and the run
that covers it. Findings V4, V5, V7, V10 and V13 are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Magic's extraction carries one device per finger, 392 MOSFETs per
       select, which put every lane route over the CPU budget of L2.
     - serious
     - ``make layout`` extracts the select through ``signoff extract`` and
       tools/merge_fingers.py merges each group of parallel fingers with the
       same nets, model, w and l into one instance with ``m=N`` and
       ``mult=N``, carrying the mean junction areas and every capacitor.
       Both configurations simulate that netlist through the cell's
       ``extracted`` key.
     - tests/test_merge_fingers.py, bench select at tt on Magic's netlist and
       on the merged one: worst edge equal within 0.1 ps (45.99 against
       45.99 ps on the first drawing) and swing within 0.1 mV. The lane's
       route CPU in the clean-clone run of CI (README, section 2.1).
   * - V2
     - The capacitance-only extraction left out the termination's heads
       (41.1 ohm at tt), the schematic had 50.4 ohm, and the drawing with its
       heads and landing was about 56 ohm.
     - serious
     - Each head has three rows of 35 licons, the body is 10.25 um long, and
       the extraction with resistance gives 50.25 and 50.43 ohm at tt.
       ``make select-rc`` writes each head's resistance into
       layout/tx_select_heads.txt, which the merge puts into the resistor's
       ``r``. The schematic carries the same split (l = 10.25 um, r = 9.0
       ohm).
     - tests/test_merge_fingers.py holds the simulated termination within
       2 % of the extraction with resistance at tt, ss and ff (largest
       difference 1.2 % at ff) and fails when the drawn body differs from the
       one the heads file records.
   * - V3
     - Each pad head reached its pad through 4 via2 and 1 via4, 4 to 8 times
       the current per cut that the wires were sized for.
     - serious
     - A full met3 and met4 plate over each pad head, 10 via4 into the padp
       strap and 6 into the padn block, and two via4 at every band landing
       and column jog.
     - The cut table in Drawn output select, section 2, counted from the GDS by
       ``python3 tools/select_rc.py --cuts``, against the kit's published DC
       current per cut: every cut within its limit at 8 mA, the closest at
       69 %.
   * - V4
     - The bias block serves one wire of eight.
     - serious
     - Open. A bias cell per wire, fed with currents from a master
       reference, is not built.
     - Pending (finding-bias-per-wire).
   * - V5
     - The sampling clock moves about 2 ps/mV with the supply, which no run
       or budget carries.
     - serious
     - Open. Nothing tracks the drift after training, so a wire trained at
       one end of the supply or temperature range loses its eye at the other.
     - Fails, pending (case-deskew-drift).
   * - V6
     - The model takes the select's ripple at each clock crossing for
       intersymbol interference, so its eye width errs with one sign, by 6 to
       15 % at 8 mA in the CI run on commit a464675. The 4 mA short route
       reached 22.1 % at ss in the CI run on commit 2416898, which moved the
       short route to 8 mA on commit 42de40e.
     - serious
     - The model measures the ripple over one clock period, two UI with one
       profile for each half, from the last two clock periods of the victim's
       edge records. It takes the ripple out of the records and adds it back
       bit by bit in the waveform where a bit equals the one before, and in
       the worst case as a two-bit term. The voltage budget carries it as a
       line. The short route runs at 4 mA again, after a change from 8 mA
       inside its run (design failures, section 15).
     - tests/test_model.py, section "Select ripple at the clock crossings":
       a synthetic record with a two-half ripple and first-order intersymbol
       interference gives its closed-form eye (338.0 mV, 0.983 UI) within
       0.1 mV and 0.001 UI, and a ripple of the wrong sign or phase, or none,
       misses it by 16 to 22 mV. On the kept waves of the CI run on commit
       2416898 the width errors fell from 5.7 to 22.1 % to 0.1 to 1.9 %, with
       height errors of 0.2 to 2.7 %. ``python3 bench/lane.py --route short``
       at tt and ss on this revision: width errors 0.3 and 0.5 %, height
       errors 0.4 and 1.0 %. Rows ``model_width_agreement``,
       ``model_height_agreement`` and the mode-change rows, met at every
       corner in the clean-clone run of CI on commit 16a889f, with model
       errors of at most 1.9 % in height and 1.8 % in width.
   * - V7
     - The logic does not close 125 MHz at the slow corner.
     - serious
     - The checker registers its error mask, counts its ones a clock later and
       adds them the clock after, so its counters trail the words by two word
       clocks. The sequencer registers the ones count, the checker's figures
       and the phase-limit compare before it decides. The aligned word, the
       shifter's offset code and the checker clear are registers. The register
       bus is registered before its decode, so a read returns its word two
       word clocks after the address, and the popcounts into the checker's
       flipped counts and the sequencer's sample counts are split over two
       clocks with the same latency and counts. foyer_logic is cut from 40,022
       to 21,884 generic cells: the sequencer computes each condition once,
       with one block for each group of registers, the word delay line is
       built from stages of one, two and four words, the commit into each
       mode's set is registered, so the latched mode no longer reaches the 448
       code-set bits, and the register block, the sequencer and each wire have
       their own reset synchroniser.
     - Open. Bench ``flow`` in the clean-clone runs of CI on commits a5ff822
       and 16a889f (stock flow, routed layout, 5 % derate), as in the last run of
       ``python3 flow/flow.py`` alone on the same RTL: 0 route violations,
       setup slack -0.281 ns and hold slack +0.222 ns at the slow corner,
       +1.085 ns and +0.083 ns at the fast corner. The worst setup path runs
       from align_wire's bit-slip select through the funnel shifter and the
       32-bit marker compare into align.marked, and the path from the
       sequencer's phase into the enables of its working trims follows at
       -0.264 ns. Both need one more pipeline stage, which moves the timing of
       the marker search and of the offset search and has not been run, so row
       ``setup_slack_slow`` is pending. Earlier routed runs gave -8.66 ns, on
       the logic before the cut, and -0.517 ns, on its first cut. The logic
       bench (``python3 bench/logic.py`` on this revision, RTL in Icarus): 32
       cases, no failure, 3479 word clocks of training, as bench ``logic``
       gave in the clean-clone run of CI on commit 16a889f (rows
       ``logic_failures`` and ``logic_cases``). The two-clock read moved the worst trim residual of case
       min_run from 1.42 to 1.10 LSB, case dead_receiver from 4,076 to 4,079
       word clocks and case far_restart from 9,378 to 9,379 word clocks.
   * - V8
     - The 250 MHz stages hold a half-cycle path and lie outside the logic's
       top.
     - moderate
     - A full-cycle phase signal in ser_32to16 and des_16to32.
       rtl/foyer_top.sv holds foyer_logic with the eight wires' serialisers,
       deserialisers and FIFOs, and flow/flow.py times that top with the
       write clocks and the Gray-pointer crossings constrained. foyer_top
       registers each received half on its write clock before the FIFO and
       stages the FIFO flags at the middle clk250 rise, and the deserialiser's
       word and the FIFO flags hold a multicycle to that rise. The FIFO tests
       reading, empty and advance one cycle ahead in flops, and its full flag
       comes from two parallel compares. The serialiser and the deserialiser
       keep eight copies of their phase detector.
     - Closed. In the last run of ``python3 flow/flow.py`` alone on this
       revision's RTL (V7) the worst path of the 250 MHz stages and FIFOs,
       from the deserialiser's word toggle into its word, has +0.053 ns of
       setup slack at the slow corner. Hold is met at both corners in that run
       and in bench ``flow`` of the clean-clone run of CI on commit a5ff822
       (rows ``hold_slack_slow`` and ``hold_slack_fast``). The FIFO before and
       after its change gave the same reads, with no mismatch over 5 seeds of
       800 resets with about 97,000 reads each at four mixes of clock rates.
   * - V9
     - A mode change during training corrupts the other mode's codes.
     - moderate
     - Both modes are latched when training starts, and the results are
       written into the latched mode's set only at a successful end, through
       a commit registered for each mode. Training aborts with status bit 6
       when the local mode pin or the far driver mode moves.
     - Logic bench cases abort_local (local pin moved at deskew code 30),
       abort_far (far mode moved at deskew code 30), abort_far_align (far
       mode moved during alignment) and mode_change (both modes trained, then
       switched, with each mode's codes, slips and delays kept), and the pair
       bench cases mode_in_deskew and mode_in_align. On the reduced logic
       every one of these cases passes in ``python3 bench/logic.py`` with logs
       identical to those of the logic before the cut. In the clean-clone run
       of CI on commit 16a889f bench ``logic`` passed every case of the single
       instance and the pair (V7).
   * - V10
     - The model's offset, aperture and jitter are stated, and its error
       maps assume an ideal trim.
     - moderate
     - Open.
     - Pending (case-idle-offset).
   * - V11
     - The only layout fault stopped at LVS, so nothing showed a slip that
       passes DRC and LVS being caught.
     - moderate
     - tests/faults/select_head_one_row.patch keeps each head's licons in
       one row. It passes DRC, LVS and the capacitance-only extraction, and
       the extraction with resistance reads about 72 ohm at tt against the
       heads file's 50. A half-width body, the first choice, fails LVS, and
       the select's edge moves only 1.5 ps at ss with the termination
       doubled (design failures, section 12).
     - The second [[fault]] of signoff/select.toml, caught by ``python3
       tools/select_rc.py --check``.
   * - V12
     - The clean-clone run held about 20 ngspice processes and 20.4 GB of
       memory, and took 92 minutes.
     - moderate
     - Every deck saves only the vectors that its bench reads, the deskew
       line's delay run is split into three decks of three lines that stop
       once every line has switched, and the lane and model decks start from
       a 30 ns transient operating point. CI starts the lane's configuration
       first, with the tests and the select's configuration beside it, and
       gives signoff nine cores so that each of the three faults reruns its
       three corners at once.
     - tests/test_saves.py for the block decks and tests/test_lane_decks.py
       for the lane and model decks. The clean-clone run of CI on commit
       a6d90b8 took 57.4 minutes with at most 18.2 GB in use (README,
       section 2.1).
   * - V13
     - Multiplied devices written with ``m`` alone draw the mismatch of one
       finger.
     - moderate
     - Open for the schematics. The merged select carries ``mult`` equal to
       ``m``.
     - Pending (finding-mult-mismatch).

5 Findings on the training additions
====================================

The plan's training logic then gained word alignment, a sideband between the
chiplets, a latched driver mode and pipelining for timing closure. These
additions were worked through as cases by hand and with short cycle models of
the two chiplets' timelines, with a sideband crossing of 3 clocks and a data
path of 6 clocks. Nothing was simulated then. The table below gives each
finding with its fix and the cases that now cover it. All five are closed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Markers sent for a fixed count on the sender's own schedule miss the
       far side's search. With the resets 1,000 word clocks apart and 64
       marker cycles, side A's markers at word clocks 3,815 to 3,879 were cut
       off by side B's request for idle, held until 4,009. B searched from
       4,012, found only PRBS7 and flagged all eight wires. After a far reset at
       deskew code 30 the two sides ran 1,446 word clocks apart, and no fixed
       count both reached the far search and kept markers out of the far
       deskew sweep.
     - serious
     - The request takes three values (idle, PRBS7, marker) and the report
       four (off, idle, PRBS7, marker), each a two-bit Gray code read through
       two-flop synchronisers. Markers are sent for as long as they are
       requested.
     - Pair bench cases together, apart (resets 1,000 word clocks apart) and
       reset_in_deskew.
   * - P2
     - With a cycle of four marker words, wire 7 two words behind wires 0 to 6
       reads the same word numbers as wires 0 to 6 two words behind wire 7,
       because a delay of 2 and one of -2 are equal modulo 4. One of the two
       ends 128 bits out of step while every wire shows the same word number.
       A search over all arrangements found 4 ambiguous classes for four
       words with a spread of two words, and none for eight words with a
       spread of three.
     - serious
     - Eight marker words, each with a three-bit number (rtl/marker_word.sv),
       word delays of 0 to 7 chosen for the smallest spread, and the aligned
       words compared with the words sent. An exhaustive check found that a
       wrong bit offset never matches a marker, because every wrong window
       differs from it in at least 4 bits, and that no PRBS7 window matches
       one.
     - Logic bench cases align_late7 and align_late06 (wire 7, or wires 0 to
       6, two words late at rotations 0, 1, 16 and 31) and corrupt_marker.
   * - P3
     - A far reset inside a phase goes unseen. On an ss eye without errors
       from code 26 to 35, training undisturbed ends at code 30. A far reset
       of 16 clocks during code 30 moved the result to 33, 48 ps or 0.19 UI
       off the centre, with no flag, and an outage over codes 30 and 31 moved
       it to 27. A transmitter leaving reset sent 2 to 3 words of PRBS7 into
       an offset step under way.
     - serious
     - A phase restarts when the far report leaves its request, training
       restarts from the beginning when the report reads off, and a
       transmitter leaves reset idle.
     - Pair bench cases reset_in_deskew (far reset at deskew code 30) and
       reset_in_offset, each ending with exactly the codes of an undisturbed
       run, and the logic bench case far_restart.
   * - P4
     - A far side released 125,000 word clocks late outlasts the 16-bit
       time-outs, which reach 65,535 at most, and its direction is never
       trained. A far side without a clock presents its reset level, which
       read as idle, and the limit of 400 clocks then flags all 16 samplers.
     - moderate
     - A time-out sets a wait flag while the request is held and the wait
       goes on. Off is the code of reset and of a side without power, and a
       missing forwarded clock is flagged as such.
     - Pair bench cases late (far side released 70,000 word clocks late, the
       wait flag set and both directions trained), no_clock (far clock never
       started, the clock and wait flags set and no sampler flagged) and
       clock_stops. The logic bench case dead_receiver expects the clock flag.
   * - P5
     - The mode latch watched only the local pin, while the eye comes from the
       far driver. With the two mode pins on separate nets, a far change from
       8 to 4 mA at the near side's deskew code 29 aborts only the far side.
       The near side writes codes found on the 4 mA eye into its 8 mA set and
       reports success.
     - moderate
     - The report carries the far driver's mode, and a change of either mode
       aborts training.
     - Logic bench cases abort_far and abort_far_align, and pair bench cases
       mode_in_deskew and mode_in_align.

6 Repeated code and a dead output in the training additions
===========================================================

``duplicates --change --base 39966ac`` on commit 42de40e listed the places
where the training additions repeat code, and those places were read, with
rtl/sideband.sv in full. The table below gives the items that are mended,
with the row of that listing where there is one. The logic bench, the pair bench
and the reset bench cover them, with 32 cases and no failure in
``python3 bench/logic.py``, logs identical to those before the change, 0
unknown outputs of 471 after reset, and 145 tests passed in
tests/test_rtl.py, tests/test_pair.py and tests/test_logic.py. In the
clean-clone run of CI on commit 16a889f bench reset found 0 unknown outputs of
471, all 861 tests passed and bench logic passed its 32 cases (section 4, V7).

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Item
     - Case
     - State
   * - D1
     - bench/rtl/pair_bench.sv repeated its disturb-and-finish body in each of
       its reset cases.
     - Mended. The reset cases share one task and differ only in its
       arguments.
   * - D3
     - bench/rtl/pair_bench.sv carried a copy of the register tasks of
       bench/rtl/logic_bench.sv.
     - Mended. Both benches include bench/rtl/register_tasks.svh.
   * - D6
     - rtl/train.sv cleared its working codes and flags in its reset branch
       and again at a start.
     - Mended. Reset and a start clear each group of them in one place.
   * - far_mode_changed
     - rtl/sideband.sv computed a far_mode_changed output that foyer_logic
       left unconnected, because the sequencer latches the far mode and
       compares it itself.
     - Mended. The output and its flip-flop are removed.
