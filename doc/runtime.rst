Run time
========

ngspice spends about 13 ms on each Newton iteration of the whole converter (about 1500 PSP devices, most of it in the model evaluation), so the time of a check follows the number of iterations on edges. A scratch run of the first 130 ns of the sequence deck at tt, with two conversions and one re-arm, shows where they go. A conversion takes about 1200 accepted time points with gear, a re-arm about 380, because re-arm runs down every line one unit after another (design_notes.rst), and the idle time between them about one point a nanosecond. An msb sample, also with gear, spends about 480 points on each decision and 400 on its re-arm.

Every bench runs with the trapezoidal rule at reltol 1e-4, trtol 10, vntol 1e-4 and abstol 1e-10, with KLU (``signoff/rostime.toml``). On the 130 ns slice it took 9 993 transient iterations where gear at reltol 1e-4 took 16 712, with the same code. Its weights lie as close to a gear reference at reltol 1e-5 as gear at 1e-4 did (design_notes.rst, Time step accuracy).

What was cut
------------

- The trapezoidal rule with the floors above, 40% fewer iterations on every transient.
- The stage fixtures of the model and msb benches end at the next stage's hold pair. The next stage's multiplexer is replaced by 10 fF on each hold output, its input load on a rising edge (a hold chain rises 0.2 ps apart into the multiplexer and into 10 fF, scratch run at tt). The stage weight still ends at the next multiplexer's inputs.
- The weights bench is gone. The model bench (``benches/model.py``) simulates each stage in its own small deck, both ranges in one run.
- The swap multiplexer's parallel output devices are merged into single devices with fingers (swap_mux.rst), the equalizers are gone, and the stage fixtures drive each stage through a kit buffer in place of a delay unit.
- D1 to D4 use the 160 ps group, so the converter has 58 delay units in place of 84.
- The sequence bench aims its full-scale conversion 2 LSB below the line fitted to its unsaturated codes, and one try served at every corner (codes 252, 254 and 252).
- The whole-converter benches save only the nodes that their post scripts read.

Whole check
-----------

The final check was one ``.ci/run`` in a clean clone (commit 61ac868) with an empty HOME, pinned to two cores with ``taskset -c 0,1`` while the other cores stayed idle. It exited 0 with SIGNOFF OPEN and 125 tests passed, in 63 minutes (1:03:05) of wall time and 124 core-minutes (``/usr/bin/time``: 7 438 s user, 21 s system). Each run had one of the two cores, so its wall time is its CPU time, taken from the files of its run folder:

=========================== ================ =============== ===============
Bench                        Runs             Core-minutes    Longest run
=========================== ================ =============== ===============
sequence                    3 corners        47.0            15.9
msb                         30 samples       45.6            1.9
agreement                   2 ranges         22.3            12.0
model                       3 corners        9.0             3.1
bias_loop                   3 corners        0.3             0.1
build and pytest            once             under 1
total                                        124
=========================== ================ =============== ===============

The same circuit and benches at commit 9abf4dd, pinned with ``taskset -c 6,7`` while design simulations ran on the other six cores, took 71 minutes and 140 core-minutes, and on all eight cores (commit c4958d0) 26 minutes and 132 core-minutes. All three gave the same figures. The previous whole check, with gear and the full next stage in the fixtures, took 229 core-minutes and 117 minutes on two cores (sequence 87.3, msb 78.6, agreement 47.2, model 16.2). Every run now stays under 25 minutes.

What is left for the next blocks
--------------------------------

The check leaves 26 core-minutes under the 150 allowed, or 10 on a busier machine. The D1 trim adds one transient of stage 1 to each msb sample, about 9 core-minutes if it costs a fifth of a sample. The model's offsets and .noise add short runs, the drawn stage adds its own configuration and its parasitics to the whole-converter runs, and each planted fault repeats a bench. The faults on the model bench therefore need to run at one corner, and the check needs further cuts before those blocks land. Two were measured and not taken:

- Re-arm at once. An NMOS of 2u/0.13u from each unit's output to ground, gated by ``rearm``, ends the ripple: two eight-unit lines (fast and 160 ps group) re-armed in 0.27 ns in place of 1.50 ns at tt and in 0.40 ns in place of 2.68 ns at slow_cold, and their transients took 12%, 13% and 5% fewer iterations at tt, slow_cold and fast_hot (scratch runs). It adds a port to every unit and 58 devices, and 2.2 to 5.8 ps to each fast unit. A series NMOS under the switch, gated by ``rearm_b``, also ended the ripple but took 36% to 60% off the eight-pair weight by charge sharing.
- A hold chain of four inverters halved the chains' devices and took 5% to 19% off the sequence runs, but it drew 52 uW more at tt while the converter re-arms, so the eight kit cells stay (swap_mux.rst).
- A looser time step does not pay. Against trtol 10, trtol 15 made stage 1 6 to 9 ps lighter and trtol 20 made stage 6 5 ps lighter, for 14% and 25% fewer iterations.
