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
- The msb bench runs each decision from the armed operating point in an 8 ns run, with no re-arm between them (design_notes.rst, The msb bench without re-arm). Its trim search runs stage 1 alone once more, for decision a only, because the trim moves both decisions alike (trim_bank.rst).
- The trim bank's decoder is transistor-level NAND2 gates sized for each bit, 68 devices where kit gates and buffers took 106.

Whole check
-----------

The final check was one ``.ci/run`` in a clean clone (commit b181bf2) with an empty HOME, pinned to two cores with ``taskset -c 0,1``. For its first 20 minutes design runs of the sequence and model benches ran on cores 2 to 7, and then the other cores stayed idle. lsb_stage ended in SIGNOFF PASS. The converter ended in SIGNOFF FAIL on one item only: the range-step fault, because fsr_ratio misses without the fault too and the fault was not yet on the pending list (it is now, as rostime:faults:range_step_left_on). ``make check`` therefore stopped before pytest, and .ci/run exited 2 after 1:36:21 of wall time and 187 core-minutes (``/usr/bin/time``: 11 172 s user, 34 s system). The check with the pending row added was not run again. Both figures are over the budget (150 core-minutes, 100 minutes on two cores), so ci_time is on signoff/pending again. Each run had one of the two cores, so its wall time is its CPU time, taken from the files of its run folder.

=========================== ================ =============== ===============
Bench                        Runs             Core-minutes    Longest run
=========================== ================ =============== ===============
sequence                    3 corners        58.1            20.2
msb                         30 samples       71.1            2.8
agreement                   2 ranges         34.6            18.3
model                       3 corners        9.6             3.8
range-step fault            3 corners        11.2            4.0
lsb_stage configuration     3 corners        1.4             0.6
bias_loop                   3 corners        0.3             0.1
total of the runs                            186.3
=========================== ================ =============== ===============

Against the previous final check (124 core-minutes), the msb bench grew from 45.6 to 71.1 core-minutes: a sample took 2.2 to 2.5 minutes in place of 1.5, of which the trim search's run of stage 1 alone is about a quarter. One nominal sample run outside the check took 1.9 minutes, and the difference was not traced. The sequence grew by 11 and the agreement by 12 core-minutes with the trim bank's 68 devices and the extracted stage, which were not taken apart, the range-step fault repeats the model bench at three corners, and the drawn stage's own configuration took under 2 core-minutes.

What is left for the next blocks
--------------------------------

The check must lose about 40 core-minutes before it fits, and the model's .noise and offsets, the logic bench, the flow and two more faults are still to come. These cuts were not tried yet:

- The msb bench's fixtures end at the next stage's arbiter and hold pair, about 52 devices of the 250 to 380 of each fixture. Ending the weight at the next arbiter's inputs would take the hold chains out of seven next stages.
- The model bench re-arms for 12 ns between its two decisions. Running each decision from the operating point, as the msb bench does, took no time off there (3.2 minutes at tt, against about 3 minutes a corner in the previous check).

Measured and not taken:

- Re-arm at once. An NMOS of 2u/0.13u from each unit's output to ground, gated by ``rearm``, ends the ripple: two eight-unit lines (fast and 160 ps group) re-armed in 0.27 ns in place of 1.50 ns at tt and in 0.40 ns in place of 2.68 ns at slow_cold, and their transients took 12%, 13% and 5% fewer iterations at tt, slow_cold and fast_hot (scratch runs). It adds a port to every unit and 58 devices, and 2.2 to 5.8 ps to each fast unit. A series NMOS under the switch, gated by ``rearm_b``, also ended the ripple but took 36% to 60% off the eight-pair weight by charge sharing.
- A hold chain of four inverters halved the chains' devices and took 5% to 19% off the sequence runs, but it drew 52 uW more at tt while the converter re-arms, so the eight kit cells stay (swap_mux.rst).
- A looser time step does not pay. Against trtol 10, trtol 15 made stage 1 6 to 9 ps lighter and trtol 20 made stage 6 5 ps lighter, for 14% and 25% fewer iterations.
