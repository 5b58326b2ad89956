Run time
========

ngspice spends about 13 ms on each Newton iteration of the whole converter (about 1500 PSP devices, most of it in the model evaluation), so the time of a check follows the number of iterations on edges. A scratch run of the first 130 ns of the sequence deck at tt, with two conversions and one re-arm, shows where they go. A conversion takes about 1200 accepted time points with gear, a re-arm about 380, because re-arm runs down every line one unit after another (design_notes.rst), and the idle time between them about one point a nanosecond. An msb sample, also with gear, spends about 480 points on each decision and 400 on its re-arm.

Every bench runs with the trapezoidal rule at reltol 1e-4, trtol 10, vntol 1e-4 and abstol 1e-10, with KLU (``signoff/rostime.toml``). On the 130 ns slice it took 9 993 transient iterations where gear at reltol 1e-4 took 16 712, with the same code. Its weights lie as close to a gear reference at reltol 1e-5 as gear at 1e-4 did (design_notes.rst, Time step accuracy).

What was cut
------------

- The trapezoidal rule with the floors above, 40% fewer iterations on every transient.
- The stage fixtures of the model, msb, lsb_stage and trim_record benches end at the next stage's inputs. The next stage is its arbiter and the first inverter of each hold chain, loaded by 2.9 fF for the second inverter's input (the kit's Liberty figure), 28 devices in place of 52, and a stage weighs from its own inputs to the next stage's, where the next arbiter decides. In the average over both decisions a stage's own hold chains cancel, so msb_lsb keeps its form. Against fixtures that ended at the next stage's hold outputs, the model bench's weights at tt moved by at most 3.2 ps and fsr_ratio from 3.745 to 3.737 (``signoff sim signoff/rostime.toml model --corner tt`` on commits d860bd6 and 4c86b68), and an msb sample took 1.3 to 1.7 minutes in the final check in place of 2.2 to 2.5.
- The range-step fault is caught by the bias_loop bench's range_step row in 20 s, where it repeated the model bench at three corners for 11 core-minutes (design_notes.rst, The range-step fault against fsr_ratio).
- The weights bench is gone. The model bench (``benches/model.py``) simulates each stage in its own small deck, both ranges in one run.
- The swap multiplexer's parallel output devices are merged into single devices with fingers (swap_mux.rst), the equalizers are gone, and the stage fixtures drive each stage through a kit buffer in place of a delay unit.
- D1 to D4 use the 160 ps group, so the converter has 58 delay units in place of 84.
- The sequence bench aims its full-scale conversion 2 LSB below the line fitted to its unsaturated codes, and one try served at every corner (codes 252, 254 and 252).
- The whole-converter benches save only the nodes that their post scripts read.
- The msb bench runs each decision from the armed operating point in an 8 ns run, with no re-arm between them (design_notes.rst, The msb bench without re-arm). Its trim search runs stage 1 alone once more, for decision a only, because the trim moves both decisions alike (trim_bank.rst). The msb and msb_held benches limit the time step to 10 ps, which read within about 0.05 LSB and took about 10% less time than the project's 1 ns maximum on a scratch deck (design_notes.rst, Reading scatter of the msb benches).
- msb_held draws 6 samples at each of its two corners. At 30 samples a corner, as msb_sigma draws at tt, it would take about 180 core-minutes (3.0 minutes a sample in the final check).

Whole check
-----------

The final check was one ``.ci/run`` in a clean clone (commit d9ca253) with an empty HOME and a read-only copy of the shared documents beside it, pinned to two cores with ``taskset -c 0,1``, on an otherwise idle machine. lsb_stage ended in SIGNOFF PASS with its layout fault caught, the converter in SIGNOFF OPEN with the range-step fault caught, and pytest passed 139 tests, so .ci/run exited 0. It took 1:08:09 of wall time and 134 core-minutes (``/usr/bin/time``: 8 035 s user, 25 s system), inside the budget of 150 core-minutes and 100 minutes on two cores. Each run had one of the two cores, so its wall time is its CPU time, taken from the first and last file of its run folder. signoff runs only the benches that a row uses, so pair, arbiter_char, stage_char, bias_char and trim_record are not part of the check.

=========================== ================ =============== ===============
Bench                        Runs             Core-minutes    Longest run
=========================== ================ =============== ===============
msb                         30 samples       44.5            1.7
msb_held                    12 samples       36.4            3.5
sequence                    3 corners        29.3            10.4
agreement                   2 ranges         16.6            9.0
model                       3 corners        4.5             1.5
bias_loop                   3 corners        0.8             0.3
lsb_stage configuration     3 corners        0.9             0.3
range-step fault            3 corners        0.8             0.4
total of the runs                            133.9
=========================== ================ =============== ===============

The msb bench, with its 10 ps maximum step, takes the largest share, and msb_held, with six transients a sample, about 3 minutes a sample.

What is left for the next blocks
--------------------------------

The check has about 16 core-minutes and 32 minutes on two cores of margin, and the model's .noise and offsets, the logic bench, the flow and two more faults are still to come. A scratch profile at tt shows where a conversion's time goes: ngspice spends 14 ms on each Newton iteration of the 1600 devices of the msb deck and 13 to 17 ms on the converter, almost all of it loading the PSP devices (0.3 s of 30 s in the matrix solve). The first 26 ns of the sequence deck took 544 accepted and 211 rejected time points with 3.9 iterations each. Newton's iteration limit (itl4 20 to 100), ngspice's voltage-based truncation and looser convergence floors (reltol 1e-3 with trtol 1, vntol 1e-3, abstol 1e-9) left the iterations within 4% of each other, and every operating point takes about 340 iterations of dynamic gmin stepping, because the first Newton step finds the PSP noise node singular; static gmin stepping failed. So simulated work is cut by devices and by edges, not by solver options. These cuts were not tried yet:

- The model bench re-arms for 12 ns between its two decisions. Running each decision from the operating point, as the msb bench does, took no time off there (3.2 minutes at tt, against about 3 minutes a corner in an earlier check).
- The lone START and lone STOP periods of the sequence bench each run one edge down the lines of every stage and need a re-arm. Their share of the bench was not measured.

Measured and not taken:

- Re-arm at once. An NMOS of 2u/0.13u from each unit's output to ground, gated by ``rearm``, ends the ripple: two eight-unit lines (fast and 160 ps group) re-armed in 0.27 ns in place of 1.50 ns at tt and in 0.40 ns in place of 2.68 ns at slow_cold, and their transients took 12%, 13% and 5% fewer iterations at tt, slow_cold and fast_hot (scratch runs). It adds a port to every unit and 58 devices, and 2.2 to 5.8 ps to each fast unit. A series NMOS under the switch, gated by ``rearm_b``, also ended the ripple but took 36% to 60% off the eight-pair weight by charge sharing.
- A hold chain of four inverters halved the chains' devices and took 5% to 19% off the sequence runs, but it drew 52 uW more at tt while the converter re-arms, so the eight kit cells stay (swap_mux.rst).
- A looser time step does not pay. Against trtol 10, trtol 15 made stage 1 6 to 9 ps lighter and trtol 20 made stage 6 5 ps lighter, for 14% and 25% fewer iterations.
