D1 trim
=======

The MSB weight of a die is set by the ratio of D1 to the sum of all stage weights, and over mismatch it spreads by about 1.5 LSB, seven times the specification's 0.2 LSB. Matching by size alone would need about twenty times the starving current at L = 1 µm, whose channel charge would ruin the range ratio (design_review.rst, M2). D1 therefore carries a trim, ``trim_bank`` (``xschem/trim_bank.sch``, written by ``scripts/trim_bank_sch.py``), which the host loads once at start-up from its own non-volatile memory. The code is found at the die's production test at 1.2 V and 27 C and held wherever the die works.

Operation
---------

The bank sets the starving gate line of D1's eight slow units, ``vbn_d1``, a small offset away from the 160 ps line ``vbn_160`` that the rest of the group uses. An offset ΔV changes the current of those units by gm/I·ΔV. Most of a die's MSB error comes from threshold mismatch of the starving and replica devices, whose current error also goes as gm/I·ΔVt, so the trim follows that error over temperature and supply as far as the error keeps its form (Held over temperature and supply, below). ``trim[5:0]`` is offset binary:

=========  ==============================================  ==========================
Code       Offset current                                  D1
=========  ==============================================  ==========================
32         none, ``vbn_d1`` equals ``vbn_160``             nominal
33 to 63   code - 32 units drawn from ``vbn_d1``           heavier by (code - 32) steps
0 to 31    32 - code units fed into ``vbn_d1``             lighter by (32 - code) steps
=========  ==============================================  ==========================

A unit is about 16 nA, and RT (17 kohm) turns it into 0.26 mV, so a step adds about 5.6 ps to D1 at tt in the fine range and moves msb_lsb by 0.29 LSB. The offset takes no range step, and the units' gm/I is higher at the coarse current, so a coarse step is about 1.5 times as large a share of D1 as a fine one (Record against the code, below).

Every bench but msb, msb_held and trim_record drives code 32.

Circuit
-------

``vbn_160`` is the current-summing node of the 160 ps replica loop, so any dc current that it takes moves the replica's current by the same amount (bias_gen.rst, Replica loop). A single source or sink of the 0.1 uA of a typical code would move the whole 160 ps group by 4% in the fine range. Each active bit therefore drives a source and a sink of the same size at the two ends of RT, and the loop sees only their difference. Below code 32 a bit is active while it is low, its source feeds ``vbn_d1`` and its sink draws from ``vbn_160``, and above code 32 a bit is active while it is high, with the sink on ``vbn_d1`` and the source on ``vbn_160``. The step from code 32 to 31 has a source and sink pair of its own.

The unit current is one finger of the bias generator's NMOS master line (``iref``) split over a PMOS diode of 16 fingers. The sinks mirror an NMOS diode that sits about 0.2 V below them, and in weak inversion the kit's NMOS then draw about 15% more, while the PMOS sources are flat, so the sinks' diode is fed by seven units into eight fingers. In a scratch operating-point deck of the bias generator and the bank alone at tt (not committed), ``vbn_160`` moves by at most 0.06 mV in the fine range and 0.5 mV in the coarse range for codes 24 to 40, and by 0.3 and 2 mV at the ends of the code range, against 0.36 and 0.28 V on the line.

CT, a MIM capacitor as large as each group line's, holds ``vbn_d1`` against the kicks of its eight units, and RT·CT is about 0.25 us, so the line follows ``vbn_160`` through a range change 0.2 to 0.4 us behind it. Below the 160 ps loop's crossing CT about doubles that line's capacitance, which lowers the crossing to 197 kHz in the fine range and 82 kHz in the coarse range at tt and makes the 160 ps line and ``vbn_d1`` the slowest lines after a range change and at start-up (bias_gen.rst, Results).

Ports
~~~~~

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
vbn       input      the 160 ps group line from bias_gen
vbn_d1    output     gate line of D1's eight slow units
iref      input      the bias generator's NMOS master gate line
trim0..5  input      trim code, offset binary, static
vdd       inout      supply
vss       inout      ground
========  =========  ==================================================

Devices
~~~~~~~

==============  ===================  ======  ==========================================================
Device          W/L (µm) a finger    ng      Reason
==============  ===================  ======  ==========================================================
MNR             1/8                  1       one finger of the master, about 0.26 uA at its drain
MPR             1/4                  16      diode, a unit is a sixteenth of MNR's current
MPN, MNN        1/4, 1/8             7, 8    reference of the sinks, corrected for their higher drain
MPU0 to MPU4    1/4                  1..16   sources, one unit a finger
MNU0 to MNU4    1/8                  1..16   sinks, one unit a finger
MPU5, MNU5      1/4, 1/8             1       the step from code 32 to 31
MPA*..MND*      0.15/0.13            1       switches, small gates because gate leakage at
                                             fast_hot is a fair share of a unit
MPI*, MNI*      0.3/0.13, 0.15/0.13  1       inverted code, static
RT              rppd 0.5/32                  17 kohm, one unit gives 0.26 mV
CT              cap_cmim 100/100             decoupling of ``vbn_d1``
==============  ===================  ======  ==========================================================

Record against the code
-----------------------

``benches/trim_record.sp`` (bench ``trim_record``, outside CI) runs stage 1 with its trim bank, biased by bias_gen and loaded by the next stage's arbiter and first hold inverters, once for every code and range, with a leading by 500 ps. A step is a few ps, while the benches' time step leaves about 3 ps of scatter on one edge, so the record holds the time step to 8 ps in the fine range and 16 ps in the coarse range. ``benches/trim_record_post.py`` prints the figures below and writes ``d1_trim.csv`` into the run folder.

.. code-block:: text

   signoff sim signoff/rostime.toml trim_record --corner CORNER

The fine half and the coarse half of each corner come from one run of the present circuit (2026-12-22).

===============================  ==============  ==============  ==============
Figure                           tt              slow_cold       fast_hot
===============================  ==============  ==============  ==============
D1 at code 32, fine (ps)         1247.0          1571.3          1098.7
step, fine (ps)                  5.64            8.94            4.44
step up / down, fine (ps)        5.83 / 5.46     9.38 / 8.51     5.19 / 3.70
worst step against the mean      -14.4%          -35.8%          +43.8%
D1 at code 32, coarse (ps)       4626.6          5718.4          4514.8
step, coarse (ps)                32.0            48.5            28.8
step up / down, coarse (ps)      27.2 / 36.7     46.8 / 50.2     30.8 / 26.8
worst step against the mean      +38.4%          -36.6%          -70.6%
coarse over fine, D1             3.710           3.639           4.109
coarse over fine, step           5.671           5.428           6.488
monotonic, both ranges           yes             yes             yes
===============================  ==============  ==============  ==============

The step is the mean over all 63 steps, and the worst step is the one farthest from it. D1 is monotonic in the code in both ranges at every corner. D1 answers the gate offset exponentially, so in the fine range the last eight steps are 18%, 27% and 54% larger than the first eight at tt, slow_cold and fast_hot. In the coarse range the residual current that the 160 ps loop still sees is a larger share of its replica current, which makes the steps below code 32 larger than those above at tt, and single coarse steps also carry the record's 3 to 5 ps of scatter. A fine step moves msb_lsb by about 0.29 LSB at tt, and the code reaches about 9.3 LSB up and 9.0 LSB down there, six untrimmed standard deviations each way.

Mismatch
--------

The msb bench (``benches/msb.sp``) runs stages 1 to 7 of one die in one ngspice run, at tt in the fine range, with 30 fixed seeds. Each decision starts armed from the operating point. With every stage firing and code 32 it reads msb_lsb = 254·D1 over the sum of the seven weights, each weight averaged over both decisions, and prints it as msb_untrimmed_lsb. It then takes the code nearest to 128 from the nominal step, n = 254·(128 - msb_untrimmed_lsb)/(126·s) steps from code 32, where s = 0.585 is the step at tt over the sum of the weights over 254, and runs stage 1 alone once more at that code, a leading. The change of D1 in that run is added to D1, and msb_lsb is printed with trim_code.

The msb_held bench (``benches/msb_held.sp``) trims a die as its test would and then holds the code. It runs at slow_cold and fast_hot with 6 fixed seeds each, at the corner's own process and passives. The bench sets 1.2 V and 27 C itself, reads msb_untrimmed_lsb as the msb bench does, runs stage 1 alone at code 32 and at the code of the nominal step, and then moves the code by this die's own step, measured between the two. Sign-off draws these samples at the two corners, and at tt the test condition is the corner itself, where msb_sigma holds. The bench then returns to the corner's supply and temperature and reads msb_lsb with every stage firing at the held code (msb_held_lsb). Both msb benches limit the time step to 10 ps, because the project's 1 ns maximum left about 0.13 LSB of scatter on each reading from die to die, as much as the spread that they hold.

The figures come from the final check (runtime.rst), with lsb_stage extracted.

===========================  ================  ================  ================
Figure                       msb, tt           msb_held,         msb_held,
                             (30 seeds)        slow_cold (6)     fast_hot (6)
===========================  ================  ================  ================
msb_lsb untrimmed, at test   mean 126.35,      mean 125.84,      mean 125.69,
                             sigma 1.53        sigma 1.81        sigma 1.95
trim_code                    30 to 51          30 to 47          28 to 50
step, at test (LSB)                            0.30 to 0.34      0.23 to 0.29
msb_lsb, trimmed at test     mean 127.85,
                             sigma 0.155
msb_lsb, code held                             mean 128.81,      mean 128.38,
                                               sigma 0.322       sigma 0.274
===========================  ================  ================  ================

The trimmed spread at tt holds the step's quantization (0.29/√12, about 0.08 LSB), what remains of each reading's scatter and the difference between each die's own step and the nominal one. Held away from the test condition, the code leaves the spread 1.6 and 1.4 times the specification's 0.2 LSB at slow_cold and fast_hot, and msb_sigma_held is on the pending list (Held over temperature and supply, below).

Held over temperature and supply
--------------------------------

A die's MSB error is a sum of parts that do not scale alike with the corner. Scratch runs of the held bench's stages, with D1's slow line on an ideal offset source and mismatch left on one kind of device at a time (``mm_ok=0`` on the others), read each die untrimmed at 1.2 V and 27 C and at the corner (8 seeds, steps of at most 5 ps). The table gives the least-squares ratio of each part's error at the corner to the same die's error at the test condition, and the part's spread at the test condition:

=====================================  ==========  ==========  ==============
Mismatch left on                       slow_cold   fast_hot    spread at test
=====================================  ==========  ==========  ==============
bias_gen replicas (MNX, MNW)           1.23        0.85        1.1 LSB
units' starving devices (MNS)          1.21        0.87        0.7 LSB
bias_gen mirrors                       1.21                    0.06 LSB
first detector PMOS (MPD1)             0.85        1.20        0.4 to 0.6 LSB
first detector NMOS (MND1)             0.79                    0.1 LSB
other unit devices                     1.02        0.89        0.4 LSB
=====================================  ==========  ==========  ==============

The starving and replica parts grow at cold and shrink at hot as gm/I does, and the gate offset of the trim follows them. The detector's part is a threshold over the ramp's swing, and the swing of a PMOS-tripped detector grows with the PMOS threshold, so that part moves the other way. No single trim follows both. The table puts the detector's share of the held spread at about 0.13 LSB at slow_cold and 0.19 LSB at fast_hot ((1.21 - 0.85)·0.37 and (1.20 - 0.87)·0.57), on top of the step's quantization (0.29/√12, about 0.08 LSB at tt). The capacitor bank that came before followed the detector's part instead, with a step over D1 23% smaller at slow_cold and 13% larger at fast_hot than at tt (its record, commit 79d3561), and left the larger starving and replica parts uncorrected.

Failures
--------

MSB trim held over temperature and supply
   The capacitor bank found each die's code at 1.2 V and 27 C, and with the code held msb_lsb spread by 0.444 LSB at slow_cold and 0.340 LSB at fast_hot (msb_held bench on the capacitor bank, 6 seeds each, ``signoff sim`` on commit d9c161b). Cause and attempts are in design_notes.rst (The D1 trim held over the corners). The bank is now a gate offset, and the row msb_sigma_held stays on the pending list.

Offset current into the replica loop
   The first offset bank fed its units into ``vbn_d1`` alone, and their current came back through RT into the 160 ps line. The loop balanced it with the replica, so at code 40 the 160 ps line fell by 7.4 mV at tt, and in the first held run a die set to code 44 read 140.9 in place of about 128. Each bit now has a source and a sink at the two ends of RT.

Units of a few nA at fast_hot
   With 3.5 nA units the step from 32 to 31 gave no offset at fast_hot and the steps above 32 came out twice as large, because the switches' gate leakage at 85 C is about a unit. The units are now about 16 nA and the switches have the smallest gates.

Scatter of the record
   At the benches' time step each D1 scattered by about 3 ps, so single steps read from 1 to 10 ps. The record holds the time step to 8 ps (fine) and 16 ps (coarse).

Stage 1 run again with every stage firing
   The msb bench first ran stage 1 again at its trim code with stages 2 to 7 firing as well. The steps that the search took then read from 4.8 to 8.7 ps on 30 samples, because seven stages switching at once shift the time step on stage 1's edges and share its bias lines. Stage 1 now runs again alone, as it does in the converter, where the stages fire one after another. Alone it weighs about 3 ps less than with the other stages firing, so the trimmed msb_lsb reads about 0.15 LSB low on average (a straight-line fit of msb_lsb against the code over the 30 seeds at tt).

Capacitor bank
   The bank before this one switched NMOS varactors onto the timed nodes of D1's first slow and first fast unit. Its first fingers of 0.3/0.3 µm gave 13.2 ps a step, twice the 0.4 LSB allowed, and with kit gates on its control lines the largest bit lost part of its charge to its line's lift, so code 16 came out 8.8 ps below code 15. Its off-state load took 10.4 and 6.2 ps off D1 at code 32 (design_review.rst, K2), and its own small varactors added to the untrimmed spread, which was 1.85 LSB with them at tt and is 1.53 LSB without them (msb bench, 30 seeds).
