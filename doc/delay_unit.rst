Delay unit
==========

The delay unit ``delay_unit`` (``xschem/delay_unit.sch``) is the element of
every delay line. It passes a rising edge from ``in`` to ``out`` through one
current-starved transition. The sharp input edge turns on the switch MN1,
which discharges the timed node ``x`` through the NMOS starving device MNS on
``vbn``. A detector of three inverters in a row (MPD1/MND1, MPD2/MND2 and the
output inverter MPO/MNO) senses ``x`` and gives the next unit a rising edge
whose shape does not depend on the ramp, so a unit's delay follows
t(I) = a + b/I and a pair of a slow and a fast line weighs b(1/I_s - 1/I_f).

The keeper MPK, a PMOS current source on ``vbk``, feeds ``x`` through the
switch MPKS. Its current k opposes the ramp, so the delay becomes about
C·ΔV/(I - k), which lengthens the low-current delays more and centres the
coarse-to-fine ratio. k takes no range step. MPKS is gated by the first
detector inverter, so the keeper turns off once the detector trips and costs
no current after the edge. While the line waits armed, the keeper holds
``x`` high against leakage.

Re-arm precharges ``x`` through MPR while ``rearm_b`` is low, unstarved. The
detector then returns ``out`` low by itself. A unit whose input is still high
when re-arm starts holds ``x`` low, because MPR does not win over a
fast-group starving current at slow_cold, so re-arm runs down a line one unit
after another, about 0.3 ns a unit at slow_cold (design_notes.rst). The
longest line, D0's ten units, is armed again within the 10 ns that the host
holds ``rearm``.

Ports
-----

========= ========= ==============================================
Port      Direction Description
========= ========= ==============================================
in        input     timed edge, rising, one switch gate (2u/0.13u)
out       output    delayed edge, rising
x         inout     timed node, for lsb_stage's charge capacitors; open elsewhere
vbn       input     gate line of the starving device MNS
vbk       input     gate line of the keeper source MPK, no range step
rearm_b   input     low while the line is re-armed
vdd       inout     supply
vss       inout     ground
========= ========= ==============================================

Devices
-------

Sizes are width over length. Every device has the junction areas of its
finger count (outer diffusion 0.34 um, inner 0.38 um, source outside).

====== ================== ====================================================
Device Size               Reason
====== ================== ====================================================
MN1    2u/0.13u           switch, the unit's whole input load
MNS    12u/0.5u, 12 f.    starving device, fingers of 1u/0.5u as the bias
                          replica's finger, so a group's vbn copies exactly
MPR    1u/0.13u           re-arm pull-up of ``x``, unstarved
MPD1   4u/0.13u           first detector inverter, sees the ramp; strong so
                          the trip sits high, and its gate holds most of the
                          timed charge
MND1   1u/0.13u           first detector inverter, weak pull-down for re-arm
MPD2   0.5u/0.13u         second inverter, re-arm only
MND2   2u/0.13u           second inverter, timed fall of ``d2``
MPO    2u/0.13u           output inverter, the edge of every line
MNO    1u/0.13u           output inverter, re-arm
MPK    0.5u/2u            keeper source, copied by the diode on ``vbk``
MPKS   0.5u/0.13u         keeper switch, off once the detector trips
====== ================== ====================================================

The unit has eleven devices and no capacitor. The detector's gate
(MPD1 and MND1, 0.65 um^2) and the junctions on ``x`` already hold more
charge than the 80 ps pair allows at a fast current the switch can carry
(see Limits). The timed charge, taken as b = pair80·I_f/2, is 7.9 fC at tt.
A cap_cmim of the smallest size (1.14u by 1.14u) added 1.5 fC and made
pair80 99 ps at the same current.

Bias
----

The pair bench below biases the unit through ideal replicas. In the
converter, bias_gen sets five groups (fast, offset at I_f/7.5, 160 ps at
I_f/5, 80 ps at I_f/3 and 20 ps at 2I_f/3) with I_f near 180 uA at tt and k
near 1.2 uA (bias_gen.rst), and the model bench weighs the pairs there.

Every group's ``vbn`` in the pair bench comes from a replica of one starving finger (1u/0.5u)
under a switch held on (2u/0.13u), whose drain is held at 0.7·VDD. The
replica carries I_group/M with M = 12. ``vbk`` is the gate of a diode copy of
MPK carrying k.

========== =========================== ===========
Group      Current (fine)              Value
========== =========================== ===========
fast       I_f                         190 uA
offset     I_f/9                       21.1 uA
80 ps      I_f/3                       63.3 uA
20 ps      0.672·I_f                   127.7 uA
keeper     k, both ranges              1.4 uA
========== =========================== ===========

Every group current is divided by exactly 4 in the coarse range. The 20 ps
group's share of 0.672 was set from the measured t(I) at tt, where 2/3 gave a
group ratio of 0.257. The group ratio moves by about 3% for each 1% of share.

Results
-------

``benches/pair.sp`` is listed in ``signoff/rostime.toml`` as bench ``pair``
and carries its own fixture bias (ideal currents into the replicas above,
with a bounded high-gain amplifier driving each ``vbn``). A rising edge from
kit inverters drives three units of each group in a row, and the middle unit
is timed against the middle fast unit, in the fine range and in the coarse
range, with the input edge arriving after ``rearm_b`` has risen. The bench
parameters are ``ifast``, ``fingers``, ``keep`` and ``share20``.

.. code-block:: text

   make all
   signoff sim signoff/rostime.toml pair --corner CORNER

Times are in ps, rise times 20 to 80% of ``out``.

=================== ====== ========= ========
Figure              tt     slow_cold fast_hot
=================== ====== ========= ========
unit_fast_fine      108.7  152.1     83.9
pair80_fine         82.7   98.0      73.2
pair20_fine         20.75  21.16     18.46
pair_off_fine       323.2  393.4     302.5
unit_fast_coarse    232.7  301.3     195.0
pair80_coarse       315.1  383.1     308.3
pair20_coarse       77.2   96.2      72.2
pair_off_coarse     1380   1568      1429
ratio80             3.812  3.910     4.214
ratio20             3.719  4.547     3.911
group_20_80_fine    0.251  0.216     0.252
rise, fast, fine    19.8   26.9      15.3
rise, 80 ps, fine   20.3   27.1      16.4
rise, 80 ps, coarse 27.6   31.1      25.8
=================== ====== ========= ========

pair80 is 3% above 80 ps and the 20 ps pair is a quarter of it within 0.5%
at tt. ``ratio80`` lies within 3.8 to 4.2 at tt and slow_cold and 0.3% above
4.2 at fast_hot. ``ratio20`` misses at tt (3.72) and at slow_cold (4.55), and
the group ratio at slow_cold is 0.216. The fast unit takes 109 ps at tt and
152 ps at slow_cold against about 90 and 125 ps.

Against the two-transition unit it replaces, ``ratio80`` moves from 4.57,
5.48 and 4.38 to 3.81, 3.91 and 4.21, and the fast unit from 111.6 to
108.7 ps at tt. The output edge is the same for the fast and the 80 ps unit
within 0.5 ps in the fine range (1 ps at slow_cold) and within 6 ps in the
coarse range.

Attempts
--------

Attempts 11 to 13 are on the one-transition unit and use the pair bench
above. Attempts 11 and 12 were run with the same deck on a netlist copy of
the unit whose sizes were parameters, at the corner's models and settings as
``signoff sim`` writes them, and attempt 13 with ``signoff sim`` on the
schematic. Figures are ``ratio80`` / ``ratio20`` at tt, slow_cold and
fast_hot, fine range, with the fast unit and pair80 at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - No.
     - Change and reason
     - Figures
     - Result and cause
   * - 11
     - First sizing: detector 2u/0.3u and 1.5u/0.3u, 1u/1u, output
       2u/1u; cap_cmim 2.5u by 2.5u; I_f 240 uA, M 12, k 1.2 uA. Then, on
       the same unit, a sweep of the detector (first inverter 3u to 6u
       PMOS at 0.13u), of the capacitor (cmim 0 to 2.5u by 2.5u) and of k
       (1.2, 1.6, 2.0 uA at I_f 320 uA, M 16, cmim 1.5u by 1.5u).
     - First sizing tt: 4.10 / 4.05, fast unit 217 ps, pair80 182 ps.
       Sweep of k at 320 uA: 3.83, 4.28, 4.07 / 4.08, 6.11, 4.06 (k 1.2);
       3.95, 4.39, 4.20 / 4.15, 6.19, 4.11 (k 2.0); fast unit 108 ps,
       pair80 73 ps.
     - The first detector tripped near 0.3 V and was slow, and its gate
       alone held 10 to 20 fC. A high-trip first inverter gave the fast unit
       about a + 40 ps with a near 68 ps whatever the capacitor. The cmim
       added 2.5 fC per 1.5u by 1.5u and did not move the tt ratio. At
       slow_cold the 20 ps ratio was 6.1, because the switch cannot carry
       the fast current (see Limits).
   * - 12
     - Fast current cut to what the switch carries at slow_cold, no cmim
       (first inverter 4u/0.13u and 1u/0.13u), I_f 190 uA, M 12, k 1.0,
       1.5 and 2.0 uA.
     - k 1.0: 3.70, 3.83, 4.07 / 3.63, 4.50, 3.83; k 1.5: 3.84, 3.93,
       4.25 / 3.72, 4.57, 3.92; k 2.0: 3.97, 4.05, 4.43 / 3.78, 4.66,
       3.98. Fast unit 108 ps, pair80 81 to 85 ps.
     - k moves both ratios up at every corner (about 0.3 per uA for ratio80
       at tt and 0.35 at fast_hot), but it cannot close the spread between
       ratio20 at slow_cold and at tt. I_f of 160 and 165 uA (first
       inverter 3u/0.75u and 4u/1u) gave group ratios of 0.233 to 0.238 at
       slow_cold and ratio20 of 3.39 to 3.58 at tt; a 4u switch at 263 uA
       gave 4.34 at slow_cold and a 26 ps output edge.
   * - 13
     - Attempt 12 with k 1.4 uA and the 20 ps share set from the measured
       t(I), 0.672 of I_f.
     - 3.81, 3.91, 4.21 / 3.72, 4.55, 3.91; fast unit 108.7 ps, pair80
       82.7 ps, pair20 20.75 ps.
     - Present design (Results). ratio80 within 3.8 to 4.2 except 0.3% at
       fast_hot, ratio20 out at tt and slow_cold.

Mismatch
--------

.. code-block:: text

   signoff sim signoff/rostime.toml pair --corner tt --samples 30 -j 2

================================== ======
Figure (30 seeds, standard dev.)   ps
================================== ======
unit_fast_fine                     2.09
pair80_fine                        8.98
pair20_fine                        3.73
unit_fast_coarse                   11.9
pair80_coarse                      54.5
================================== ======

The bench's replicas are kit devices and draw their own mismatch, and each
group's single replica finger (1u/0.5u) moves every unit of its group alike.
The pair80 figure therefore holds the replica copies of the fast and the
80 ps group as well as the two units, and overstates the unit's own part,
which a deck of separate units on one mismatch-free bias would isolate. That
deck was not run. ``ratio80`` spread by 0.27 over the same seeds, because a
replica's error is larger at the coarse current.

Limits
------

The switch sets the fast current that the unit can use. Its gate is at VDD
and its source at ``m``, so at slow_cold (1.08 V, -40 C) a 2u/0.13u switch
carries about 240 uA with ``m`` at 0.15 V and less as ``x`` falls. Above
about 170 uA MNS leaves saturation there, the fast unit runs below its
current, and pair20 comes out short, so ``ratio20`` rises and the group
ratio falls at slow_cold only. An 80 ps pair needs b/I_f = 40 ps, so the
timed charge at such a current is about 7 to 8 fC, below 10 fC. The 1 um^2 of
gate that mismatch asks for on the first inverter takes most of that charge,
which leaves no room for a cap_cmim, and the node capacitance cannot be used
to flatten the corner spread. Meeting 10 fC and the slow_cold ratio together
needs a switch that carries about 300 uA at slow_cold, which changes the
input load of the unit. A 4u switch alone did not close slow_cold in
attempt 11, so the detector's slope term at slow_cold also remains.

The fast unit is about a + 40 ps, where a is near 68 ps at tt: 11 ps from
the input edge to the start of the ramp, and about 20 ps in each detector
inverter after the trip, the output inverter driving the next switch and its
wire. This is above the 90 ps aimed at, whatever the current and
capacitance.

Two-transition unit
-------------------

The first converter's unit had two starved transitions (NMOS on the first
inverter, PMOS on the second), keepers MP1 and MN2 and re-arm devices MPR and
MNR, with starving devices of 10u/1u (NMOS) and 20u/1u (PMOS) in 4 fingers
fed from diode bias lines. On the pair bench of that time it gave
``ratio80`` of 4.57, 5.48 and 4.38, ``ratio20`` of 5.76, 6.95 and 4.80, a fast
unit of 111.6 ps and an 80 ps pair of 115.3 ps at tt, and 7.95 ps of pair80
spread over 30 seeds. The departure from 1/I had three parts: the bias copy
(+9 to 14%), the starving device's channel charge (+17 to 29% at L = 1 um)
and a switch gated by a starved ramp (-10 to -20%). Its ten attempts are
kept below. Figures are ``ratio80`` and ``ratio20`` at tt, slow_cold and
fast_hot, and attempts 2 to 10 used an exact bias copy unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 44

   * - No.
     - Change and reason
     - Figures
     - Result and cause
   * - 1
     - The unit and bias generator as built.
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

No attempt met the 2% bar then in force at all three corners, which led to
the present unit.
