Design notes
============

Each entry is a failure met while building the converter and its benches, with its cause and the fix. Failures inside one block are kept on that block's page: the delay unit's departures from 1/I scaling in delay_unit.rst, and the first bias generator's range step in bias_gen.rst.

Bench drivers wired backwards
-----------------------------

The first benches drove START, STOP, rearm and coarse through kit inverters written with the input first. The kit's standard-cell subcircuits list the output first (``Y A VDD VSS``), so every driver fought its own source, and the bias lines sat at meaningless levels. Every kit-cell instance in the benches and upper levels now lists the output first.

Operating point of the whole converter
--------------------------------------

With rearm low at time zero the two edge latches have two stable states, and ngspice's operating point failed through gmin and source stepping and then ran 7 minutes before the transient operating point also failed. Every bench now starts with rearm high, so the latches are cleared and the operating point is unique. It then converges through source stepping in about 30 s.

Time step of the long transients
--------------------------------

ngspice limits the time step to the print step when no maximum is given. A 1 us sequence at a 50 ps step had used 27 CPU minutes before it was stopped. The transients now give a maximum step of 1 ns, and the edges are still resolved by the truncation-error control and the sources' breakpoints.

Results lost between analyses
-----------------------------

Vectors made by ``let`` belong to the plot that was current, and a later ``tran`` makes a new plot current, so the fine-range weights were gone when the coarse ratio was formed. Values that must outlive an analysis are kept in ``set`` variables. signoff also removes braces from ``{$k}`` outside quotes, so node names built from loop variables are made inside quotes.

Hold chain against arbiter resolution
-------------------------------------

The arbiter needs 255 ps at tt and 514 ps at slow_cold to resolve a 1 ps difference (arbiter.rst). The hold chain of each swap stage is four inv_1, an inv_2 and an inv_4, about 200 ps at tt. For residuals of a few ps at tt, and up to a few tens of ps at slow_cold, the grant reaches the multiplexer after the leading edge. The gated multiplexer then holds both edges until the grant, so the residual is lost and the error is at most that residual. A hold chain long enough for slow_cold with the design review's 30% margin (about 750 ps) would add about 3.5 ns to the conversion time, which the 10 ns limit does not allow with the present delay units. The hold chain stays short until the units are faster, and the resulting code errors at slow_cold are part of the open corner work.

Per-stage excess weight
-----------------------

The weights bench at tt gives D1 to D7 as 1798, 890, 459, 252, 143, 64 and 44 ps (mean of both decisions). A stage of N pairs weighs about N times 111 ps plus 28 ps, and the 20 ps stages show the same excess. The excess is the sum of three slope terms that the equalizer was meant to cancel: a slow line's first unit is driven by the multiplexer's sharp edge and runs faster than inside the line, the fast line's first unit does the same by less, and the equalizer after a slow line is driven by a slow ramp and runs slower than after a fast line. The terms cancel only if a unit's sensitivity to its input slope is the same at every bias, and it is not. The short stages are therefore heavy, so D4 to D7 together weigh 17.5 LSB against 15 LSB for D3, and code 79 has a negative width. This is the INL of about 2 LSB that the sequence and agreement benches see (function_typ misses by 0.1 LSB in the fine range).

Attempts on function_typ, each run with ``signoff sim signoff/rostime.toml agreement --corner tt`` on a copy of the tree:

1. Present design: fine range 1 failed conversion (code 90, 2.10 LSB from the line), coarse range none.
2. One extra unit in each line of every stage, a fast unit at the end of the slow line and a 20 ps group unit at the end of the fast line. The lines keep equal lengths, and each stage gains a negative weight of one 20 ps pair, close to the excess. The fine range then converts with no failure (codes 0, 15, 40, 66, 91, 117, 142, 165), but the coarse range fails twice (2.09 and -2.84 LSB from the line), because the 20 ps pair and the excess do not scale alike with the range. The change was not kept. It would also have added about 0.85 ns to the fine conversion time at tt.

Fixture bias of the pair bench
------------------------------

The pair bench holds each replica's drain at 0.7·VDD with a high-gain amplifier driving ``vbn``. With a linear VCVS the operating point settled with ``vbn`` near -8000 V, and once that was bounded the loop rang at the time step, because the replica's drain, fed by an ideal current, was its only pole and had about 1 fF. Every ``m`` node of the units followed ``vbn`` and swung by more than a volt, and the first figures were meaningless. The amplifier is now a tanh bounded to the rails with a gain of 1000, and 10 pF on each replica drain makes it the loop's dominant pole. The operating point is unique and the transient is quiet.

Parallel mismatch runs
----------------------

``signoff sim`` runs the samples of ``--samples 30`` on every core it is given. On a shared machine it must be limited with ``-j 2``.

Word tests in control blocks
----------------------------

The first bias_loop deck chose the range with ``if $range eq coarse``. ngspice evaluates the condition as an expression of vectors, finds no vector named ``coarse``, and takes the test as false with only a warning, so both halves of the run were made in the fine range. The deck now loops over numbers (``foreach step 0 1``) and tests ``$step > 0``.


Re-arm ripples down the lines
-----------------------------

A unit whose input is still high when ``rearm_b`` falls cannot precharge its timed node, because its 1u/0.13u re-arm PMOS loses to the starving current (about 190 uA in the fast group). The node rises only once the unit before it has reset, so re-arm runs down each line, one unit after another, at about 0.3 ns a unit at slow_cold, where the detector's weak second PMOS (0.5u) returns the output low. The first model bench re-armed for 3 ns between its two decisions, and at slow_cold the fast line of stage 1 was still high when ``rearm_b`` rose again, so the second decision never reached the next stage. The model and msb benches now re-arm for 10 ns, as the host does. The longest line (D0, ten units) re-arms within about 3.5 ns at slow_cold, inside the 10 ns that the host holds ``rearm``. Each re-arm is a second wave of edges through every line, which costs as much simulation time as a conversion.

Figures of the command benches
------------------------------

The model bench's decks print ``meas`` results as ``name = value`` lines, and the same measure names repeat in both ranges, so reading every such line of the log found ``sa1`` twice with different values and stopped the bench. The decks now echo their figures behind the word ``figure``, and only those lines are read.

Time step accuracy
------------------

The integration method sets most of the simulation time, so it was chosen on scratch runs of the model bench's stage decks (fine range, tt) and of the first 130 ns of the sequence deck. Gear at reltol 1e-5 served as the reference.

=============================================  =================  ================  =========================
Setting                                         Stage 1, a / b     Stage 6, a / b    Transient iterations
                                                (ps)               (ps)              (stage 1, stage 6)
=============================================  =================  ================  =========================
gear, reltol 1e-5 (reference)                   1247.9 / 1233.4    44.05 / 42.93     13 879, 8 479
gear, reltol 1e-4                               1244.0 / 1229.6    42.76 / 41.26     6 660, 4 256
trap, reltol 1e-4                               1245.8 / 1232.1                      4 822
trap, reltol 1e-4, trtol 10, vntol 1e-4,        1246.2 / 1233.4    42.66 / 42.69     3 998, 2 557
abstol 1e-10
=============================================  =================  ================  =========================

The last setting is as close to the reference as gear at 1e-4 and takes 40% fewer iterations, and on the sequence deck it took 9 993 transient iterations where gear took 16 712, with the same code (5) and the first conversion's latency 3 ps apart. Every bench now uses it. A charge tolerance of 1e-16 in place of the default 1e-14 brought gear at 1e-4 to 1248.4 / 1233.9 ps at 2.5 times the iterations, so the time step is set by the charge tolerance on the timed nodes, and looser settings (reltol 2e-4, or chgtol from 2e-14 to 1e-13) moved stage 1 by 5 to 47 ps from the reference.

An earlier comparison, on the first layout of the groups with equalizers, found the trapezoidal rule 13 ps apart between the two decisions of stage 1 where gear was 0.5 ps apart. On the present stages, gear at 1e-4, the reference and the chosen setting all give the second decision 14 ps less (The second decision weighs less, below), so the difference belongs to the circuit.

D1 to D4 in a 160 ps group
--------------------------

The fast unit takes 108.7 ps at tt and 152 ps at slow_cold (delay_unit.rst), and a stage adds 291 and 458 ps (swap_mux.rst). With the 42 fast units of the 80 ps plan, STOP to DONE at slow_cold would be about 0.4 + 6.4 + 3.2 + 0.7 = 10.7 ns, over the 10 ns limit. D1 to D4 therefore use a 160 ps group at I_f/5 (8, 4, 2 and 1 pairs), and the STOP path holds 29 fast units. D5 keeps one 80 ps pair, and D6 and D7 the 20 ps group. The offset group cannot stay at I_f/9, because the 4:1 step needs every group's finger count to divide by four and the fast group has 60 fingers, so D0 is ten pairs at I_f/7.5. A first count of 13 pairs, taken from the pair weight of the first bias sizing, gave 162 LSB at tt, and ten pairs give 125 to 128 LSB in the fine range at the three corners (model bench, final check of runtime.rst).

Stage 1 light in the coarse range
---------------------------------

The model bench at tt gives stage 1 (eight 160 ps pairs) 85 ps (decision a) and 113 ps (decision b) less in the coarse range than eight times the 160 ps pair weighed inside a line, while stages 2 to 7 lie within 37 ps of their pairs. At fast_hot the shortfall is 163 to 193 ps, at slow_cold 70 to 83 ps (final check of runtime.rst, with the trim bank at code 32, lsb_stage extracted and each stage weighed from its inputs to the next stage's). With the capacitor trim at code 32 it was 65 and 78 ps at tt, 91 to 124 ps at fast_hot and 50 to 152 ps at slow_cold (check of commit 4c86b68): the capacitors' off-state load, 5 times larger on the fast line, had made up part of it, and the gate-offset bank loads no timed node. The check of commit b181bf2, whose fixtures ended at the next stage's hold outputs, gave 87 to 114 ps at fast_hot and 80 to 120 ps at slow_cold, and the check before the trim bank gave 85 and 116 ps at tt, and runs with small changes elsewhere in the stage (a different hold chain) moved it by up to 26 ps, so it is sensitive to the time step or to the edges' exact timing. With the first bias sizing it was 88 ps at tt. The cause has not been found. Each ramping unit kicks its bias line by about 0.1% (bias_gen.rst), and a line of eight 160 ps units ramps one unit after another in the coarse range over about 4 ns, against a loop that recovers in microseconds. The shortfall lowers fsr_ratio by about 1% and moves the code-127 width by about 1.4 LSB in the coarse range.

Fine LSB of 17.3 ps
-------------------

At the first sizing the bias generator's finger current (0.263 uA, so about 197 uA in a fast unit) was a little above the 190 uA for which the unit was sized, and the 160 ps group's pair weighed 138 ps at tt, so the fine LSB was 17.3 ps at tt, 21.1 ps at slow_cold and 15.1 ps at fast_hot (``signoff sim signoff/rostime.toml model --corner CORNER``, first bias sizing). A master of 44 fingers in place of 38 (MN0) lowers every current by 14%, and the tt LSB came to 19.5 ps (bias_gen.rst, attempt 3). The cell now has 44.

Test intervals against the gain
-------------------------------

The fine LSB is 19.5 ps at tt, 24.5 ps at slow_cold and 17.2 ps at fast_hot (model bench, final check of runtime.rst), because the starving currents are mirrors of the bench's fixed 10 uA while the detector's delay moves with the corner. The first sequence bench took its eight intervals up to 254.5 LSB of a 20 ps step, and with a 17.3 ps LSB (``signoff sim signoff/rostime.toml sequence --corner tt`` on the first bias sizing) its last two conversions both gave 255, so the second did not exceed the first and counted as a failed conversion. Its full-scale fit also took in the saturated code and aimed every try beyond full scale. The eight intervals of the sequence bench now run from 3.5 to 199.5 LSB of a 20 ps step, which stays below full scale at fast_hot, and the full-scale fit leaves out codes 0 and 255. The agreement bench's intervals run from 8.5 to 218.5 LSB of the nominal step, because the coarse LSB at tt is 72.7 ps, 9% short of 80 ps. Offset and gain are corrected in firmware, so a user sees the range shrink at fast_hot to about 4.4 ns in the fine range.

The second decision weighs less
-------------------------------

Each stage deck of the model bench converts twice (figures from the final check of runtime.rst): decision a 1 ns after the bench arms the converter from its operating point, and decision b 10 ns after a re-arm. Decision b comes out lighter in every stage, by up to 12 ps in the fine range (stage 1) and 34 ps in the coarse range (stage 2) at tt, about 1 to 2% of the weight. Re-arm precharges every timed node at once, and the coupling of 58 units into the bias lines moves them by more than one unit's kick, which the loops take microseconds to restore. In the converter every conversion follows a re-arm 10 ns earlier, so decision b is the converter's own condition. The cause has not been measured on the bias lines themselves, and the model's DNL will have to take the decisions apart.

Gain spread over mismatch
-------------------------

Over the 30 seeds of the msb bench in the final check (runtime.rst), stage 1 weighed 1239 ps on average with a sigma of 117 ps (940 to 1461 ps), and the sum of the seven stage weights moved with it (2489 ps, sigma 219 ps), while msb_lsb, their ratio, spread by 1.53 LSB before the trim. Every current of a die therefore moves together by about 10%, which points at the bias generator's master and replica devices. With mismatch left on the replica devices alone, msb_lsb spread by about 1.1 LSB (trim_bank.rst, Held over temperature and supply). The spread is a gain error of each die, which firmware corrects with the offset.

The msb bench without re-arm
----------------------------

The msb bench now converts each decision in its own run from the armed operating point, and no longer re-arms between decision a and decision b. Two 8 ns runs of the seven stages took 64 s where one 28 ns run with a re-arm took 91 s (one sample at tt), which pays for the trim search's run of stage 1. On the schematic without mismatch the two decisions then weigh exactly alike, while in the converter every decision follows a re-arm and weighs 1 to 2% less (The second decision weighs less, above). msb_lsb is a ratio of weights, so it moves far less than the weights, but the msb bench was not run with a re-arm on the trimmed circuit. The model bench keeps its re-arm, because the model must see the converter's own condition.

The range-step fault against fsr_ratio
--------------------------------------

The range-step fault (MPS_160 tied to the master gate, so the 160 ps group keeps its fine current in the coarse range) was first aimed at fsr_ratio on the model bench. Sign-off counts a fault only where it turns a passing item into a failing one, and fsr_ratio misses at tt and slow_cold without the fault (signoff/pending), so the final check of commit b181bf2 ended in SIGNOFF FAIL on that fault alone, although the fault took fsr_ratio to 0.33 to 0.35 at every corner. Each run of the fault also repeated the model bench at three corners, 11 core-minutes. The 4:1 step is a property of the bias generator, so it now has a row of its own: the bias_loop bench reads one unit leg a group at the operating point of each range, and the project's row range_step holds the largest deviation of a group's step from 4 within 1% at every corner. The fault takes ``step_160`` to 1.000 and fails that row in seconds (bias_gen.rst, Planted fault).

The D1 trim held over the corners
---------------------------------

The host finds a die's D1 code once, at its test at 1.2 V and 27 C, and the die then works from -40 to 85 C and 1.08 to 1.32 V with that code. With the capacitor bank, msb_lsb spread by 0.444 LSB at slow_cold and 0.340 LSB at fast_hot over 6 seeds with the code held (msb_held bench, each die's own process, 1.2 V and 27 C for the search), against 0.2 LSB. Two causes were measured. The bank's step over D1 moved with the corner the way the detector's share of a unit does (23% smaller at slow_cold and 13% larger at fast_hot than at tt in its record), while a die's own error moved mostly as the starving and replica currents' gm/I does (about 21% larger at slow_cold and 13% smaller at fast_hot). And each reading of the msb deck scattered by about 0.13 LSB from die to die at the project's 1 ns maximum step, as much as the held spread itself (Reading scatter of the msb benches, below).

The breakdown by device (trim_bank.rst, Held over temperature and supply) shows a die's error made of parts that scale in opposite directions, so no single trim code can hold it at both corners. The attempts, each on 6 to 10 seeds at slow_cold and fast_hot with ``signoff sim signoff/rostime.toml msb_held --corner CORNER`` on a copy of the tree (the figures are the standard deviation of msb_held_lsb):

.. list-table::
   :header-rows: 1
   :widths: 4 44 16 36

   * - No.
     - Change and reason
     - Figures
     - Result and cause
   * - 1
     - The capacitors replaced by a gate offset of D1's slow line, a source and sink pair a bit at the two ends of a resistor from the 160 ps line, 3.5 nA a unit. The offset acts on the starving current as threshold mismatch does.
     - 0.249 (9 seeds), 0.476
     - Better at slow_cold. At fast_hot the switches' gate leakage was about a unit, so the steps near code 32 were lost or doubled, and the held error grew with each die's correction by 19% of it.
   * - 2
     - Units of about 16 nA over 21 kohm, then 17 kohm, switches with the smallest gates, the sinks' reference corrected for their drain voltage, and the code moved by the die's own measured step. Kept.
     - 0.332, 0.333 (10 seeds, trtol 1); 0.322, 0.274 (6 seeds, final bench)
     - The worst corner falls from 0.444 to 0.322 LSB. What remains is the first detector's part, which moves against the trim, and the step's quantization.
   * - 3
     - Attempt 2 with the first detector's PMOS at twice the gate area (4u/0.26u), to shrink that part by √2. Schematic lsb_stage.
     - 0.271, 0.226
     - Still above 0.2 LSB. The timed charge grew, and the fast unit took 191 ps in place of 151 ps at slow_cold (pair bench), which puts tconv_fine over 10 ns at slow_cold on the 29 fast units of the STOP path. Not kept.

A scratch run with an ideal voltage source as the offset, found on each die at the test condition and held, gave 0.24 LSB at slow_cold (10 seeds, steps of at most 5 ps), which is about what a trim that follows gm/I exactly can reach with the present detector, before the step's quantization. The held row (msb_sigma_held) stays on the pending list with the figure of attempt 2.

Reading scatter of the msb benches
----------------------------------

With mismatch left only on the bias generator's mirrors, whose own effect on msb_lsb is about 0.06 LSB, the msb deck read the same dies 0.13 LSB apart from one condition to the other, and the readings at the two conditions did not correlate at all (scratch runs of the msb_held stages on a copy of the tree, 10 seeds, slow_cold against 1.2 V and 27 C). The time step's truncation error moves each edge by a few ps in a way that changes with the die. In the same scratch runs a maximum step of 5 ps brought the scatter to about 0.01 LSB and took 40% longer, 10 ps about 0.05 LSB in 10% less time than the 1 ns maximum, and trtol 1 about 0.01 LSB in 25% more. The msb and msb_held benches now limit the step to 10 ps.
