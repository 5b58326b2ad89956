Delay unit
==========

The delay unit ``delay_unit`` (``xschem/delay_unit.sch``) is the element of
every delay line. It passes a rising edge from ``in`` to ``out`` through two
current-starved transitions. The first stage pulls the internal node ``x``
down through the switch MN1 and the NMOS starving device MNS, and the second
stage pulls ``out`` up through the switch MP2 and the PMOS starving device
MPS. The starving devices take their gate voltages ``vbn`` and ``vbp`` from
the bias generator, so a unit's delay is meant to follow t(I) = a + b/I, and a
pair of a slow and a fast line of equal length is meant to weigh b(1/I_s -
1/I_f). The range step of the bias generator divides every current by 4, which
should multiply every pair weight by 4.

Re-arm is separate from the timed path. MPR pulls ``x`` to ``vdd`` while
``rearm_b`` is low and MNR pulls ``out`` to ``vss`` while ``rearm`` is high, so
the outputs of a line return low all at once and re-arm does not travel
down the line. MP1 and MN2 are weak keepers that hold ``x`` and ``out`` between re-arm and
the edge.

Ports
-----

========= ========= ==============================================
Port      Direction Description
========= ========= ==============================================
in        input     timed edge, rising
out       output    delayed edge, rising
vbn       input     gate line of MNS
vbp       input     gate line of MPS
rearm     input     re-arm, high while the line is reset
rearm_b   input     complement of ``rearm``
vdd       inout     supply
vss       inout     ground
========= ========= ==============================================

Devices
-------

Sizes are width over length, times the number of fingers. Every device has
the junction areas of the kit model's defaults for its finger count.

====== ============= ========================================================
Device Size          Reason
====== ============= ========================================================
MN1    2u/0.13u      switch of the first stage, short and wide so that MNS
                     sets the current
MNS    10u/1u, 4 f.  NMOS starving device, L of 1 um against the spread of dL
MP2    4u/0.13u      switch of the second stage
MPS    20u/1u, 4 f.  PMOS starving device, twice the NMOS width for mobility
MP1    0.15u/3u      keeper on ``x``, gate ``in``
MN2    0.15u/3u      keeper on ``out``, gate ``x``
MPR    1u/0.13u      re-arm pull-up of ``x``, wins over the starved stack
MNR    0.5u/0.13u    re-arm pull-down of ``out``
====== ============= ========================================================

The switch and re-arm sizes are the first-cut choice. MN1 and MP2 see the
starved ramps through their thresholds, and with 0.26 and 0.52 um^2 of gate
they are below the 1 um^2 that mismatch asks for (see Mismatch).

Results
-------

The figures come from ``signoff sim CONFIG pair --corner CORNER`` with
``benches/pair.sp`` listed in CONFIG as bench ``pair`` and the netlists from
``make build/xschem/delay_unit.spice build/xschem/bias_gen.spice``. The deck
times the middle unit of three in each group, with a starved edge at its
input and a unit at its output, against the middle unit of the fast group.
Times are in ps.

================== ====== ========= ========
Figure             tt     slow_cold fast_hot
================== ====== ========= ========
unit_fast_fine     111.6  152.8     85.3
pair80_fine        115.3  120.2     96.5
pair20_fine        22.5   23.0      21.3
pair_off_fine      505.0  602.2     407.9
unit_fast_coarse   288.5  348.4     230.3
pair80_coarse      526.8  659.2     422.7
pair20_coarse      129.4  160.1     102.4
pair_off_coarse    2256   2723      1874
ratio80            4.568  5.483     4.381
ratio20            5.760  6.947     4.803
================== ====== ========= ========

The unit does not meet its targets. Both ratios must lie within 2% of 4 at
every corner, the fast unit must take no more than about 100 ps at tt in the
fine range, and pair80 must be 80 ps at tt within 5%. ``ratio20`` is the most
sensitive figure, because a 20 ps pair is half of a fast unit's b/I term and
an error in t(I) appears about three times larger in it than in a unit. It
also depends on the time step: the same deck with a 10 ps step in place of
20 ps gives 5.675 at tt.

Re-arm and energy, measured on the middle unit of each group with its own
supply, from ``rearm`` crossing vdd/2 to ``x`` at 90% and ``out`` at 10% of
the supply, and energy over one edge and one re-arm:

======================== ====== ========= ========
Figure                   tt     slow_cold fast_hot
======================== ====== ========= ========
re-arm, worst group (ps) 229    319       191
energy, highest (fJ)     79     57        106
energy, lowest (fJ)      70     49        96
======================== ====== ========= ========

The highest energy belongs to the fast group in the fine range, the lowest to
the offset group (80 ps group at fast_hot) in the coarse range.

Scaling error
-------------

The departure from 1/I was split into three parts, each measured at the
three corners with the present unit unless stated otherwise.

Copy of the bias. The diodes MND_* and MPD_* have other lengths than MNS and
MPS (2.7 um and 3 um against 1 um), so the exact 4:1 at the diodes reaches the
starving devices as 3.87 to 4.35, depending on drain voltage and corner (see
bias_gen.rst). Feeding the unit from diodes that are one finger of MNS and
MPS, driven by ideal currents of exactly a quarter of the unit current with an
exact 4:1 step, gives the unit alone:

============ ====== ========= ========
Figure       tt     slow_cold fast_hot
============ ====== ========= ========
ratio80      4.194  5.014     3.845
ratio20      5.365  6.041     4.337
============ ====== ========= ========

The copy therefore adds 9% to ``ratio80`` at tt and slow_cold and 14% at
fast_hot. The unit alone is still 4% to 25% off.

Switch and ramp. With MNS and MPS replaced by ideal current sources that
follow the line exactly, ``ratio80`` is 3.46 (tt), 3.60 (slow_cold) and 3.21
(fast_hot). A stage's ramp starts when the input ramp has risen far enough for
the switch to carry I, and that point is the switch's gate voltage at I plus
the saturation voltage of the starving device, both of which grow with I. At
tt, with ideal sources and no keepers, ``x`` leaves ``vdd`` when the input
has reached 0.89 V in the fast fine case and 0.72 V in the fast coarse case. The input is itself a starved ramp, so the
shift costs time in proportion to 1/I, and the effect lengthens the
high-current delays.

Starving device charge. With an exact copy, shortening MNS and MPS at
constant W/L moves ``ratio80`` towards the ideal-source figures:

========== ====== ========= ========
MNS length tt     slow_cold fast_hot
========== ====== ========= ========
1 um       4.194  5.014     3.845
0.5 um     3.661  4.070     3.419
0.25 um    3.487  3.868     3.277
0.13 um    3.536  3.886     3.301
========== ====== ========= ========

At L = 1 um each starving device has about 10 um^2 of gate. When the switch
closes, MNS leaves the linear region and the node between switch and starving
device charges from ``x``, and both charges depend on the overdrive at I. This
adds 17% to 29% to the ratio and is the largest single term. It opposes the
switch term, which is why the present unit lands above 4 at tt and fast_hot
and far above at slow_cold, where it dominates.

Attempts
--------

Each attempt below was run at the three corners. Figures are ``ratio80`` and
``ratio20`` at tt, slow_cold and fast_hot. Attempts 2 to 10 use the exact
copy described above unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 44

   * - No.
     - Change and reason
     - Figures
     - Result and cause
   * - 1
     - Present unit and bias generator.
     - 4.57, 5.48, 4.38 / 5.76, 6.95, 4.80
     - Starving charge and copy error outweigh the switch term.
   * - 2
     - Keepers MP1 and MN2 removed, against their fight and their gate load
       (0.45 um^2 each, about 60 ps of the fast unit with ideal sources).
     - 4.87, 5.61, 4.87 / 7.01, 6.88, 6.72
     - pair80 falls to 16 to 43 ps. Without MN2, ``out`` is pushed below
       ``vss`` and the charge shared from the starving device's node carries
       ``x`` most of the way, so t(I) flattens.
   * - 3
     - MNS and MPS with 2 or 8 fingers instead of 4, to change the shared
       drain capacitance (keepers removed).
     - 5.13, 5.82, 5.00 (2 fingers); 4.76, 5.38, 4.85 (8 fingers)
     - The finger count changes little. The charge is the channel's, not the
       drain junction's.
   * - 4
     - MN1 and MP2 at 1u/2u and 8u/16u instead of 2u/4u, for a switch
       turn-on point less dependent on I (short starving devices).
     - tt 3.61 (1u/2u) and 3.51 (8u/16u) against 3.54
     - The switch overdrive is not the main part of the switch term. The
       saturation voltage of the starving device adds to it.
   * - 5
     - Switch next to the rail, starving device next to the output, to
       remove the charge shared into the switch node.
     - 2.74, 3.16, 2.52 / 2.81, 3.40, 2.55; fast unit 710 ps
     - MNS is off between edges, and its channel forms at switch-on with
       electrons drawn from ``x``, which was seen to rise 0.3 V above
       ``vdd`` before it falls.
   * - 6
     - Capacitors of 3 to 10 fF from ``in`` to ``x`` and from ``x`` to
       ``out`` (ideal sources), so that the input ramp holds ``x`` until the
       input is complete.
     - tt 3.16 to 3.69 / 3.01 to 3.62
     - No improvement, and the fast unit grows to 120 to 330 ps.
   * - 7
     - Input-driven holders of 1u and 2u in place of the keepers (ideal
       sources), whose release point falls with I and opposes the switch.
     - stage 1: 4.10, 3.51, 4.53; both: 4.46, 3.48, 5.09
     - The compensation does not track. At slow_cold the supply is close to
       the sum of the thresholds, switch and holder do not overlap, and the
       switch term stays.
   * - 8
     - Second stage released by an NMOS holder matched to MN1, with an
       NMOS pass device on ``in`` that enables MPS before ``x`` falls, so that
       the same device type sets both thresholds with opposite signs.
     - short starving devices: 3.84, 4.30, 3.95 / 3.92, 4.78, 4.15
     - Best of all attempts, still 8% off at slow_cold. With 1 um starving
       devices the error is 20% or more and the fast unit takes 130 to 570
       ps.
   * - 9
     - 79 combinations of switch, keeper and starving sizes and of the two
       stage orders in both families above.
     - best worst case 18%
     - No point within 2%. r80 and r20 do not move together, because the
       starving charge and the switch term have different dependence on I.
   * - 10
     - Bias generator diodes as replicas of one starving finger (MND_*
       0.208u/1u, MPD_* 0.513u/1u) with MNS and MPS split into 48 and 39
       fingers of the same width, real bias generator.
     - 4.52, 5.36, 4.15 / 5.89, 6.11, 5.04; pair80 92 ps
     - The copy error is only partly removed (narrow fingers, drain voltage
       of the unit against the diode's), and the unit's own error remains.
       With 60 and 49 fingers ``ratio80`` rises to 4.91 at tt and pair80
       falls to 59 ps.

No attempt met the 2% bar at all three corners, so the present schematic and
the bias generator are unchanged.

Mismatch
--------

The mismatch run uses the kit's mismatch models (``mos_tt_mismatch``) with
``.option seed=N`` for N = 1 to 30:

.. code-block:: text

   signoff sim CONFIG pair --corner tt --samples 30

================================== ======
Figure (30 seeds, standard dev.)   ps
================================== ======
pair80_fine                        7.95
unit_fast_fine                     3.02
pair20_fine                        4.41
================================== ======

These figures include the bias generator, whose own mismatch moves every
unit of a group alike. A deck with four fast and four 80 ps chains on one bias
generator, seeds 1 to 30, separates the local part: 2.05 ps for a fast unit
(1.8%), 4.17 ps for an 80 ps group unit (1.9%) and 4.86 ps for one 80 ps pair.
The budget is about 0.45 ps for an 80 ps pair, so the present unit exceeds it
by a factor of ten. The contributions were not separated. From the kit's
threshold mismatch, a starving device of 10 um^2 in moderate inversion is
estimated to copy its line with about 1.5% of current spread, and the
switches see the slow ramps through 0.26 and 0.52 um^2 of gate.

Limits
------

None of the attempts removed the three terms one by one, and the
measurements point to the following reasons. The switch term needs either a
fast edge at the switch, which a unit of two starved transitions does not
have, or a holder that releases against the starving current, and a holder
only tracks the switch where the supply clears the sum of the NMOS and PMOS
thresholds with margin. The charge term scales with the starving gate area,
which a length of 1 um fixes at about 10 um^2 for the fast current, and the
mismatch budget asks for a larger area still. Meeting both the 2% ratio and
the 0.45 ps budget needs one of these constraints to change, for example a
lower fast current with smaller node capacitance, a steered starving current
that flows while the line is armed, or a range step made by other means than
current.
