LSB stage layout
================

The LSB stage ``lsb_stage`` (``spice/lsb_stage.sp``: the arbiter, two hold chains, the swap
multiplexer, the D7 pair of delay units and a charge capacitor on each unit) is drawn in Magic by
``scripts/lsb_stage_layout.tcl``.
Every transistor is placed from the kit's Magic generators (``sg13_lv_nmos``, ``sg13_lv_pmos``)
with the W, L and finger count of its schematic, the hold chains are rows of the kit's
``sg13g2_inv_1``, ``_2`` and ``_4`` cells, and every wire is drawn explicitly by the script.
``make`` (target ``layout``) writes ``build/lsb_stage/lsb_stage.gds``, the LVS schematic
``build/lsb_stage/lsb_stage.spice`` (the xschem netlists of arbiter, swap_mux and delay_unit,
``hold_chain`` from ``spice/swap_stage.sp`` and ``spice/lsb_stage.sp``) and the picture
``doc/lsb_stage_layout.png`` (``scripts/layout_png.py``, KLayout).

.. image:: lsb_stage_layout.png

Floorplan
---------

The block is 40.8 µm by 48.0 µm (1958.4 µm²), from (−20.4, −0.8) to (20.4, 47.2) µm. The
signals flow from the top edge down. The a path lies left of the axis x = 0 and the b path
right of it.

================  ==================  ================================================
Section           y (µm)              Contents
================  ==================  ================================================
arbiter           31.8 to 46.8        a half left, b half right, 16.6 µm wide
hold chains       26.4 to 30.8        a chain from x = −14.3 to −0.9, b chain mirrored
swap multiplexer  12.0 to 25.4        lead half left, lag half right, 27 µm wide
delay units       0 to 11.3           slow unit (vbn_20) left, fast unit (vbn_fast) right
================  ==================  ================================================

Each section is a pair of facing device rows: n devices above a VSS rail with their gate
contacts on top, p devices below a VDD rail with their gate contacts at the bottom, and a
channel between them where Metal1 straps join each n gate to its p gate. Drains are joined
across the channel by Metal2 spines. Metal3 carries the crossings inside a section (the
latch tracks of the arbiter, the output spine of each multiplexer half, the d1 return of a
delay unit), the bias and re-arm buses along the units and the horizontal runs of a, b, lead
and lag. Metal4 carries the multiplexer's input tracks, the vertical runs of a, b, lead and
lag, and the bottom ports, and Metal5 carries ah, bh, ga and gb from the upper sections down
to the multiplexer.

A p+ tie runs under every VSS rail and an n+ tie under every VDD rail, and one NWell covers
each p row. The kit's cells bring their own ties. Every rail runs across the whole block,
vss is fed by a 0.8 µm Metal2 strap at the left edge and vdd by one at the right edge.

Symmetry
--------

The arbiter, the multiplexer and the hold chains are drawn as one half each and placed
twice, the second mirrored about x = 0. In the multiplexer the half that drives lead holds, from the
axis outwards, the quarter on ga (a input ah), the output gate and the quarter on gb (a input
bh), and the half that drives lag mirrors it (bh with ga, ah with gb), so ah and bh reach their quarters
over mirrored tracks. The two delay units are the same cell side by side, in the same
orientation, and the same charge capacitor cell is placed over each. The multiplexer brings
lead and lag out above the centre of each unit (x = ∓9.4 µm), and from there both routes to
the unit inputs have the same shape shifted by one unit width. The latch crossing of the arbiter uses two Metal3 tracks of equal length,
each between the ends of the Metal2 pieces that it joins, and ga's track in the multiplexer
runs as far out as gb's.

The wiring capacitance of each pair, from the extracted netlist (``signoff extract
signoff/lsb_stage.toml lsb_stage``, sum over ``build/extracted/lsb_stage.spice``):

==============================  ===============  ===============
Pair                            left (fF)        right (fF)
==============================  ===============  ===============
a, b                            3.25             3.25
ah, bh                          9.67             9.68
latch_a, latch_b (arbiter)      5.19             5.20
ga, gb                          10.32            10.40
lead_ga, lag_ga                 3.49             3.48
lead_gb, lag_gb                 3.73             3.72
lead, lag                       5.27             5.36
slow x, fast x                  2.95             2.95
slow m, fast m                  2.12             2.13
out_a, out_b                    1.34             1.27
==============================  ===============  ===============

Ports
-----

Every port and the nets ah and bh are labelled on metal in the top cell.

==========  =====  ================================================
Net         Layer  Place
==========  =====  ================================================
a, b        M4     top edge, x = ∓2.5 µm
ga, gb      M5     top edge, x = ∓7.555 µm
out_a       M4     bottom edge, x = −0.745 µm
out_b       M4     bottom edge, x = 18.055 µm
vbn_20      M4     bottom edge, x = −18.35 µm
vbn_fast    M4     bottom edge, x = 0.45 µm
rearm_b     M3     right edge, y = 10.3 µm
vbk         M3     right edge, y = 11.0 µm
vss, vdd    M2     left and right edge straps
ah, bh      M5     x = ∓1.39 µm, y = 21 µm
==========  =====  ================================================

Verification
------------

Command: ``signoff run signoff/lsb_stage.toml -j 2``. The kit's KLayout decks find no
violation (density and antenna rules are not run on the block). Magic's extraction matches the
schematic: 104 devices after parallel fingers are merged, and 12 ports, with every size
within 1%. Magic extracts 133.0 fF of wiring capacitance (``parasitics = "c"``). The run ends
in SIGNOFF PASS. Two runs took 55 and 56 s on two cores and 93 and 95 s of CPU time, of which
the bench took 50 and 51 s at the three corners in both ranges.

Magic reports the source of each charge capacitor, whose source and drain are one net, with a
junction of 2.51 µm² and 22.7 µm (0.068 µm² and 1.08 µm in the schematic). The junction loads
the multiplexer output, and setting it to the schematic's size in the extracted deck moves D7 by
less than 0.4 ps at tt and fast_hot.

Weights
-------

The bench ``benches/lsb_stage.sp`` drives the stage through the converter's own fixture
(``fixture_lsb`` in ``benches/stages.inc``: a buffer on each input, and the next stage's
arbiter and the first inverter of each hold chain as load). The bias comes from ideal replica loops as in
``benches/pair.sp``, with I_f = 180 µA over 12 fingers for vbn_fast, 0.672 I_f for vbn_20
and a 1.2 µA keeper diode for vbk, and kit inverters make the edges. a leads by 500 ps, the
stage is re-armed, and b leads by 500 ps. Both decisions are armed 2 ns ahead. The D7
weight runs from this stage's inputs to the next stage's inputs, where the next arbiter
decides, as the model and msb benches measure a stage. The deck runs the fine range and then the coarse range, in which ``alterparam`` divides
I_f, and with it every group current, by 4 and leaves the keeper as it is. The rows read the
fine figures (``d7_a_ps``, ``d7_b_ps``), and the coarse figures (``d7_a_coarse_ps``,
``d7_b_coarse_ps``) are printed only.

Commands: ``signoff run signoff/lsb_stage.toml -j 2`` (extracted, rows in
``build/signoff/lsb_stage/spec/values.csv``, every figure in the corner's ``run.log`` beside it)
and ``signoff sim signoff/lsb_stage.toml lsb_stage --corner C --schematic`` for each corner C.
The schematic figures are those of the stage without its charge capacitors (``spice/lsb_stage.sp``
of commit 5f241cc), which is the weight that stages 1 to 6 are built around. The deviation
is the largest of the two decisions, each against the schematic's own figure for it.

The table was made while the weight still ran from this stage's hold outputs (ah, bh) to the
next stage's, with the next stage's whole hold pair as load, and was not made again with the
present fixture. The final check of runtime.rst gives the present figures, which the README
lists.

=========  ======  =========  =========  =========  =========  =========
Corner     Range   d7_a (ps)  d7_b (ps)  d7_a (ps)  d7_b (ps)  Deviation
                   extracted  extracted  schematic  schematic
=========  ======  =========  =========  =========  =========  =========
tt         fine    23.76      23.79      22.45      23.05      +5.8%
tt         coarse  80.39      81.49      80.12      79.89      +2.0%
slow_cold  fine    26.88      27.00      26.12      26.40      +2.9%
slow_cold  coarse  104.49     105.24     100.65     100.65     +4.6%
fast_hot   fine    18.78      19.04      18.90      19.27      −1.2%
fast_hot   coarse  72.48      73.54      75.27      75.07      −3.7%
=========  ======  =========  =========  =========  =========  =========

Each fine weight must lie between 14 and 30 ps at every corner on the extracted netlist, and
both rows are met at every corner. Every figure lies within 4.6% of the schematic's but the first
decision's fine weight at tt, which is 5.8% above. The schematic's two decisions differ by 2.6%
there, and the extracted ones by 0.1%.

Loss before the correction
~~~~~~~~~~~~~~~~~~~~~~~~~~

Without the charge capacitors the extracted stage weighed 21% less than the schematic in the
fine range and 31% less in the coarse range at tt, and 33 and 43% less at fast_hot. The table
shows where the loss comes from. Each line is a copy of the deck that signoff writes with the one
change named, run by ngspice outside signoff, and gives the mean of the two decisions, fine and
coarse, in ps.

==============================================  =============  ==============  =============
Netlist                                         tt             slow_cold       fast_hot
==============================================  =============  ==============  =============
schematic                                       22.75 / 80.01  26.26 / 100.65  19.09 / 75.17
schematic, delay units at ``pre_layout=0``      16.16 / 57.36  19.06 / 75.09   12.94 / 51.11
schematic, MNS as twelve devices with ng = 1    19.89 / 63.79  24.67 / 89.55   15.24 / 55.21
extracted, no charge capacitors                 17.98 / 55.27  22.39 / 82.80   12.86 / 42.68
the same, wiring on m removed                   20.45 / 67.36  23.74 / 90.68   15.75 / 58.40
==============================================  =============  ==============  =============

Three differences between the two netlists add up:

- The schematic is simulated with the kit's default ``pre_layout=1``, which in
  ``sg13g2_moslv_parm.lib`` lengthens every device's overlap (lov) and charge length (dlq). The
  extracted netlist carries ``pre_layout=0``, which on the two delay units alone removes 25 to
  32% of D7 in both ranges at every corner.
- Magic extracts MNS as twelve devices of 1 µm with ng = 1, where the schematic has one device
  of 12 µm with ng = 12. The kit's cards give every device an outer fringe capacitance of
  2e-16/ng F on each side (cfrw), so the twelve devices carry twelve times the fringe of the
  one, about 2.2 fF more from m to vbn. A 2.2 fF capacitor from m to vbn in the schematic gives
  19.77 and 63.65 ps at tt, within 0.2 ps of the split.
- The drawn wiring on x (2.36 fF) raises D7, and the wiring on m (2.03 fF) lowers it.

Charge on m is what costs the coarse range and fast_hot more. When MN1 turns on, m takes charge
from x, about C_m·V_m, where V_m is the level that m has reached when the detector trips. V_m is
higher at a low current, because MN1 then drops less, and higher at fast_hot, where VDD is high
and the threshold low. Each fF of wiring removed from m raises the coarse weight by 3.9 ps at
slow_cold, 6.0 ps at tt and 7.8 ps at fast_hot, while each fF added to x raises it by 7.8 to
8.3 ps at every corner. The split alone costs 6, 13 and 20% of the fine weight and 11, 20 and
27% of the coarse weight at slow_cold, tt and fast_hot.

Charge capacitors
~~~~~~~~~~~~~~~~~

Each delay unit has a charge capacitor, an NMOS of 0.2 µm by 0.46 µm whose gate is the unit's x,
whose source and drain are the unit's input (lead or lag) and whose bulk is vss. While the input
is low, its channel holds about Cox·W·L·(VDD − Vtn), and the input edge returns that charge to x,
so x must lose more before the detector trips. The charge follows VDD − Vtn as V_m does, so it
tracks the loss over the corners, where a capacitor from x to vss adds the same charge at every
corner. Both are in ``spice/lsb_stage.sp`` (xslow_cap and xfast_cap), and ``draw_charge_cap``
draws one beside each unit's switch MN1, between the Metal1 bus of m and the well. The input
reaches it on Metal3 from the unit's input stack, and its gate reaches x's Metal2 spine at MN1's
drain on Metal1. The wiring on x grows by 0.59 fF, that on the input by 0.64 fF.

The capacitors act in the schematic as well, where nothing is lost for them to make up. With
them the schematic's D7 is 12 to 27% heavier than without:

=========  =============  =============  ===============  ===============
Corner     fine (ps)      fine (ps)      coarse (ps)      coarse (ps)
           without        with           without          with
=========  =============  =============  ===============  ===============
tt         22.45 / 23.05  26.53 / 26.69  80.12 / 79.89    96.15 / 95.79
slow_cold  26.12 / 26.40  29.28 / 29.39  100.65 / 100.65  113.50 / 113.41
fast_hot   18.90 / 19.27  24.03 / 24.03  75.27 / 75.07    95.10 / 94.15
=========  =============  =============  ===============  ===============

The extracted stage is therefore the one that weighs as stages 1 to 6 do, and a converter run
with ``--schematic`` has a heavy stage 7.

Attempts
~~~~~~~~

Figures are the deviation of each decision from the schematic without charge capacitors, on the
lsb_stage bench, fine and then coarse, at tt, slow_cold and fast_hot. Attempts 1 and 2 (ideal)
were run on copies of the extracted deck with the element added.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Change and reason
     - Figures
     - Result and cause
   * - 1
     - 2 fF from each x to vss, the usual load for a light delay.
     - tt −4.9 / −7.7%, −11.9 / −10.8%; slow_cold +4.3 / +3.3%, −1.7 / −0.9%; fast_hot
       −12.6 / −14.4%, −22.2 / −20.8%.
     - A capacitor on x adds the same charge at every corner, and the loss does not. The coarse
       range needs 3.2 fF at tt, 2.2 fF at slow_cold and 4.0 fF at fast_hot, the fine range 2.9,
       1.6 and 3.4 fF, so no one value fits.
   * - 2
     - Charge capacitor of 0.3 µm by 0.52 µm, first ideal, then drawn above m's bus with the
       input on a Metal1 strap from MN1's gate.
     - Ideal: within 2.0% at tt and slow_cold, −1.3 / −3.3% and −4.7 / −3.0% at fast_hot.
       Drawn: +8.6 to +14.1% everywhere.
     - The ideal device tracks the corners. Drawn, the strap ran 0.24 µm from m's bus and put
       0.41 fF from the input to m, and the device 0.16 fF from the input to x, and the input
       edge kicks both.
   * - 3
     - Input on Metal3, device 0.2 µm wide, beside the switch and 0.37 µm from m's bus, length
       set on the drawn stage.
     - Lengths of 0.42, 0.46 and 0.50 µm in the extracted deck: worst 5.9, 5.6 and 6.5% over this
       bench and the model's stage 7 deck. Drawn at 0.46 µm: the table above.
     - Shorter devices lose the coarse weight at fast_hot, longer ones overshoot the fine weight
       at tt and the coarse weight at slow_cold. 0.46 µm is kept.

In the converter
----------------

``signoff/rostime.toml`` holds the cell, and the model and agreement benches list it:

::

   [[cell]]
   name = "lsb_stage"
   layout = "build/lsb_stage/lsb_stage.gds"
   schematic = "build/lsb_stage/lsb_stage.spice"

   [[bench]]
   name = "model"
   ...
   cell = ["delay_unit", "bias_gen", "swap_mux", "arbiter", "trim_bank", "lsb_stage"]

signoff then puts the extracted ``lsb_stage`` in each netlist ahead of the project's
includes, and ngspice keeps the first definition (the stage 7 deck logs "redefinition of
.subckt lsb_stage, ignored"). Deck benches such as sequence and msb take it from the
``[[cell]]``. A run with ``--schematic`` takes ``build/lsb_stage/lsb_stage.spice``, which holds
the charge capacitors. signoff still labels the model's figures "on the schematic".

Commands: ``signoff sim signoff/rostime.toml model --corner C`` (extracted) and the same with
``--schematic`` on ``spice/lsb_stage.sp`` of commit 5f241cc (schematic), for each corner C.
Each run took 2.7 to 3.6 minutes. The figures before the correction at slow_cold and fast_hot
come from the stage 7 deck of the tt run with the corner's models.

=========  =================  =========  =========  ===========  ===========  =============
Corner     Netlist            w7_a fine  w7_b fine  w7_a coarse  w7_b coarse  lsb fine /
                              (ps)       (ps)       (ps)         (ps)         coarse (ps)
=========  =================  =========  =========  ===========  ===========  =============
tt         extracted, before  18.90      16.70      55.57        53.92        19.49 / 72.92
tt         extracted          21.84      20.63      80.40        77.64        19.52 / 73.11
tt         schematic          20.55      22.21      79.97        77.81        19.52 / 73.11
slow_cold  extracted, before  23.41      20.38      86.90        81.14
slow_cold  extracted          24.22      23.57      104.45       105.46       24.42 / 89.61
slow_cold  schematic          23.85      24.53      101.21       97.88        24.42 / 89.57
fast_hot   extracted, before  12.23      11.47      44.34        40.42
fast_hot   extracted          18.03      17.46      71.81        68.30        17.19 / 71.97
fast_hot   schematic          18.44      17.69      73.48        70.62        17.19 / 71.99
=========  =================  =========  =========  ===========  ===========  =============

The extracted figures deviate from the schematic's by +6.3 and −7.1% fine and +0.5 and −0.2%
coarse at tt, +1.6 and −3.9% and +3.2 and +7.7% at slow_cold, and −2.2 and −1.3% and −2.3 and
−3.3% at fast_hot. fsr_ratio is 3.746, 3.670 and 4.187 with the extracted stage and 3.746, 3.667
and 4.187 with the schematic.

These figures carry the bench's own step error. ``benches/model.py`` allows a 1 ns step in its
transients (``tran 20p … 0 1n``) with trtol = 10, and the fine weight of stage 7 moves by up to
2.5 ps when the step is held to 10 ps, in the schematic as in the extracted stage. The stage 7
deck of these runs with a 10 ps maximum step, run by ngspice outside signoff, gives:

=========  ===============  ===============  ===============  ===============
Corner     fine (ps)        fine (ps)        coarse (ps)      coarse (ps)
           extracted        schematic        extracted        schematic
=========  ===============  ===============  ===============  ===============
tt         23.26 / 22.33    22.84 / 22.24    81.36 / 78.46    80.17 / 77.55
slow_cold  27.45 / 26.57    26.33 / 26.20    106.83 / 104.36  101.80 / 99.89
fast_hot   19.02 / 17.66    18.55 / 17.66    72.31 / 68.95    73.82 / 70.99
=========  ===============  ===============  ===============  ===============

Every figure there lies within 4.9% of the schematic's, and the largest deviations are the
coarse weights at slow_cold (+4.9 and +4.5%) and fast_hot (−2.0 and −2.9%). The same deck
without charge capacitors gave 18.03 / 17.37 and 56.81 / 53.89 ps at tt.

Planted fault
-------------

``tests/faults/lsb_stage_open_vbn_fast.patch`` leaves out the Via3 that lands vbn_fast on
the fast unit's bias pin. The ``[[fault]]`` in ``signoff/lsb_stage.toml`` rebuilds the
GDS with ``make layout`` and expects LVS to fail. ``signoff run signoff/lsb_stage.toml``
reports it caught: the port vbn_fast lacks one gate and an unmatched net holds the fast
unit's starving gates.

Failures
--------

- Starving node on Metal2. The first assembly joined m across the 12-finger starving
  device MNS with a Metal2 strap over its gates and sources, which put 2.85 fF of wiring on
  m, and the extracted weight at tt was 17.8 and 16.4 ps against 23.7 and 23.0 ps on the
  schematic (bench armed 0.5 ns ahead). MNS now has its gate contacts below it, its sources
  go down to the rail on Metal2, m is joined on Metal1 above it, and its contacts cover 20%
  of each column. m carried 2.03 fF, and 2.12 fF with the charge capacitors.
- Unequal decisions. The bench first armed the stage 0.5 ns before the first decision and
  2 ns before the second, and the extracted weights at tt were 20.5 and 18.1 ps: the slow
  unit took 131.0 ps in the first decision and 127.0 ps in the second, because the re-arm
  edge lifts x above vdd and it has not settled 0.5 ns later. Both decisions are now armed
  2 ns ahead, as in the converter, where stage 7 decides late in a conversion.
- Metal2 bus on m. A Metal2 bus over the tops of MNS's drain columns touched the Metal2
  source straps and shorted m to vss. LVS failed and the weight read 0.8 ps. The Metal1 bus
  was kept.
- Rule errors while drawing: Metal1 notches where a stub narrower than its via pad met a
  gate strap 0.17 µm away (stubs are now as wide as the pads), the via pad on a 0.3 µm
  device's drain 0.14 µm from its own gate pad (drain vias now sit 0.1 µm inside the column
  end that faces the channel), and Metal3 and Metal4 pads below the minimum area at lone pins
  (pads of 0.3 µm by 0.5 µm).
- Light stage, most of all in the coarse range. Without the charge capacitors the extracted D7
  was 21 and 31% below the schematic's at tt (fine and coarse) and 33 and 43% below at
  fast_hot, so the fine rows were missed at fast_hot. Cause: ``pre_layout=0`` on the extracted
  devices, the fringe of MNS's twelve single-finger devices on m, and the wiring on m, whose
  charge costs most at a low current and at fast_hot (Loss before the correction). A capacitor
  from x to vss cannot follow that over the corners. Fix: the charge capacitors.
- Charge capacitor beside m's bus. Drawn first with the input on a Metal1 strap 0.24 µm from
  m's bus, the capacitor made D7 9 to 14% heavy, because the input edge kicked m through
  0.41 fF of that strap. The input now comes on Metal3, and the device sits beside the switch.
- Rule errors while drawing the charge capacitor: Metal1 notches of 0.16 µm between the strap
  across its gate and the gate pad, and of 0.11 µm between a column and the input's via pad.
  The strap is lowered by 0.02 µm, the via sits 0.3 µm beyond the column on Metal1 as high as
  its pad, and the gate's Metal1 is as wide as the gate pad.
