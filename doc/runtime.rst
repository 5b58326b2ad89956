Run time
========

ngspice spends about 20 ms on each Newton iteration of the whole converter, about 11 us for each of its roughly 1800 PSP devices, and one fine conversion at reltol 1e-4 takes about 2200 time points and 8000 iterations. Every transistor bench therefore costs minutes, and the whole check is dominated by the number of conversions it simulates.

First whole conversion
----------------------

The first sequence run at tt (10 periods of 100 ns and the full-scale conversion, reltol 1e-4, the default SPARSE solver, a maximum step of 1 ns) took 30.2 minutes on one core. Before the maximum step was set, the same deck had run 27 CPU minutes without finishing its first transient.

Three periods of the same deck were timed with other solver settings. Edge times of internal nodes were compared with the reltol 1e-4 run.

================================ ======== ==================================
Settings                         Time (s) Largest edge error against 1e-4
================================ ======== ==================================
reltol 1e-4                      554      reference
reltol 1e-4, KLU                 438      0.4 ps
reltol 1e-3                      300      155 ps
reltol 1e-3, trtol 1             501      57 ps
reltol 1e-4, trtol 20, KLU       269      64 ps
reltol 3e-4, KLU                 257      47 ps
================================ ======== ==================================

Only KLU keeps the edges, so every bench runs at reltol 1e-4 with KLU. A looser tolerance moves arbiter 8's inputs by several LSB.

Whole check
-----------

One ``signoff run signoff/rostime.toml`` on this machine's 8 cores, with every bench except agreement, took 40 minutes and 243 CPU minutes. Each bench's run:

=========================== =========== ===================
Bench                        Runs        Minutes a run
=========================== =========== ===================
sequence                    3 corners   32 to 39
weights                     3 corners   13 to 14
msb                         30 samples  3 to 4
agreement                   2 ranges    about 25 (timed alone, 33 with another job)
=========================== =========== ===================

The whole ``.ci/run`` on a clean clone, agreement included, took 48 minutes and 266 CPU minutes on 8 cores. The plan allows 150 CPU minutes, so that CI also finishes on a 2-core machine, and the check takes nearly twice that. The 30 mismatch samples of msb (120 CPU minutes) and the three whole-converter sequences (110) are the largest parts. This stands on the pending list as ``ci_time``.
