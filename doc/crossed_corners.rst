.. Written by tools/crossed.py (make crossed) from its own run; edit the generator, not this file.

Crossed corners
===============

The locked corners pair slow transistors with a hot die and resistors and capacitors high,
and fast transistors with a cold die and resistors and capacitors low. The specification's
range of 1.8 V +-5 % and -40 to 105 C also allows the crossings below, and each block's
shortest bench was run once at each of them, outside CI, on the schematic.

1 Corners
---------

The four crossed corners are listed below.

==========  =======  =======  ===============  ========================  ===============================================
Corner      Process  VDD (V)  Temperature (C)  Resistors and capacitors  Crossing
==========  =======  =======  ===============  ========================  ===============================================
ss_cold     ss       1.71     -40              high                      slow transistors, low supply, cold
ff_hot      ff       1.71     105              low                       fast transistors, low supply, hot
ss_rc_low   ss       1.71     105              low                       slow transistors, resistors and capacitors low
ff_rc_high  ff       1.89     -40              high                      fast transistors, resistors and capacitors high
==========  =======  =======  ===============  ========================  ===============================================

2 Benches
---------

Each block was run in the shortest bench that holds it, listed below.

============  ==================================  ==============================================================
Bench         Deck                                Blocks
============  ==================================  ==============================================================
tx_mux2       bench/blocks/tx_mux2.sp             tx_mux2
tx_retimer    bench/blocks/tx_retimer.sp          tx_retimer, tx_clkrep
tx_clock      bench/blocks/tx_clock.sp            tx_clkbuf, tx_cml_div2, cml2cmos, bias
tx_tree       bench/blocks/tx_tree.sp             tx_tree16, tx_retimer, cmos_div2
tx_headroom   bench/blocks/tx_select_headroom.sp  tx_select, tx_predrv, tx_gate_term
tx_timing     bench/blocks/tx_timing.sp           tx_select, tx_predrv, tx_retimer, tx_clkrep
tx_driver     bench/blocks/tx_driver.sp           tx_select, tx_predrv, tx_gate_term
rx_clock      bench/blocks/rx_clock.sp            rx_term, rx_clkrcv
rx_tree       bench/blocks/rx_tree.sp             rx_tree16, rx_demux2, rx_latch, cmos_div2
sampler       bench/blocks/sampler_search.sp      rx_sampler, bias, rx_term
cmos_div2     bench/blocks/cmos_div2.sp           cmos_div2
deskew        bench/blocks/deskew.sp              rx_clkrcv, rx_deskew, rx_sampler, rx_latch, cmos_div2 as loads
bias_startup  bench/blocks/bias_startup.sp        bias, whole slice as load
============  ==================================  ==============================================================

3 Results
---------

The figures below come from ngspice on the hand-written schematic (no extracted layout) at
revision 6bc8b3b, one process a run on one thread. The tree had no local changes to tracked files. These files were not yet tracked: bench/blocks/deskew.sp, tools/crossed.py.
A limit marked as a row is a row of the sign-off configuration, held here at corners where CI
does not hold it. A limit from the plan is the block's sizing target. A figure without a limit
is shown for reference. A run that failed gives no figure.

============  =================  ===========  ============================================  =============  =============  =============  ============
Bench         Figure             Limit        Source                                        ss_cold        ff_hot         ss_rc_low      ff_rc_high
============  =================  ===========  ============================================  =============  =============  =============  ============
tx_mux2       bit_errors         <= 0         plan, 5 of 5 bits right                       0 met          0 met          0 met          0 met
tx_retimer    bits               >= 50        plan, 50 bits compared                        50 met         50 met         50 met         50 met
tx_retimer    bit_errors         <= 0         plan, every bit right                         0 met          0 met          0 met          0 met
tx_retimer    retimer_max_ps     none         reference                                     176            129.5          178.6          106.8
tx_retimer    replica_rise_ps    none         reference                                     107.5          79.21          106.3          67.05
tx_clock      ck2g_period_ps     495 to 505   plan, 2 GHz                                   500 met        500 met        500 met        500 met
tx_clock      ck1g_period_ps     990 to 1010  plan, 1 GHz                                   999.9 met      1000 met       1000 met       1000 met
tx_clock      ck2g_dce_ps        -10 to 10    plan, cml2cmos duty-cycle error               -1.529 met     2.36 met       1.18 met       0.0925 met
tx_clock      ck1g_dce_ps        -10 to 10    plan, cml2cmos duty-cycle error               -0.9263 met    2.519 met      1.405 met      0.7812 met
tx_clock      latch1_swing_mv    >= 400       plan, divider latch swing                     541.3 met      483.3 met      493.2 met      576.6 met
tx_clock      latch2_swing_mv    >= 400       plan, divider latch swing                     569.7 met      499.3 met      509 met        608.8 met
tx_clock      clkbuf_swing_mv    none         reference                                     528.5          495.7          495.9          562.4
tx_tree       bits_right         >= 128       plan, 128 of 128 bits right                   112 missed     128 met        128 met        128 met
tx_tree       bit_errors         <= 0         plan, every bit right                         16 missed      0 met          0 met          0 met
tx_tree       earliest_ps        none         reference                                     41             37.14          47.66          31.23
tx_headroom   headroom_data_mv   >= 50        row select_headroom_data                      591.1 met      415.3 met      494.9 met      507.4 met
tx_headroom   headroom_clock_mv  >= 50        row select_headroom_clock                     216.3 met      143.8 met      113.2 met      244.8 met
tx_headroom   headroom_tail_mv   >= 50        row select_headroom_tail                      315.7 met      396.6 met      281.7 met      583 met
tx_headroom   gate_swing_mv      >= 400       row select_gate_swing                         523.2 met      465.5 met      473 met        525.9 met
tx_headroom   pad_swing_mvppd    >= 330       plan, launch swing at its worst corner        395.1 met      364.5 met      364.6 met      408.6 met
tx_headroom   tail_ma            none         reference                                     7.372          7.54           7.517          7.648
tx_timing     timing_margin_ps   >= 50        row select_data_margin                        124 met        failed to run  failed to run  158 met
tx_timing     hold_ps            >= 15        row select_data_hold                          -14 missed     failed to run  failed to run  -20 missed
tx_driver     pattern_errors     <= 0         plan, every bit of the pattern right          0 met          0 met          0 met          0 met
tx_driver     pad_swing_mvppd    >= 330       plan, launch swing at its worst corner        402.4 met      370.9 met      372.1 met      415.8 met
tx_driver     gate_swing_mv      >= 400       plan, pre-driver swing at the select's gates  525.2 met      469.6 met      474.7 met      530.4 met
tx_driver     rise_ps            none         reference                                     65.58          65.42          67.39          64.32
tx_driver     fall_ps            none         reference                                     65.53          65.25          67.25          64.34
tx_driver     edge_asymmetry_ps  none         reference                                     0.0494         0.1694         0.1371         -0.02117
rx_clock      pad_mvppd@0.4      none         reference                                     failed to run  392.3          392.9          411.8
rx_clock      duty_ck_ps@0.4     none         reference                                     failed to run  1.785          6.735          -4.585
rx_clock      phase_ps@0.4       none         reference                                     failed to run  4.136e-13      -0.002         -0.0035
rx_clock      delay_rise_ps@0.4  none         reference                                     failed to run  255.6          349.4          214.9
rx_clock      pad_mvppd@0.25     none         reference                                     failed to run  245.2          245.6          257.4
rx_clock      duty_ck_ps@0.25    none         reference                                     failed to run  0.965          11.48          -4.655
rx_clock      phase_ps@0.25      none         reference                                     failed to run  4.136e-13      -0.007         -0.0045
rx_tree       bits_right         >= 128       plan, 128 of 128 bits right                   128 met        128 met        128 met        128 met
rx_tree       bit_errors         <= 0         plan, every bit right                         0 met          0 met          0 met          0 met
rx_tree       setup_ps           none         reference                                     196.8          238.4          216            229.5
rx_tree       hold_ps            none         reference                                     184.9          231.3          187.9          240.6
sampler       residual_mv        <= 8         row offset_residual (one nominal sample)      0.08359 met    0.9809 met     0.5297 met     0.2497 met
sampler       trim_range_mv      >= 40        row trim_range (one nominal sample)           77.9 met       104 met        113 met        69.97 met
sampler       raw_offset_mv      none         reference                                     0.1045         -1.037         0.473          0.3121
cmos_div2     fast_period_ps     990 to 1010  plan, 2 GHz divided by two                    1000 met       1000 met       1000 met       1000 met
cmos_div2     fast_duty          none         reference                                     0.5243         0.5033         0.4869         0.5143
cmos_div2     slow_rise_ps       none         reference                                     565.3          429.6          514.6          384.6
deskew        step_ps            <= 25        row deskew_step                               failed to run  12.38 met      14.79 met      10.6 met
deskew        range_ps           >= 300       row deskew_range                              failed to run  618.4 met      806.4 met      524.6 met
deskew        codes_measured     >= 64        plan, 64 codes                                failed to run  64 met         64 met         64 met
deskew        smallest_step_ps   none         reference                                     failed to run  9.255          11.87          7.365
deskew        delay_code0_ps     none         reference                                     failed to run  1802           2410           1481
bias_startup  settle_ns          <= 10        row bias_startup                              63.64 missed   53.96 missed   56.85 missed   59.16 missed
bias_startup  sampler_settle_ns  none         reference                                     61.19          56.61          59.45          57.56
============  =================  ===========  ============================================  =============  =============  =============  ============

4 Misses and failed runs
------------------------

The runs below missed a limit or failed.

============  ==========  ==========  =============  ========================================================================================================================
Bench         Corner      Figure      Value          Limit or reason
============  ==========  ==========  =============  ========================================================================================================================
tx_tree       ss_cold     bits_right  112            >= 128
tx_tree       ss_cold     bit_errors  16             <= 0
tx_timing     ss_cold     hold_ps     -14            >= 15
tx_timing     ff_rc_high  hold_ps     -20            >= 15
bias_startup  ss_cold     settle_ns   63.64          <= 10
bias_startup  ff_hot      settle_ns   53.96          <= 10
bias_startup  ss_rc_low   settle_ns   56.85          <= 10
bias_startup  ff_rc_high  settle_ns   59.16          <= 10
tx_timing     ff_hot                  failed to run  doAnalyses: TRAN:  Timestep too small; time = 1.3605e-08, timestep = 1.25e-24: trouble with node "vin1#branch"; tran sim
tx_timing     ss_rc_low               failed to run  doAnalyses: TRAN:  Timestep too small; time = 2.448e-08, timestep = 1.25e-24: trouble with node "xret1.drive_b"; tran si
rx_clock      ss_cold                 failed to run  Error: measure  rise1  when(WHEN) : out of interval; Error: &rise1: no such variable.
deskew        ss_cold                 failed to run  error: the tag did not pass the line at code 0; error: the deskew sweep stopped at code 0
============  ==========  ==========  =============  ========================================================================================================================

5 Run
-----

The CPU seconds of each run are listed below, ngspice alone.

============  =======  ======  =========  ==========
Bench         ss_cold  ff_hot  ss_rc_low  ff_rc_high
============  =======  ======  =========  ==========
tx_mux2       1.6      1.2     0.9        1.2
tx_retimer    16       16      15         17
tx_clock      47       45      46         45
tx_tree       116      114     115        124
tx_headroom   0.3      0.4     0.4        0.5
tx_timing     29       12      18         28
tx_driver     26       22      23         25
rx_clock      5.2      5.2     4.6        4.9
rx_tree       56       55      72         79
sampler       14       16      18         18
cmos_div2     4.7      5.1     5.7        5.8
deskew        13       494     496        702
bias_startup  108      92      82         90
============  =======  ======  =========  ==========

The runs took 3352 CPU seconds in all.

The whole lane was not run at the crossed corners, because one route costs 23 to 31 CPU
minutes at a locked corner. The sampler bench ran one nominal sample without mismatch, so its
residual offset and trim range are not the twelve-sample figures of the rows.

The run is repeated with ``make crossed``, which writes this file.
