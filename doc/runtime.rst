Run time
========

ngspice spends about 13 ms on each Newton iteration of the whole converter (about 1500 PSP devices, most of their cost in the model evaluation), and one period of the sequence bench at tt, with a re-arm, a conversion and the next re-arm, takes about 4300 time points and 16 000 iterations (212 s on one core, scratch run of the sequence deck cut to 130 ns). A conversion takes about 1200 of those time points and each re-arm about 450, because re-arm runs down every line one unit after another (design_notes.rst). Every whole-converter bench therefore costs minutes, and the whole check is dominated by the number of conversions that it simulates.

Every bench runs at reltol 1e-4 with gear integration and KLU. A scratch comparison on stage 1 found gear at 1e-4 7 ps light against gear at 1e-5 on a 1.85 ns weight, and the trapezoidal rule 30% faster but with weights 13 ps apart between the two decisions (design_notes.rst, Time step accuracy).

What was cut
------------

- The weights bench is gone. The model bench (``benches/model.py``) simulates each stage in its own small deck, both ranges in one run, so no deck carries the devices of the other stages while its edges run.
- The swap multiplexer's parallel output devices are merged into single devices with fingers (swap_mux.rst), the equalizers are gone, and the stage fixtures of the model and msb benches drive each stage through a kit buffer in place of a delay unit.
- D1 to D4 use the 160 ps group, so the converter has 58 delay units in place of 84.
- The sequence bench aims its full-scale conversion 2 LSB below the line fitted to its unsaturated codes, and one try served at every corner (codes 252, 253 and 252).
- The whole-converter benches save only the nodes that their post scripts read.

Runs while designing
--------------------

Wall times of single runs on this machine's 8 cores with seven to ten simulations running at once, so each run had about one core:

=========================== ================ ===================
Bench                        Runs in a check  Minutes a run
=========================== ================ ===================
sequence                    3 corners        19 to 24
agreement                   2 ranges         19
model                       3 corners        4.6 to 5.0
msb                         30 samples       about 1.8 (CPU)
bias_loop                   3 corners        0.2
=========================== ================ ===================

Whole check
-----------

The final check was one ``.ci/run`` in a clean clone with an empty HOME, pinned to two cores with ``taskset -c 0,1``.

It exited 0 with SIGNOFF OPEN and 122 tests passed, in 117 minutes (1:57:07) of wall time and 229 core-minutes (``/usr/bin/time``: 13 755 s user, 31 s system). Each run had one of the two cores, so its wall time is its CPU time:

=========================== ================ =============== ===============
Bench                        Runs             Core-minutes    Longest run
=========================== ================ =============== ===============
sequence                    3 corners        87.3            33.3
msb                         30 samples       78.6            3.2
agreement                   2 ranges         47.2            24.6
model                       3 corners        16.2            6.1
bias_loop                   3 corners        0.5             0.2
build and pytest            once             under 1
total                                        229
=========================== ================ =============== ===============

The check misses its budget: 229 core-minutes against 150, 117 minutes on two cores against 100, and two sequence runs over 25 minutes. On a machine with only two cores it would come within 3 minutes of CI's 120-minute limit before any install step, so it stands on the pending list as ``ci_time``. A whole check on all eight cores was not timed.

The design runs above were faster per run (19 to 24 minutes for a sequence) than the runs of the pinned check (22 to 33 minutes) with the same decks. The cause was not looked into.

Where the time goes
-------------------

The three sequence runs and the two agreement runs simulate the whole converter, and together they take about three fifths of the check. The 30 samples of the msb bench take most of the rest. Three changes would cut the check below its budget, and each changes the design or a bench that a later step also changes, so none was made here:

- Re-arm that resets every unit at once. A re-arm device that wins over the fast starving current at slow_cold, or a reset of the detector's first node, would make re-arm one simultaneous event in place of a wave down each line, which would save about a quarter of every whole-converter run.
- A hold chain of fewer stages. The two chains of each stage are 16 kit inverters, about 15% of the converter's devices, and every device is evaluated at every time point.
- A lighter msb fixture. The stage set carries seven next stages as loads. The D1 trim's search will add a transient of stage 1 a sample, so the fixture should be sized together with it.
