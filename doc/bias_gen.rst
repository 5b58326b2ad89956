Bias generator
==============

The bias generator ``bias_gen`` (``xschem/bias_gen.sch``) sets the gate
voltage of the starving devices of each group of delay units (``vbn_fast``,
``vbn_off``, ``vbn_160``, ``vbn_80``, ``vbn_20``) and the gate voltage of the keepers
(``vbk``). Each ``vbn_*`` line comes from a replica loop: one finger of the
unit's starving device, under a copy of its share of the unit's switch held
on, carries the group's current divided by the unit's 12 fingers. A PMOS
mirror of ``iref`` feeds that current into the replica's drain, and the loop
sets ``vbn_*`` so that the finger takes exactly this current with its drain at
0.7 vdd, the unit's timed node at mid-ramp.

Replica loop
------------

The drain node ``d_*`` of each replica is held at ``vref`` (0.7 vdd) by a
common-gate PMOS (MPC_*). The mirror feeds the replica's current plus a small
bias current into ``d_*``, and MPC_* passes whatever the replica does not take
on to the line ``vbn_*``, where a matched NMOS (MNB_*) takes the bias current
back out. The line is a current-summing node loaded by its MIM capacitor, so
the loop settles where MPC_* carries exactly the bias current, and the
replica then carries exactly the mirror's group current. If the replica takes
too little, the excess charges the line and raises ``vbn_*``.

The common-gate stage is the loop's amplifier. It keeps ``d_*`` at a low
impedance (about 1/gm of MPC_*), so the only slow node in the loop is the line
itself, and the MIM capacitor on it is the dominant pole by a wide margin. The
return ratio is gm of the replica over the line capacitance, and the next pole
(the drain node) lies about two decades higher, which gives a phase margin of
85 to 90 degrees. A voltage amplifier comparing ``d_*`` with ``vref`` was
considered first and was not used. The drain node then sits at the full
output resistance of the replica (36 Mohm at 0.28 uA, from an ac run at tt),
which makes it a second integrator near 1 MHz. By estimate from these
small-signal values, a loop slow enough to keep 60 degrees needs an amplifier
transconductance of 0.1 to 2 uS, which slews a 16 pF line over a range change
in 50 to 100 us.

Going into the coarse range the mirror current falls to a quarter while the
line still holds the fine voltage, so the replica pulls ``d_*`` down and
MPC_* turns off. The line then has to be discharged. MPD_* detects the
collapse of ``d_*`` and turns on MNP_*, which pulls the
line down until the replica current falls back to the mirror's and ``d_*``
recovers. MND_* holds the detector low in normal operation, at fast_hot too.
Going into the fine range the surplus current of the mirror charges the line
through MPC_*, which needs no help.

The bias current of MPC_* does not take the range step. Any difference
between the bias fed in (MPB_*) and the bias taken out (MNB_*) is an error on
the replica current that does not scale with the range, so both are small
(0.07 uA, 0.14 uA in the fast loop) and both come from the same PMOS finger
type: MPB_* are 0.25 um fingers on the PMOS gate line, and MNB_* mirror MNBB,
which is fed by a 0.25 um finger on the same line.

Reference and ranges
--------------------

``iref`` (10 uA) flows into the NMOS master MN0, 44 fingers of 1 um by 8 um.
MNF copies 4 fingers' worth into the PMOS master MP0, whose gate line ``vgp``
drives every group mirror. All PMOS mirror fingers are 1 um by 4 um and carry
0.227 uA. Each group has c fingers that are always on and 3c fingers whose
gates are switched, to ``vgp`` in the fine range and to vdd in the coarse
range, so the 4:1 step is set by finger count alone and is applied to every
group at once. The switched fingers' drains stay on ``d_*``, which the loop
holds at the same voltage in both ranges. MNT_GP, MPT_GP and MPU_GP do the
switching, and MPI, MNI make ``coarse_b``.

The count of the 20 ps group is the finger count of MP_20 (c) and MPS_20
(3c). A change of its ratio changes these two devices and nothing else. One
finger more or less moves that group by 1/12, so a finer setting would need
a second, smaller finger on both devices.

``vref`` is the tap of ten equal ``rppd`` segments (115 um by 0.5 um each,
about 600 kohm in all, 2 uA). A divider of equal segments gives 0.7 vdd at
every corner and supply, independent of the sheet resistance, which is what
the unit's mid-ramp voltage follows. A stack of diode-connected devices would
not track vdd in that ratio. MPREF, a copy of the common-gate finger at the
same current density, turns ``vref`` into the common gate line ``vcg``, so
each ``d_*`` sits within about 10 mV of ``vref`` (0.829 to 0.833 V at tt).

The keeper line ``vbk`` is the gate of MPK, a copy of the unit's keeper
current source (0.5 um by 2 um), diode-connected through MPKS, a copy of the
keeper's switch held on. MNK sinks k from the NMOS master line with 7 fingers
of 0.72 um by 8 um, 0.17 uA a finger, so k moves in steps of 0.17 uA by finger
count. It takes no range step.

Every current in the cell starts from ``iref``, the amplifiers' bias
included, and the loops have no stable state with zero current: with
``vbn_*`` at zero the mirror charges ``d_*``, and MPC_* passes the whole
mirror current into the line. The cell therefore needs no start-up circuit,
and the testbench starts from a zero state with the supply ramping up (see
Start-up).

Ports
-----

========== ========= ==================================================
Port       Direction Description
========== ========= ==================================================
iref       input     reference current into the pin, 10 uA
coarse     input     range select, 1 for coarse (logic level)
vbn_fast   output    starving gate line, fast lines (29 units)
vbn_off    output    starving gate line, D0 slow line (10 units)
vbn_160    output    starving gate line, D2 to D4 slow lines (7 units), and D1's (8 units) through the trim bank
vbn_80     output    starving gate line, D5 slow line (1 unit)
vbn_20     output    starving gate line, D6 and D7 slow lines (3 units)
vbk        output    keeper gate line, every unit (58), no range step
vdd        inout     supply
vss        inout     ground
========== ========= ==================================================

Groups
------

Nominal currents in uA. The unit current is 12 times the replica current.

======= ============ ============= ============= ========== ============
Group   MP_* fingers MPS_* fingers Replica, fine Unit, fine Unit, coarse
======= ============ ============= ============= ========== ============
fast    15           45            13.6          164        41
off     2            6             1.82          21.8       5.45
160     3            9             2.73          32.7       8.18
80      5            15            4.55          54.5       13.6
20      10           30            9.09          109        27.3
======= ============ ============= ============= ========== ============

Devices
-------

All devices are ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with junction areas for
their finger count. Sizes are width over length of one finger, times the
number of fingers.

=================== ===================== =====================================================
Device              Size                  Reason
=================== ===================== =====================================================
MN0                 1u/8u x 44            NMOS master, 0.227 uA a finger, which sets the
                                          fine LSB near 20 ps at tt (see History)
MNF                 1u/8u x 4             feed of the PMOS master
MP0                 1u/4u x 4             PMOS master, same finger as the group mirrors
MP_*, MPS_*         1u/4u x c, x 3c       group mirrors, weak inversion, 0.36 V drain-source
                                          headroom at 0.7 vdd is enough at slow_cold
MNT_GP, MPT_GP      0.3u/0.5u             gate switch of MPS_*, no dc current
MPU_GP              0.3u/0.5u             MPS_* gates to vdd in the coarse range
MPI, MNI            1u, 0.5u / 0.13u      ``coarse_b``
MNW_*               0.17u/0.15u           a twelfth of the unit's 2u/0.13u switch, held on.
                                          L 0.15 um gives the unit's switch drop at tt
                                          (with L 0.13 um the unit's step was 3.968 at tt)
MNX_*               1u/0.5u               one finger of the unit's starving device
MPB_*               0.25u/4u x 1 (x 2)    bias fed into ``d_*``, 0.07 uA a finger
MPC_*               0.25u/1u x 1 (x 2)    common gate, holds ``d_*`` at ``vref``
MNB_*               0.25u/8u x 1 (x 2)    returns the bias from the line
MPBB, MNBB          0.25u/4u, 0.25u/8u    bias line ``vbb`` for MNB_*, MND_* and MNREF
MPD_*               0.15u/8u              detects a collapsed ``d_*``, long so that it stays
                                          off at fast_hot (0.4 V source-gate there)
MND_*               0.25u/8u x 4          holds the detector output low, 0.26 uA
MNP_*               0.15u/2u              discharges the line into the coarse range, long
                                          for low leakage when off
C_*                 cap_cmim 100u/100u    15.4 pF a line, dominant pole, holds the line
                                          against the units' kick (see Decoupling)
R1 to R10           rppd 0.5u/115u        divider for ``vref``, 60 kohm a segment
MPREF, MNREF        0.25u/1u, 0.25u/8u    ``vcg`` at the common gates' current density
CG                  cap_cmim 36u/36u      about 2 pF on ``vcg``, shared by the five loops
MPK                 0.5u/2u               copy of the keeper current source
MPKS                0.3u/0.13u            copy of the keeper switch, held on. Its size must
                                          follow the unit's keeper switch
MNK                 0.72u/8u x 7          k = 1.2 uA, 0.17 uA a finger
CK                  cap_cmim 36u/36u      about 2 pF from ``vbk`` to vdd
=================== ===================== =====================================================

The fast loop uses two fingers of MPB, MPC and MNB (0.14 uA), the other
loops one.

Decoupling
----------

During a conversion a unit's starving device goes from the triode region
(drain at ground) to saturation when its switch closes, and back when its
timed node has been discharged. Its gate charge changes on the way and
returns afterwards, so the line sees a kick that lasts about as long as the
ramp and leaves no net charge. A scratch deck with one 12-finger starving
device on a 10 pF line at tt, its drain stepped to 0.84 V and ramped back to
zero in 300 ps, gave a kick of 8.6 fC at a gate voltage of 0.55 V, 6.1 fC at
0.40 V, 5.2 fC at 0.34 V and 4.5 fC at 0.27 V, and 0.004 fC left at the end.

With 15.4 pF of MIM capacitance and the idle gates of the line's units (57
fF a unit in the triode region), one unit's kick moves each line by at most
0.1% of its voltage (line levels of the first sizing, four groups):

======== ========== ======== ======= ============
Line     Level (tt) Kick     Line C  Kick / level
======== ========== ======== ======= ============
vbn_fast 0.557 V    8.6 fC   17.8 pF 0.087%
vbn_off  0.342 V    5.2 fC   15.9 pF 0.096%
         0.270 V    4.5 fC   15.9 pF 0.105%
vbn_80   0.427 V    6.5 fC   17.2 pF 0.089%
vbn_20   0.501 V    7.8 fC   15.6 pF 0.100%
======== ========== ======== ======= ============

Two units ramping on the same line at once (one edge on each line of a
pair) double these figures. The loops are far slower than a ramp (unity
crossing 79 to 679 kHz), so the line recovers by the return of the charge,
not by the loop.

Testbenches
-----------

``benches/bias_char.sp`` (bench ``bias_char``) feeds 10 uA into ``iref``
from an ideal source and drives ``coarse`` through two ``sg13g2_inv_1``. The
lines carry the converter's loads, each its group's starving gates as one
NMOS of 1 um by 0.5 um fingers (12 a unit, drain and source at ground) and
wire. ``vbn_160`` carries the seven units of D2 to D4 and 30 fF, and D1's slow
line ``vbn_d1`` hangs off it through the trim bank at code 32 with its eight
units and 25 fF, as in the converter (trim_bank.rst). The other lines carry
50 fF of wire, and ``vbk`` 58 keeper gates. One unit leg a line, a 2u/0.13u
switch held on above a 12-finger starving device with its drain held at 0.7
vdd, gives the unit's current. One keeper leg (source, switch held on, drain
at 0.7 vdd) gives k. The supply and the reference ramp up from zero in 1 us,
the transient runs 40 us in each of the fine, coarse and fine ranges, and
values are read at the end of each window. The replica currents are read
from MNX_* by device name, so the deck needs the schematic netlist.

- ``unit_*`` is the unit leg's current, ``step_*`` its fine over coarse
  ratio, ``replica_step_*`` the same for the replica itself, and
  ``step_error_max_pct`` the largest deviation of ``step_*`` from 4.
- ``ratio_*`` are unit currents over the fast group's (nominal 2/15, 1/5,
  1/3, 2/3), and ``ratio_error_max_pct`` the largest deviation.
- ``settle_*`` is the last time after a range change at which a unit's
  current lies outside 0.1% of its settled value, and ``startup_*`` the same
  counted from the start of the supply ramp.
- ``block_*`` is the current of the cell plus the reference.

``benches/bias_loop.sp`` (bench ``bias_loop``) has the same line loads,
with no unit leg on ``vbn_d1``, and finds
the return ratio of each loop in each range from two AC runs at the
operating point. A 1 A AC current is injected into the replica's drain from
outside the cell, by its flattened name (``iinj_fast 0 xbias.d_fast``), which
gives the drain impedance with the loop closed. The line is then held at its
operating-point voltage by an ideal source on the port (through 1 mohm, 1
Tohm while the loop is closed), which removes the replica's feedback, and the
drain impedance is found again. The return ratio is T = Z_held/Z_closed - 1,
and the phase margin is 180 degrees plus the phase of T where its magnitude is 1,
interpolated on log|T| between the two points around it (20 points a
decade). ``phase_margin_deg`` is the worst of the ten loops and ranges.

Before the AC runs, ``bias_loop`` reads a unit leg of each group, as in
``bias_char``, at the operating point of each range, and prints ``step_*``
and ``step_error_max_pct``. The project's row range_step
(``signoff/rostime.toml``) holds ``step_error_max_pct`` within 1% at every
corner, so the 4:1 step is judged on the bias generator itself and not only
through fsr_ratio.

Two checks were made at tt in a scratch deck, not kept:

- A 20 nA dc current into ``xbias.d_off`` from the top level raised the
  replica current of the offset loop by 19.99 nA and left MPC_off's current
  unchanged, so a top-level element on ``xbias.d_*`` is connected to the node
  inside the cell.
- The fast loop, fine range, broken at the replica's gate (the replica gate
  driven with 0.5566 V plus 1 V AC, the line held at its dc level through
  1 TH) gave a unity crossing at 664.9 kHz and 84.89 degrees of phase margin,
  against 662.3 kHz and 84.90 degrees from ``bias_loop``.

Every figure below was made with ``signoff sim signoff/rostime.toml
bias_char --corner CORNER`` and ``signoff sim signoff/rostime.toml bias_loop
--corner CORNER`` on the schematic netlist (``make all``), bias_char with the
trim bank and D1's units on its lines as above. The figures at slow silicon,
1.08 V and 85 C come from one run of ``signoff sim benches/crossings.toml
bias_char --corner slow_hot``.

Results
-------

Loop stability, phase margin in degrees and unity crossing in kHz:

===== ====== ============ ============ ============
Loop  Range  tt           slow_cold    fast_hot
===== ====== ============ ============ ============
fast  fine   85.1 / 662   85.4 / 601   85.2 / 679
fast  coarse 87.3 / 430   87.5 / 439   87.4 / 421
off   fine   89.0 / 300   89.2 / 308   89.1 / 290
off   coarse 89.8 / 120   89.8 / 126   90.3 / 115
160   fine   97.5 / 197   99.3 / 204   95.9 / 189
160   coarse 93.5 / 82    94.5 / 86    92.9 / 79
80    fine   87.4 / 483   87.8 / 482   87.4 / 480
80    coarse 89.0 / 235   89.2 / 243   89.1 / 226
20    fine   84.9 / 558   85.3 / 537   85.0 / 573
20    coarse 87.4 / 352   87.7 / 360   87.5 / 342
worst        84.9         85.3         85.0
===== ====== ============ ============ ============

The dc return ratio is 39 dB (off loop, coarse range, fast_hot) to 69 dB. The 160 ps rows come from the final check (runtime.rst), with the trim bank on the line: its capacitor, behind 17 kohm, about doubles the line's capacitance below the crossing and adds phase lead near it.

Unit currents in uA, and the range step of the unit leg and of the replica:

================== ======= ========= ========
Figure             tt      slow_cold fast_hot
================== ======= ========= ========
unit_fast_fine     179.6     169.7     187.5
unit_fast_coarse   44.89     42.67     46.77
unit_off_fine      23.93     22.82     24.86
unit_160_fine      35.91     34.17     37.39
unit_d1_fine       35.91     34.17     37.40
unit_80_fine       59.87     56.86     62.37
unit_20_fine       119.79    113.50    124.99
step_fast          4.000     3.977     4.009
step_off           3.996     3.976     3.996
step_160           3.999     3.977     3.994
step_d1            3.999     3.977     3.993
step_80            4.002     3.978     4.015
step_20            4.002     3.982     4.013
replica_step_fast  4.000     4.001     3.998
replica_step_off   3.997     4.002     3.998
replica_step_160   3.999     4.001     3.989
replica_step_80    3.999     4.001     4.003
replica_step_20    3.999     4.000     4.000
step_error_max_pct 0.09      0.59      0.38
================== ======= ========= ========

Group ratios (nominal 0.13333, 0.2, 0.33333 and 0.66667):

=================== ======= ========= ========
Figure              tt      slow_cold fast_hot
=================== ======= ========= ========
ratio_off_fine      0.13328   0.13445   0.13256
ratio_off_coarse    0.13342   0.13449   0.13300
ratio_160_fine      0.19997   0.20136   0.19941
ratio_160_coarse    0.20002   0.20141   0.20017
ratio_80_fine       0.33345   0.33504   0.33263
ratio_80_coarse     0.33332   0.33496   0.33210
ratio_20_fine       0.66712   0.66875   0.66661
ratio_20_coarse     0.66682   0.66802   0.66588
ratio_error_max_pct 0.07      0.87      0.58
=================== ======= ========= ========

Line voltages in volts, fine over coarse (``vbn_d1`` lies on ``vbn_160`` at
code 32):

======== ============= ============= =============
Line     tt            slow_cold     fast_hot
======== ============= ============= =============
vbn_fast 0.512 / 0.376 0.584 / 0.467 0.445 / 0.288
vbn_off  0.334 / 0.264 0.432 / 0.375 0.239 / 0.159
vbn_160  0.360 / 0.282 0.454 / 0.390 0.270 / 0.180
vbn_80   0.399 / 0.307 0.487 / 0.410 0.314 / 0.209
vbn_20   0.464 / 0.348 0.542 / 0.444 0.390 / 0.256
vbk      0.542         0.391         0.712
======== ============= ============= =============

At the operating point the unit legs of ``bias_loop`` give the same steps
as ``bias_char`` at the end of its windows. Its ``step_error_max_pct`` is
0.09 at tt, 0.59 at slow_cold and 0.38 at fast_hot (row range_step, limit
1%, final check of runtime.rst).

The keeper current k is 1.211 uA at tt, 1.082 uA at slow_cold and 1.320 uA
at fast_hot, the same in both ranges.

Settling to 0.1% of the unit current after a range change, in us:

===== ============= ============= =============
Line  tt            slow_cold     fast_hot
      coarse fine   coarse fine   coarse fine
===== ============= ============= =============
fast  2.26   4.12   2.10   4.34   2.84   3.92
off   9.16   4.84   8.72   5.10   8.98   4.74
160   15.98  8.08   15.54  8.38   15.00  7.76
d1    16.24  8.38   15.88  8.74   15.22  8.00
80    5.06   4.28   4.80   4.46   5.02   3.98
20    3.02   4.20   2.90   4.42   3.18   3.98
===== ============= ============= =============

The 160 ps line and D1's line behind it are the slowest in both directions.
The trim bank's capacitor, behind 17 kohm, about doubles the 160 ps line's
capacitance below its loop's crossing (197 kHz fine and 82 kHz coarse at tt,
the loop table above), and D1's line follows through that resistor and
capacitor, 0.2 to 0.4 us later. The offset line comes next into the coarse
range: once MNP_off has let go, it settles linearly with a time constant of
about 1.2 us, the line capacitance over the replica's gm at 0.55 uA. Slow
silicon at 85 C and 1.08 V is slower still: D1's line took 26.78 us into the
coarse range and 11.44 us into the fine range there, and the 160 ps line
26.44 and 11.08 us.

Start-up. From the zero state (supply and reference ramping up from 0 V in
1 us, the trim code held at 32 from the start) every line reaches 0.1% of its
fine current within 12.10 us of the start of the ramp at tt, 12.90 us at
slow_cold and 9.90 us at fast_hot, D1's line last (``startup_*``), and
within 17.84 us at slow silicon, 85 C and 1.08 V. A scratch copy of the deck
with a 20 ns ramp gave the same times, counted from the start of its ramp,
within 0.05 us at tt and at slow silicon, 85 C and 1.08 V. Slower ramps were
not run.

Supply current of the cell and the reference, in uA, and power in the fine
range:

============ ===== ========= ========
Figure       tt    slow_cold fast_hot
============ ===== ========= ========
block_fine   50.60     47.83     53.08
block_coarse 24.17     22.95     25.33
fine, uW     60.7      51.7      70.1
============ ===== ========= ========

At tt the fine range splits into the reference (10 uA), the replicas (35.3
uA), and the divider, k, the PMOS master feed, the detectors, the
common-gate bias and the trim bank at code 32 (5.3 uA together). The delay units themselves draw
current only while their ramps run.

Planted fault
-------------

``tests/faults/range_step_left_on.patch`` ties the gate of MPS_160, the nine
fingers of the 160 ps loop that the coarse range turns off, to the master
gate ``vgp`` in place of ``gp_sw``, so the 160 ps group keeps its fine
current in the coarse range. The ``[[fault]]`` in ``signoff/rostime.toml``
netlists the patched schematic and expects the range_step row to fail. On a
patched copy, ``signoff sim signoff/rostime.toml bias_loop --corner
slow_cold`` printed ``step_160`` 1.000 and ``step_error_max_pct`` 75.0. The
same patch took fsr_ratio to 0.33 to 0.35 in the check of commit b181bf2,
but fsr_ratio misses without it
as well, so sign-off can count no catch there (design_notes.rst, The
range-step fault against fsr_ratio).

Attempts
--------

Each attempt was run with the two commands above at the three corners.

1. MPD_* 0.15u/4u, MND_* 0.25u/8u x 1, MNP_* 0.15u/1u. At fast_hot the
   detector output sat at 58 mV, because MPD_* at 0.4 V source-gate carried
   nearly MND_*'s 66 nA, and each MNP_* took about 20 nA from its line. The
   loop passes that to the replica as an error, which does not scale with the
   range: ``replica_step_off`` 4.073 and ``step_error_max_pct`` 1.88 at
   fast_hot (0.20 at tt, 1.68 at slow_cold). Phase margins were within 0.3
   degrees of the present ones, settling at most 7.2 us.
2. MPD_* 0.15u/8u, MND_* four fingers, MNP_* 0.15u/2u. The
   detector output sits within a few mV of ground, and the replica steps lie
   within 0.11% of 4 at every corner. The weaker pull-down lengthened the
   offset line's settling into the coarse range from 7.2 to 8.5 us.
3. Present cell: a fifth loop for the 160 ps group (D1 to D4), finger counts
   of 15, 2, 3, 5 and 10 (fast, offset, 160, 80 and 20 ps groups, times four
   in the fine range), MN0 at 44 fingers so that the fine LSB lies near 20 ps
   at tt, and MNK at 7 fingers to keep k near 1.2 uA. The tables above are of
   this cell. The offset line settles into the coarse range in 9.1 us at tt,
   inside the 10 us limit with little margin.

Limits
------

Switch copy. The loop holds the replica's step within 0.11% of 4, but the
unit leg's step departs from it at slow_cold (3.977 for the fast group, 0.6%,
with five groups and 44 master fingers; 3.933 at the first sizing) and by up
to 0.38% at fast_hot. MNW_* is one narrow device, 0.17u/0.15u,
while the unit's switch is one 2u/0.13u device, and the two do not drop the
same voltage over the corners (the difference moves the starving device's
drain by 25 mV at tt when the length is 0.13 um). In plain ngspice runs of
the same deck, widths of 0.15 to 0.5 um and lengths of 0.13 to 0.55 um gave
step errors of 0.2% to 2.1% at tt, and the three tried at every corner
(0.3u/0.3u, 0.5u/0.45u, 0.5u/0.55u) gave 2.4% to 3.0% at slow_cold. A replica
switch that is an exact twelfth of the unit's needs the unit's switch drawn
as 12 fingers of the replica's device. The same cause gives the group ratio
errors of up to 2.0% at slow_cold, because the groups' switch drops differ.

Absolute current. The fast unit carries 179.6 uA at tt, 10% above the
nominal 164 uA, because the replica carries more than its share (15.1 uA
against 13.6). MN0's finger count sets this, and it is set for the LSB, not
for the nominal current.

20 ps group resolution. One finger of MP_20 is 1/10 of that group's current,
about 3% of its pair's weight. The group's final ratio will need a finer step
than this.

Mismatch. No mismatch run was made. A single 1u/0.5u replica finger has a
threshold spread of about 5.5 mV, which moves a group's current by several
percent, equally in both ranges, so the group ratios carry it and the range
step does not.

Decoupling area. The five 15.4 pF line capacitors take 50 000 square um.

History
-------

The first cell (``vbn_*`` and ``vbp_*`` lines for two-transition units) was
a plain cascoded mirror with no loop. Every line was the gate of a diode
(MND_*, MPD_*) carrying a copy of ``iref``, with every mirror finger at a
fixed density and the 4:1 step made by switching finger gates at the group
outputs. Its diode currents stepped by 3.99 to 4.00 and its group ratios
were within 0.7% at every corner, and it drew 29.2 uA (35 uW at tt). The
starving devices see the step through their own transfer, which differs from
the diode's in drain voltage and length, so a unit's current stepped by 4.07
to 4.35 over drain voltage and corner. Before that, a first cut that switched
the master diode and copied each line through a plain mirror stepped by only
3.17 to 3.72. The one-transition unit with a keeper needs its starving drain
copied at the mid-ramp voltage, which a diode cannot do, and the replica
loops replaced the mirror.
