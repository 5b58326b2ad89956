D1 trim
=======

The MSB weight of a die is set by the ratio of D1 to the sum of all stage weights, and over mismatch it spreads by about 1.8 LSB, nine times the specification's 0.2 LSB. Matching by size alone would need about twenty times the starving current at L = 1 µm, whose channel charge would ruin the range ratio (design_review.rst, M2). D1 therefore carries a capacitor trim, ``trim_bank`` (``xschem/trim_bank.sch``, written by ``scripts/trim_bank_sch.py``), which the host loads once at start-up from its own non-volatile memory.

Operation
---------

The bank adds charge to the timed node of the first unit of D1's slow line (``xs``) or of D1's fast line (``xf``). A capacitor ΔC on a timed node delays that unit by about ΔC·ΔV/I, so the step follows the range step and the corners as the line does. ``trim[5:0]`` is offset binary:

=========  =============================================  ==========================
Code       Capacitors connected                           D1
=========  =============================================  ==========================
32         none                                           nominal
33 to 63   code - 32 units on the slow line               heavier by (code - 32) steps
0 to 31    32 - code units of five times the size on      lighter by (32 - code) steps
           the fast line
=========  =============================================  ==========================

The fast line runs at five times the current of the 160 ps group (60 against 12 mirror fingers in bias_gen), so its units are five times larger and the steps are equal both ways. At code 32 every capacitor is off on both lines, and the off-state load of the two banks is in the same ratio, so it delays both lines nearly alike. On the model bench at tt, D1 at code 32 weighs 1235.8 and 1225.9 ps for decisions a and b, against 1246.2 and 1232.1 ps before the bank was added (checks of commits b181bf2 and 61ac868), about 0.4 LSB less.

Every bench but msb drives code 32. The msb bench finds each die's code as the host's test would (Mismatch, below).

Circuit
-------

Each capacitor is an NMOS varactor with its gate on the timed node and its source and drain on a control line. With the control line low, the channel is held while the node ramps from vdd down to the detector's trip, and the varactor adds its gate capacitance. With the control line at vdd no channel forms, and only the overlap and depletion charge remains, about a third of the on-state charge (0.11 fC against 0.31 fC for a 0.15/0.3 µm device on an ideal ramp from 1.2 V to 0.7 V at tt). A unit is one finger of 0.15/0.26 µm, which adds about 6.1 ps to D1 at tt in the fine range (Record against the code, below).

While the node ramps, the channel charge of every connected finger flows through the control line's driver. With kit gates alone (sg13g2_nand2_1 and sg13g2_or2_1) on the lines, code 16 came out 8.8 ps below code 15 at tt: the 80-finger bit on the fast line gave less than the fifteen fingers below it, as its line moved with the charge. Each line is therefore driven by a NAND2 whose devices grow with the bit (2^i fingers of 1.5 µm NMOS and 0.5 µm PMOS), so every bit lags by the same small fraction and the binary ratio holds. Kit buffers of buf_1 to buf_16 behind the kit gates gave the same record within 0.3 ps at codes 15 to 48 (fast_hot), with 38 more devices. The slow bank's NAND2 takes trim5 and its bit, and the fast bank's the inverted ones, so a fast bit is on when neither is high. The step from code 32 to 31 has a NAND2 of its own on the inverted trim5, sized as bit 0.

Ports
~~~~~

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
xs        inout      timed node of D1's first slow unit
xf        inout      timed node of D1's first fast unit
trim0..5  input      trim code, offset binary, static
vdd       inout      supply
vss       inout      ground
========  =========  ==================================================

Devices
~~~~~~~

==============  ===================  ======  ==========================================================
Device          W/L (µm) a finger    ng      Reason
==============  ===================  ======  ==========================================================
MS0 to MS4      0.15/0.26            1..16   slow line bits, one unit a finger
MF0 to MF4      0.15/0.26            5..80   fast line bits, five times the slow bit
MF5             0.15/0.26            5       the step from code 32 to 31
MS5             0.15/0.26            1       never on, the slow bank's copy of MF5
MNS*, MNF*      1.5/0.13             1..16   driver pull-down, as strong as the bit's charge
MPS*, MPF*      0.5/0.13             1..16   driver pull-up, holds an off line at vdd
MPI*, MNI*      0.3/0.13, 0.15/0.13  1       inverted code, static
==============  ===================  ======  ==========================================================

Record against the code
-----------------------

``benches/trim_record.sp`` (bench ``trim_record``, outside CI) runs stage 1 with its trim bank, biased by bias_gen and loaded by the next stage, once for every code and range, with a leading by 500 ps. The record below was made while D1 ran from the stage's hold outputs to the next stage's, with the next stage's whole hold pair as load. The bench now measures from the stage's inputs to the next stage's inputs, with the next stage's arbiter and first hold inverters as load, like the other stage benches, and the record was not made again. A step is a few ps, while the benches' time step leaves about 3 ps of scatter on one edge, so the record holds the time step to 8 ps in the fine range and 16 ps in the coarse range (at 32 ps the coarse steps scattered by 3 to 5 ps, and two corners showed a step 33% and 57% short). ``benches/trim_record_post.py`` prints the figures below and writes ``d1_trim.csv`` into the run folder.

.. code-block:: text

   signoff sim signoff/rostime.toml trim_record --corner CORNER

The fine half of each corner comes from one run and the coarse half from a second run with the same settings, of the present circuit (2026-12-21).

===============================  ============  ============  ============
Figure                           tt            slow_cold     fast_hot
===============================  ============  ============  ============
D1 at code 32, fine (ps)         1239.5        1559.7        1099.3
step, fine (ps)                  6.09          5.86          6.12
step up / down, fine (ps)        5.98 / 6.20   5.87 / 5.86   6.07 / 6.17
worst step against the mean      +6.5%         +2.5%         +11.2%
D1 at code 32, coarse (ps)       4655.6        5724.2        4595.6
step, coarse (ps)                23.53         23.48         24.53
worst step against the mean      -13.0%        +7.6%         -14.6%
coarse over fine, D1             3.756         3.670         4.180
coarse over fine, step           3.863         4.005         4.008
monotonic, both ranges           yes           yes           yes
===============================  ============  ============  ============

The step is the mean over all 63 steps, and the worst step is the one farthest from it. D1 is monotonic in the code in both ranges at every corner, and every step lies within 15% of the mean. The step scales by 3.86 to 4.01 with the range, closer to 4 than D1 itself. One step moves msb_lsb by 126/254 of the step over half an LSB, about 0.31 LSB at tt (0.24 at slow_cold and 0.36 at fast_hot with the fine LSB of the model bench), and the code reaches about 9.4 LSB up and 10.0 LSB down at tt, more than five untrimmed standard deviations each way.

Mismatch
--------

The figures come from the final check (runtime.rst), with lsb_stage extracted and each stage weighed from its inputs to the next stage's inputs. The msb bench (``benches/msb.sp``) runs stages 1 to 7 of one die in one ngspice run, at tt in the fine range, with 30 fixed seeds. Each decision starts armed from the operating point. With every stage firing and code 32 it reads msb_lsb = 254·D1 over the sum of the seven weights, each weight averaged over both decisions, and prints it as msb_untrimmed_lsb. It then takes the code nearest to 128 from the nominal step, n = 254·(128 - msb_untrimmed_lsb)/(126·s) steps from code 32, where s = 0.624 is the step at tt over the sum of the weights over 254 (6.09 ps on the nominal die's 2481 ps, taken from the trim record), and runs stage 1 alone once more at that code, a leading. The change of D1 in that run is added to D1, and msb_lsb is printed with trim_code.

==========================  ==========================
Figure (30 seeds, tt)       Value
==========================  ==========================
msb_untrimmed_lsb           mean 125.67, sigma 1.846
trim_code                   27 to 55
msb_lsb                     mean 128.30, sigma 0.169
==========================  ==========================

The trimmed spread holds the step's quantization (0.31/√12, about 0.09 LSB) and the difference between each die's own step and the nominal one. The mean lies above 128 because stage 1 alone weighs about 6.6 ps more than with every stage firing (Failures, below).

Failures
--------

Step twice too large
   The first bank had fingers of 0.3/0.3 µm, 13.2 ps a step at tt. msb_lsb is 254·D1 over the sum of the seven weights, which is 127 LSB, so it counts D1 in half LSBs and one step of 13.2 ps moved it by 0.7 LSB, beyond the 0.4 LSB allowed. The fingers are now 0.15/0.26 µm, 6.1 ps a step.

Driver lift on the fast ramp
   With kit gates driving the control lines, code 16 came out 8.8 ps below code 15 at tt, because the 80-finger bit lost part of its charge to the lift of its line. The drivers now grow with the bit.

Scatter of the record
   At the benches' time step each D1 scattered by about 3 ps, so single steps read from 1 to 10 ps. The record holds the time step to 8 ps (fine) and 16 ps (coarse).

Stage 1 run again with every stage firing
   The msb bench first ran stage 1 again at its trim code with stages 2 to 7 firing as well. The steps that the search took then read from 4.8 to 8.7 ps on 30 samples, and the trimmed spread was 0.19 LSB, because seven stages switching at once shift the time step on stage 1's edges and share its bias lines. Stage 1 now runs again alone, as it does in the converter, where the stages fire one after another. The same die's stage 1 weighed 6.6 ps more alone than with the other stages firing (sample 14), so the search, which reads msb_lsb with every stage firing, lands a little high on average.
