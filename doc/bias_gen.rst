Bias generator
==============

The bias generator ``bias_gen`` (``xschem/bias_gen.sch``) sets the gate
voltages of the starving devices in the delay lines. Each of the four groups
of delay units has a pair of lines, ``vbn_*`` for the NMOS starving devices
and ``vbp_*`` for the PMOS ones. Each line is the gate of a diode (MND_* or
MPD_*) whose current is a copy of the 10 uA reference, and the range input
divides every copy by exactly 4.

The range is set by finger count at the group outputs, not at the master.
Every mirror finger in the cell is the same device (1 um by 16 um for NMOS,
0.5 um by 8 um for PMOS) and carries the same current in both ranges, 0.125
uA for NMOS and 0.1 uA for PMOS. A group with count n has n fingers that are
always on and 3n fingers whose gates are switched, to the mirror gate line in
the fine range and to the rail in the coarse range. No gate voltage and no
finger current density changes with the range, and the gate switches carry
no DC current.

Every mirror is cascoded, the master included. Each output has a cascode with
its own finger count and the same gate switching, so the cascode's current
density is constant as well, and the mirror drains sit at the master's drain
voltage in both ranges (at fast_hot the master cascode leaves saturation, see
Limits). The cascode gates are driven from ``vcn``
and ``vcp``, which hold the mirror drains about 0.13 V (slow_cold) to 0.22 V
(fast_hot) from their rail. That is low enough for the fast group's stack to
fit under ``vbp_fast``, which is 0.237 V at slow_cold in the fine range.

The current paths are the following:

- The NMOS master MN0 (80 fingers) takes ``iref`` through its cascode MNC0.
  The reference node is the NMOS gate line, in the low-voltage cascode
  connection.
- The NMOS group outputs (MN_*, MNS_* with cascodes MNC_*, MNSC_*) sink the
  current of MPD_*, which sets ``vbp_*``.
- Eight NMOS fingers (MNF, MNFC) feed 1 uA into the PMOS master MP0 (10
  fingers) and its cascode MPC0, whose drain is the PMOS gate line ``vgp``.
- The PMOS group outputs (MP_*, MPS_* with cascodes MPC_*, MPSC_*) source the
  current of MND_*, which sets ``vbn_*``.

``vbn_*`` is therefore not a copy of ``vbp_*``. Both lines of a group are one
cascoded mirror away from their master.

The cascode bias is taken from the reference without a loop. MNB (4 NMOS
fingers on the gate line) pulls 0.5 uA through the PMOS diode MPB, which
gives ``vcp``. MPBC copies that current into the long NMOS diode MNBD, which
gives ``vcn``. The chain starts at ``iref``, so it has no zero-current state
and needs no start-up circuit.

The inverter MPI, MNI makes ``coarse_b``. Four transmission gates connect the
switched gate lines ``gn_sw``, ``cn_sw``, ``gp_sw`` and ``cp_sw`` to ``iref``,
``vcn``, ``vgp`` and ``vcp`` in the fine range, and in the coarse range MNR_*
and MPR_* hold them at the rail. In the coarse range MPU_* also pull the
middle node of each switched NMOS stack (``bn_*``) to ``vdd``, which leaves
the off cascode with its gate 0.45 V or more below both of its terminals.
This is needed because an lv NMOS finger carries about 1 nA at zero gate
voltage at fast_hot. Without MPU_* the off stacks add about 2.3% to the
coarse currents at fast_hot, and the step of the fast group's MPD current
falls to 3.90. The PMOS stacks leak far less and have no such device.

Each line has a 2 pF MIM capacitor to its own rail (``vbn_*`` to ``vss``,
``vbp_*`` to ``vdd``), with the line on the top plate so that the bottom
plate's parasitic capacitance sits on the rail.

Ports
-----

========== ========= ==================================================
Port       Direction Description
========== ========= ==================================================
iref       input     reference current into the pin, 10 uA
coarse     input     range select, 1 for coarse (logic level)
vbn_fast   output    NMOS gate line, fast lines and equalizers
vbp_fast   output    PMOS gate line, fast lines and equalizers
vbn_off    output    NMOS gate line, D0 slow line
vbp_off    output    PMOS gate line, D0 slow line
vbn_80     output    NMOS gate line, D1 to D5 slow lines
vbp_80     output    PMOS gate line, D1 to D5 slow lines
vbn_20     output    NMOS gate line, D6 and D7 slow lines
vbp_20     output    PMOS gate line, D6 and D7 slow lines
vdd        inout     supply
vss        inout     ground
========== ========= ==================================================

Groups
------

Currents are nominal, in uA, fine range over coarse range.

======= ===== ======= ============= ============= ==============
Group   Count Fingers MPD_* current MND_* current Starving units
======= ===== ======= ============= ============= ==============
fast    9     36 / 9  4.5 / 1.125   3.6 / 0.9     about 50
off     1     4 / 1   0.5 / 0.125   0.4 / 0.1     8
80      3     12 / 3  1.5 / 0.375   1.2 / 0.3     31
20      6     24 / 6  3.0 / 0.75    2.4 / 0.6     3
======= ===== ======= ============= ============= ==============

The count of the 20 ps group sits in the finger count (and width) of its
eight stack devices: MN_20, MNC_20, MP_20 and MPC_20 have n fingers, and
MNS_20, MNSC_20, MPS_20 and MPSC_20 have 3n. A trim changes these eight and
nothing else.

Devices
-------

All devices are ``sg13_lv_nmos`` or ``sg13_lv_pmos`` with the junction areas
of the kit model's defaults for their finger count. Sizes are width over
length of one finger, times the number of fingers.

=================== ===================== =====================================================
Device              Size                  Reason
=================== ===================== =====================================================
MN0                 1u/16u x 80           master, 0.125 uA a finger in weak inversion, gate
                                          line 0.29 V at tt
MNC0                1u/4u x 80            master cascode, same finger as the output cascodes
MN_*, MNS_*         1u/16u x n, x 3n      output fingers, whose current moves 0.3 to 0.7%
                                          per 10 mV of drain voltage (1 to 4% for a
                                          0.3u/16u finger in moderate inversion)
MNC_*, MNSC_*       1u/4u x n, x 3n       low vdss (0.097 V at slow_cold) for the fast stack
                                          under vbp_fast, and small gate area because the
                                          switched gates draw their charge from vcn (2u/16u
                                          cascodes on a 0.1 uA bias took over 25 us to
                                          return to fine)
MPU_*               0.15u/2u              lifts bn_* in the coarse range against leakage
MNB                 1u/16u x 4            0.5 uA for the cascode bias
MPB, MPBC           0.4u/4u               vcp diode and its copy, PMOS mirror drains 0.19 to
                                          0.24 V below vdd
MNBD                1u/18u                vcn diode, whose gate voltage falls more slowly
                                          with temperature than the cascodes', so the NMOS
                                          mirror drains sit at 0.125 V cold and 0.217 V hot
MNF, MNFC           1u/16u, 1u/4u x 8     1 uA feed for the PMOS master, large against the
                                          gate current of the switched PMOS fingers (about
                                          0.5 nA at fast_hot, fine range only)
MP0, MPC0           0.5u/8u, 0.5u/2u x 10 PMOS master, 0.1 uA a finger
MP_*, MPS_*         0.5u/8u x n, x 3n     PMOS output fingers
MPC_*, MPSC_*       0.5u/2u x n, x 3n     PMOS cascodes
MPD_*               1.34u/3u              W/L for 176 uA in a fast starving PMOS at tt,
                                          L 3 um for a starving step at 0.6 V of 4.06 to
                                          4.12 over the corners (3.85 to 4.08 with L 1 um)
MND_*               0.49u/2.7u            W/L for 173 uA in a fast starving NMOS at tt,
                                          L 2.7 um for 172 to 176 uA over the corners
                                          (149 to 234 uA with L 1 um)
MPI, MNI            1u, 0.5u / 0.13u      coarse_b
MNT_*, MPT_*        0.3u/0.5u             gate switches, no DC current, L 0.5 um for low
                                          leakage when hot
MNR_GN, MNR_CN      0.3u/0.5u             switched NMOS gates to vss in the coarse range
MPR_GP, MPR_CP      0.3u/0.5u             switched PMOS gates to vdd in the coarse range
CP_*, CN_*          ``cap_cmim`` 36u/36u  about 2 pF of line decoupling
=================== ===================== =====================================================

The NMOS density is 0.125 uA and the PMOS density 0.1 uA because the
``vbp_*`` lines settle slowest (31 PMOS gates on ``vbp_80``). With 0.1 uA
NMOS fingers, ``vbp_80`` took 12.4 us to settle into the coarse range at tt.

The nominal supply current in the fine range is the reference (10 uA), the
NMOS outputs (9.5 uA), the PMOS outputs (7.6 uA), the PMOS master feed (1
uA) and the cascode bias (1 uA), 29.1 uA in all. In the coarse range the
outputs take a quarter, and the total is 16.3 uA.

Testbench
---------

``benches/bias_char.sp`` feeds 10 uA into ``iref`` from an ideal source and
drives ``coarse`` through two ``sg13g2_inv_1``. Each line drives the starving
devices of its group, one device with ``m`` set to the unit count, with the
drains held at vdd/2. Three of the 50 fast units are separate devices with
their drains held at 0.4, 0.6 and 0.8 V. The loads, drivers and reference
have supplies of their own, so ``block_*`` is the current of the cell plus
the reference.

The transient runs 30 us in the fine range, 30 us in the coarse range and 30
us in the fine range again. Values are read at the end of each window. The
diode currents are read from MND_* and MPD_* and the cascode bias points from
the cascodes, by device name, so the deck needs the schematic netlist. The
figures are the following:

- ``step_*_n`` and ``step_*_p`` are the fine over the coarse current of MND_*
  and MPD_*, and ``step_error_max_pct`` is the largest deviation from 4.
- ``ratio_*`` are group diode currents over the fast group's, and
  ``ratio_error_max_pct`` is the largest deviation from the count ratio.
- ``starve_*`` and ``map_*`` are currents of one starving unit.
- ``settle_*`` is the last time after a range change at which a line's
  starving current lies outside 0.1% of its settled value.
- ``repeat_*_ppm`` compares the fine currents at 30 us and at 90 us.
- ``casc_margin_*_mv`` is the smallest drain-source voltage above the kit
  model's saturation voltage (vdss) over the output, feed and PMOS master
  cascodes, switched cascodes in the fine range only.
  ``master_casc_margin_mv`` is the same for MNC0.

The figures below were made with ``signoff sim CONFIG bias_char --corner
CORNER --schematic``, with CONFIG listing the deck as bench ``bias_char`` and
the netlist from ``make build/xschem/bias_gen.spice``. A plain ngspice 45
batch run of the same deck, with the corner's ``.lib`` lines, ``.temp`` and
``.param vdd`` placed after the title line and the netlist and standard cells
included, gives the same values.

Results
-------

Range step, diode current in the fine range over the coarse range:

==================== ====== ========= ========
Figure               tt     slow_cold fast_hot
==================== ====== ========= ========
step_fast_n          3.9980 3.9990    3.9915
step_fast_p          3.9914 3.9883    3.9885
step_off_n           3.9987 3.9993    3.9943
step_off_p           3.9980 3.9971    3.9961
step_80_n            3.9985 3.9992    3.9937
step_80_p            3.9968 3.9949    3.9959
step_20_n            3.9986 3.9990    3.9952
step_20_p            3.9937 3.9911    3.9935
step_error_max_pct   0.215  0.292     0.288
==================== ====== ========= ========

Group ratios (nominal 0.11111, 0.33333 and 0.66667):

==================== ======= ========= ========
Figure               tt      slow_cold fast_hot
==================== ======= ========= ========
ratio_off_n_fine     0.11118 0.11114   0.11136
ratio_off_n_coarse   0.11116 0.11113   0.11128
ratio_off_p_fine     0.11158 0.11158   0.11190
ratio_off_p_coarse   0.11139 0.11134   0.11168
ratio_80_n_fine      0.33345 0.33339   0.33381
ratio_80_n_coarse    0.33341 0.33336   0.33363
ratio_80_p_fine      0.33419 0.33426   0.33472
ratio_80_p_coarse    0.33374 0.33371   0.33410
ratio_20_n_fine      0.66704 0.66679   0.66812
ratio_20_n_coarse    0.66694 0.66677   0.66750
ratio_20_p_fine      0.66842 0.66785   0.67077
ratio_20_p_coarse    0.66803 0.66739   0.66993
ratio_error_max_pct  0.421   0.426     0.706
==================== ======= ========= ========

Currents in uA, one starving unit with its drain at vdd/2, and supply:

======================== ====== ========= ========
Figure                   tt     slow_cold fast_hot
======================== ====== ========= ========
mnd_fast_fine_ua         3.609  3.605     3.633
mpd_fast_fine_ua         4.495  4.489     4.518
starve_n_fast_fine_ua    173.5  173.5     174.4
starve_n_fast_coarse_ua  41.10  41.08     41.40
starve_p_fast_fine_ua    175.9  173.7     179.1
starve_p_fast_coarse_ua  43.13  42.71     43.53
starve_n_off_fine_ua     17.64  17.49     17.82
starve_p_off_fine_ua     18.77  18.61     18.88
starve_n_80_fine_ua      55.47  55.51     55.81
starve_p_80_fine_ua      57.90  57.26     58.61
starve_n_20_fine_ua      114.1  114.2     114.8
starve_p_20_fine_ua      117.2  115.6     119.4
block_fine_ua            29.23  29.19     29.38
block_coarse_ua          16.39  16.37     16.56
block_fine_uw            35.07  31.52     38.79
======================== ====== ========= ========

``repeat_*_ppm`` is below 0.1 ppm at every corner.

Settling times to 0.1%, in us, into the coarse range and back into the fine
range:

========= ============= ============= =============
Line      tt            slow_cold     fast_hot
          coarse fine   coarse fine   coarse fine
========= ============= ============= =============
vbn_fast  4.30   2.92   3.72   2.72   4.78   3.06
vbp_fast  8.44   4.42   7.46   3.74   9.14   4.84
vbn_off   7.40   3.90   6.62   3.66   7.80   4.02
vbp_off   9.16   4.22   8.32   3.72   9.54   4.38
vbn_80    5.74   3.50   5.08   3.24   6.28   3.72
vbp_80    10.18  5.10   9.10   4.44   10.90  5.52
vbn_20    2.14   2.14   1.96   2.22   2.22   2.16
vbp_20    2.48   1.86   2.32   1.80   2.50   2.62
========= ============= ============= =============

Line voltages in volts, fine range over coarse range:

========= ============= ============= =============
Line      tt            slow_cold     fast_hot
========= ============= ============= =============
vbn_fast  0.570 / 0.392 0.609 / 0.460 0.534 / 0.326
vbp_fast  0.379 / 0.625 0.237 / 0.452 0.541 / 0.812
vbn_off   0.326 / 0.248 0.405 / 0.341 0.250 / 0.159
vbp_off   0.711 / 0.807 0.526 / 0.609 0.906 / 1.014
vbn_80    0.420 / 0.307 0.484 / 0.389 0.360 / 0.227
vbp_80    0.587 / 0.735 0.418 / 0.547 0.770 / 0.933
vbn_20    0.506 / 0.356 0.556 / 0.431 0.460 / 0.285
vbp_20    0.469 / 0.672 0.316 / 0.492 0.639 / 0.863
========= ============= ============= =============

Cascode saturation margins in mV:

======================== ====== ========= ========
Figure                   tt     slow_cold fast_hot
======================== ====== ========= ========
casc_margin_fine_mv      86.8   15.1      37.4
casc_margin_coarse_mv    158.0  227.0     37.4
master_casc_margin_mv    0.3    131.0     -108.2
======================== ====== ========= ========

At slow_cold the smallest margin belongs to the fast group's NMOS cascodes in
the fine range, with 0.112 V across them against a vdss of 0.097 V. The
mirror fingers under them sit 4 mV above their own vdss.

Starving current map
--------------------

One fast-group unit with its drain held at 0.4, 0.6 and 0.8 V, in uA. These
figures describe the delay unit rather than this cell.

=========== ============= ============= ============= ===== ========= ========
Device,     tt            slow_cold     fast_hot      Step
drain       fine / coarse fine / coarse fine / coarse tt    slow_cold fast_hot
=========== ============= ============= ============= ===== ========= ========
NMOS 0.4 V  165.5 / 38.08 167.2 / 38.63 164.8 / 37.95 4.346 4.329     4.342
NMOS 0.6 V  173.5 / 41.10 175.9 / 42.06 172.5 / 40.67 4.221 4.183     4.241
NMOS 0.8 V  179.8 / 43.71 183.1 / 45.02 178.3 / 42.99 4.115 4.066     4.147
PMOS 0.4 V  178.1 / 43.63 175.6 / 43.17 181.3 / 44.05 4.081 4.066     4.116
PMOS 0.6 V  175.9 / 43.13 172.5 / 42.46 179.7 / 43.67 4.079 4.063     4.116
PMOS 0.8 V  169.9 / 42.35 159.2 / 41.16 176.4 / 43.13 4.011 3.868     4.091
=========== ============= ============= ============= ===== ========= ========

The starving devices see the exact 4:1 of the diodes through their own
transfer, which differs from the diode's (other drain voltage, other
length). The diode lengths were chosen for a relation that holds over the
corners rather than for a step of 4 at tt. With L = 1.3 um, MND_* gives a
starving step of 4.01 at tt and 0.6 V, but 3.63 at slow_cold and 4.35 at
fast_hot. For the same reason the starving NMOS current of the offset group
is about 9% below its share of the fast group's at every corner (17.6 uA
against 19.3 uA at tt).

Limits
------

Residual step error. The NMOS mirror drains still move by 5 to 6 mV between
the ranges, because an lv NMOS cascode at 0.125 uA has an intrinsic gain of
only 30 to 50. This leaves up to 0.3% on the NMOS outputs (``step_*_p``).
The same drain shift between groups, whose diode voltages differ by up to
0.37 V, gives the ratio errors of up to 0.7% at fast_hot. On the PMOS
outputs about 0.1% comes from the gate current of the 50 starving NMOS
devices, which draw 0.2% of the fine current of ``vbn_fast`` at fast_hot and
0.1% of the coarse current.

Master cascode. At fast_hot the NMOS gate line is at 0.228 V, below the
mirror drain voltage plus the vdss of MNC0, so MNC0 works in its linear
region and the master's drain sits at 0.185 V against 0.217 V at the
outputs. The copies then run 0.4 to 0.9% above their nominal share of
``iref``. Steps and group ratios do not depend on the master, because its
conditions are the same in both ranges. At tt MNC0 is at the edge of
saturation.

Headroom at slow_cold. In the fine range ``vbp_fast`` is 0.237 V and holds a
mirror finger and its cascode with 19 mV to spare (4 mV on the finger, 15 mV
on the cascode). A larger fast starving current or a lower supply takes this
stack out of saturation first.

Settling. Going into the coarse range, ``vbp_80`` is the slowest line,
10.2 us at tt and 10.9 us at fast_hot. It is set by the transconductance of
MPD_80 at 0.375 uA against 31 PMOS gates and the 2 pF capacitor.

Mismatch. The corner figures have no mismatch. With the kit's mismatch
models, ten fixed seeds at tt (the same command with ``--samples 10``) give a
step standard deviation of 0.3% to 1.2% (0.5% for the fast group, 1.2% for
the offset group) and a largest step error of 2.0%, and group ratio errors
up to 2.6%. The spread comes from the matching of the always-on and switched
fingers in weak inversion. Halving it takes four times the finger area.

First cut
---------

The first cut switched the master diode between 10 fingers (fine) and 40
(coarse), copied it into each group through a plain NMOS whose drain was
``vbp_*``, and copied ``vbp_*`` through a plain PMOS into ``vbn_*``. Its step
was 3.17 to 3.72 and its group ratios were off by up to 16% (0.129 for the
offset group against 1/9).

Every copy ran at a drain voltage other than that of the device it copied,
and the difference changed with the range. The master's drain was its own
gate (0.33 V fine, 0.25 V coarse at tt), while the fast group's mirror drain
was ``vbp_fast`` (0.39 V fine, 0.61 V coarse). At 1 uA a 1 um by 2 um finger
carries 11% more at 0.6 V than at its gate voltage, and 3.4% more even at
L = 16 um.

The present cell keeps the master and every finger density fixed, switches
finger count at the outputs, cascodes every copy to a fixed drain voltage,
and takes ``vbn_*`` from a PMOS master instead of from ``vbp_*``.
