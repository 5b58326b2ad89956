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
     - Delay-pair run at I and I/4 (delay_unit.rst), row fsr_ratio. The first converter's weights bench gave 4.42, 5.23 and 4.32 at tt, slow_cold and fast_hot, and ten recorded attempts on that unit did not reach 2% of 4. The unit was replaced in the second revision (M1).
   * - R2
     - The MSB weight spread did not close: 0.45% per unit gave 0.20 LSB from the units alone, a small restoring inverter's threshold mismatch on the slow ramp added about 0.47 LSB, and the kit's 2 nm dL made short starving devices spread by 1.5%.
     - serious
     - Starving devices have L = 1 um. The switches and the re-arm devices see the ramp only through their thresholds, and their area is the first-cut choice recorded in delay_unit.rst. The multiplexer lead-to-lag difference is held to 0.5 ps.
     - 30-seed run of one pair and one swap_mux (delay_unit.rst, swap_mux.rst), msb bench, row msb_sigma. In the first converter one 80 ps pair spread by 4.86 ps and msb_lsb by 1.08 LSB. The second revision's unit spreads by 2.09 ps (fast unit) and 8.98 ps (80 ps pair, with the bench's replica copies), its multiplexer by 0.95 to 1.09 ps lead to lag, and D1 has a trim (M2).
   * - R3
     - A plain-inverter hold pair gave about -0.7 LSB DNL at code 127, because a slope-dependent offset of 4.4 ps landed on every pair and counts five times at the major transition.
     - serious
     - Every stage starts with an equalizer pair of fast-biased units identical to the line units, and the arbiter and hold chain tap after them, where both edges have the same slope. Each weight is measured from one multiplexer input to the next.
     - Model DNL at codes 63, 127 and 191 (row dnl_fine, not built yet). In the first converter every stage carried about 30 ps more than its pairs, because the equalizer's slope term did not cancel that of a slow line's first unit. The equalizers were removed in the second revision (M3).
   * - R4
     - Conversion time at slow_cold had no margin against 10 ns, and a full-scale interval of exactly 254 LSB left a zero residual at arbiter 7.
     - serious
     - D0 uses eight 320 ps pairs, the budget includes latch and decoder, and the full-scale interval is 254.5 LSB.
     - Sequence bench at every corner, row tconv_fine. D0 and the hold chains changed in the second revision (M5): D0 is ten pairs of an offset group at I_f/7.5, and the hold chains cover the arbiter's resolution at 10 ps at slow_cold.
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
   * - M1
     - The first converter's coarse-to-fine ratio was 4.42, 5.23 and 4.32 at tt, slow_cold and fast_hot. The two-transition unit departed from 1/I through its bias copy, its starving devices' channel charge and a switch gated by a starved ramp.
     - serious
     - One starved transition a unit, switched by a sharp edge, a three-inverter detector, a keeper current from iref that opposes the ramp in both ranges, and one replica loop a group at the unit's drain voltage (delay_unit.rst, bias_gen.rst).
     - Model bench in the final check (runtime.rst), row fsr_ratio: 3.717, 3.651 and 4.146 at tt, slow_cold and fast_hot, with lsb_stage extracted. The corner spread (14%) is wider than the row's band, so the row stays pending after three recorded attempts on the unit and three sizings of the bias generator.
   * - M2
     - The MSB weight spread by 1.08 LSB over 30 seeds, five times the 0.2 LSB allowed. One 80 ps pair spread by 4.9 ps against the plan's 0.45 ps, and matching by size alone would need about twenty times the starving current, whose channel charge breaks the range ratio (M1).
     - serious
     - A 6-bit trim on D1 (trim_bank.rst), at first NMOS varactors on D1's timed nodes and now a gate offset of D1's slow line (H1). The msb bench finds each sample's code inside its own run and prints both spreads.
     - msb bench, row msb_sigma, in the final check (runtime.rst): 1.53 LSB untrimmed and 0.155 LSB after the trim over 30 seeds at tt, at the test condition only (H1).
   * - M3
     - Every stage weighed about 28 ps more than its pairs, which gave about 2 LSB of INL and held function_typ 0.1 LSB out.
     - serious
     - No equalizers. Every edge into a unit, an arbiter or a multiplexer has the detector's shape, and the multiplexer's outputs copy it.
     - Model bench in the final check (runtime.rst), each stage's excess over its own pairs for each decision and range. In the fine range at tt stages 2 to 7 lie within 8 ps and stage 1 is 14 to 31 ps light. In the coarse range stage 1 is 85 to 113 ps light and stages 2 to 7 lie within 37 ps (design_notes.rst). Rows function_typ and function_corners are met at tt in both ranges and at every corner.
   * - M4
     - The fine LSB was 28.7 ps.
     - moderate
     - I_f set from the pair weights, and the 20 ps group's current from the unit's measured t(I).
     - Model bench in the final check (runtime.rst): 19.5 ps at tt, 24.5 ps at slow_cold and 17.2 ps at fast_hot, from the sum of the stage weights. The corner spread is a gain error, reported and corrected in firmware (design_notes.rst, Test intervals against the gain).
   * - M5
     - At slow_cold the hold chains were shorter than the arbiter's resolution, and STOP to DONE could not be timed.
     - serious
     - Hold chains of eight stdcell inverters (239, 382 and 168 ps), and D1 to D4 in a 160 ps group, so the STOP path holds 29 fast units in place of 42.
     - Stage bench (residual lost per corner, swap_mux.rst), sequence bench at every corner in the final check: STOP to DONE 6.07, 9.04 and 4.56 ns at tt, slow_cold and fast_hot, timed at codes 252, 251 and 252, with the trim bank at code 32 and lsb_stage extracted (rows tconv_fine and tconv_full_scale_code).
   * - M6
     - The whole check took 266 core-minutes.
     - serious
     - The model bench simulates each stage in its own small deck, parallel devices are merged, transients end when the edges have passed, the full-scale conversion is aimed 2 LSB below the fitted full scale, every transient uses the trapezoidal rule with looser voltage and current floors (40% fewer iterations), and the stage fixtures end at the next stage's arbiter and first hold inverters.
     - Run-time page (runtime.rst): the final check took 134 core-minutes and 68 minutes pinned to two cores, and its longest run 10.4 minutes.
   * - S1
     - With the bank on D1's slow line alone and code 16 nominal, D1 grew by 16 steps, codes 127 and 128 were 5.6 to 7.4 LSB wide before trim, the search landed at code 0 on a nominal sample, and heavy samples had no range left.
     - serious
     - trim[5:0] in offset binary. Code 32 sets no offset, codes above make D1 heavier and codes below lighter by equal steps. Every bench but msb and msb_held runs at code 32.
     - D1-against-code record (trim_bank.rst), msb bench, row msb_sigma.
   * - S2
     - The check would not fit two cores in 120 minutes once the trim search, the model's block benches, four faults and the drawn block were added.
     - serious
     - As M6. The weights bench is gone, the model bench prints fsr_ratio, and the trim search adds one run of stage 1 a sample.
     - Run-time page (runtime.rst). With the trim search, the drawn stage's configuration, the extracted stage in the converter and two faults, the check of commit b181bf2 took 187 core-minutes and 96 minutes on two cores. With the stage fixtures ending at the next stage's inputs and the range-step fault on the bias_loop bench, the final check took 144 core-minutes and 74 minutes, inside the 150 and 100 allowed.
   * - S3
     - One restoring inverter did not give one edge shape, so each stage gained about 5 ps.
     - serious
     - A detector of three inverters. The output edge is 19.8 and 20.3 ps (20 to 80%) for a fast and an 80 ps unit at tt, and the multiplexer's 21.5 ps.
     - Pair bench (delay_unit.rst), stage bench (swap_mux.rst), model bench excesses.
   * - S4
     - A diode replica could not hold the unit's drain voltage, and a loop that drives vbn had no stability bench.
     - moderate
     - One replica loop a group. A common-gate device holds the replica's drain at 0.7 VDD from a resistor divider, and the line's MIM capacitor is the dominant pole.
     - bias_loop bench in the final check, row bias_loop_stability: at least 84.9 degrees in both ranges at tt, slow_cold and fast_hot.
   * - H1
     - A D1 code found at 1.2 V and 27 C did not hold over temperature and supply.
     - serious
     - A gate offset of D1's slow line, which follows the starving currents' gm/I. The detector's opposite part remains.
     - msb_held bench, row msb_sigma_held (pending).
   * - H2
     - Without the trim bank on bias_char, the stated 10 us range-change wait was short at every corner.
     - moderate
     - bias_char carries the converter's line loads, and the waits are restated from it.
     - bias_char at tt, slow_cold and fast_hot (bias_gen.rst, Results).
