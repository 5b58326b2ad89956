Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. They worked concrete cases by hand, on the kit's Liberty tables and mismatch parameters, and nothing was simulated for the review itself. A later reading of the plan added case P1. The table keeps each failing case, the fix taken into the design, and the bench or run that now covers it. Where a run is named, its result is in the page that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The coarse-to-fine ratio came out near 3.4. A unit that starved only its first inverter and restored with a plain one scaled far less than 1/I, because a plain inverter's delay grows less than its input slew.
     - serious
     - Both transitions of the timed edge are starved (NMOS on the first inverter, PMOS on the second), and vbn and vbp of each group take the same 4:1 step. The mirror step itself stays 4:1. The input-driven restoring devices became weak keepers, with separate re-arm devices, because their fight with the starving current also bent t(I) (see delay_unit.rst).
     - Delay-pair run at I and I/4 (delay_unit.rst), weights bench, row fsr_ratio. Not met yet: the weights bench gives 4.42 at tt, 5.23 at slow_cold and 4.32 at fast_hot, and ten recorded attempts on the unit did not reach 2% of 4.
   * - R2
     - The MSB weight spread did not close: 0.45% per unit gave 0.20 LSB from the units alone, a small restoring inverter's threshold mismatch on the slow ramp added about 0.47 LSB, and the kit's 2 nm dL made short starving devices spread by 1.5%.
     - serious
     - Starving devices have L = 1 um. The switches and the re-arm devices see the ramp only through their thresholds, and their area is the first-cut choice recorded in delay_unit.rst. The multiplexer lead-to-lag difference is held to 0.5 ps.
     - 30-seed run of one pair and one swap_mux (delay_unit.rst, swap_mux.rst), msb bench, row msb_sigma. The multiplexer meets its 0.5 ps (0.31 to 0.39 ps). The unit does not: one 80 ps pair spreads by 4.86 ps, and msb_lsb by 1.08 LSB over 30 seeds.
   * - R3
     - A plain-inverter hold pair gave about -0.7 LSB DNL at code 127, because a slope-dependent offset of 4.4 ps landed on every pair and counts five times at the major transition.
     - serious
     - Every stage starts with an equalizer pair of fast-biased units identical to the line units, and the arbiter and hold chain tap after them, where both edges have the same slope. Each weight is measured from one multiplexer input to the next.
     - Weights bench (per-stage offsets), model DNL at codes 63, 127 and 191 (row dnl_fine, not built yet). The decision offsets are 0.1 to 7 ps, but every stage carries about 30 ps more than its pairs at tt, because the equalizer's slope term does not cancel that of a slow line's first unit, whose bias differs. The fine conversions lie up to 2.1 LSB from the fitted line.
   * - R4
     - Conversion time at slow_cold had no margin against 10 ns, and a full-scale interval of exactly 254 LSB left a zero residual at arbiter 7.
     - serious
     - D0 uses eight 320 ps pairs, the budget includes latch and decoder, and the full-scale interval is 254.5 LSB.
     - Sequence bench at every corner, row tconv_fine. The hold chains are shorter than the arbiter's resolution at slow_cold, because a long enough chain would not fit the 10 ns (design_notes.rst).
   * - R5
     - A capture state machine that drove rearm was in no bench, and the decoder never went through a flow.
     - serious
     - The IP's logic is the decoder alone. The host drives rearm, and the datasheet will give the sequence. The decoder gets the self-checking bench, the reset test and the stock flow.
     - Sequence bench drives rearm as a host would. Rows logic_bench, logic_reset and the flow rows (not built yet).
   * - R6
     - A lone STOP edge converted to code 0 and raised DONE.
     - moderate
     - done = (ga8 or gb8) and start_q and stop_q.
     - Last two periods of the sequence bench, row function_corners.
   * - R7
     - CI run time did not fit 30 minutes.
     - moderate
     - Only sequence and agreement simulate the whole converter, the first whole conversion was timed and the benches sized from it, and heavy benches set their own minutes.
     - Run times recorded in runtime.rst.
   * - R8
     - The model's conversion-time check could not match, because latch, D0's fast part, arbiter 8 and the decoder had no term.
     - moderate
     - The model checks T - T_front - T_back against the stage latencies + FSR/2 + Tin/2.
     - Model test at two intervals (not built yet).
   * - P1
     - The conversion-time row could be taken beyond full scale, where it reads low. At slow_cold with an 18 ps LSB, the 254.5 LSB interval at 20 ps saturates, and DONE follows STOP by 0.5 ns less than at the true full scale.
     - serious
     - The sequence bench fits a line through this corner's first seven codes and converts near its full scale, aiming 6 LSB lower on each of up to four tries until the code is at most 254. Below full scale STOP-to-DONE only grows, so a lower try errs safe. A conversion that still saturates leaves tconv_ns unmeasured, which fails the row.
     - Sequence bench, rows tconv_fine and the project's own tconv_full_scale_code (the timed code lies from 230 to 254).
