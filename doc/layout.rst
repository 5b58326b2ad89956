LSB stage layout
================

The LSB stage ``lsb_stage`` (``spice/lsb_stage.sp``: the arbiter, two hold chains, the swap
multiplexer and the D7 pair of delay units) is drawn in Magic by ``scripts/lsb_stage_layout.tcl``.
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
twice, the second mirrored about x = 0. In the multiplexer the lead half holds, from the
axis outwards, the quarter on ga (a input ah), the output gate and the quarter on gb (a input
bh), and the lag half mirrors it (bh with ga, ah with gb), so ah and bh reach their quarters
over mirrored tracks. The two delay units are the same cell side by side, in the same
orientation. The multiplexer brings lead and lag out above the centre of each unit
(x = ∓9.4 µm), and from there both routes to the unit inputs have the same shape shifted by
one unit width. The latch crossing of the arbiter uses two Metal3 tracks of equal length,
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
lead, lag                       4.63             4.71
slow x, fast x                  2.36             2.36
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
schematic: 102 devices after parallel fingers are merged, and 12 ports, with every size
within 1%. Magic extracts 131.5 fF of wiring capacitance (``parasitics = "c"``). Two whole
runs took 44 and 50 s on two cores and 80 and 88 s of CPU time, of which the three corners
of the bench took 38 and 43 s.

Weights
-------

The bench ``benches/lsb_stage.sp`` drives the stage through the converter's own fixture
(``fixture_lsb`` in ``benches/stages.inc``: a buffer on each input, and the next stage's
arbiter and hold pair as load). The bias comes from ideal replica loops as in
``benches/pair.sp``, with I_f = 180 µA over 12 fingers for vbn_fast, 0.672 I_f for vbn_20
and a 1.2 µA keeper diode for vbk, and kit inverters make the edges. a leads by 500 ps, the
stage is re-armed, and b leads by 500 ps. Both decisions are armed 2 ns ahead. The D7
weight runs from this stage's ah and bh to the next stage's, as the msb bench measures a
stage.

Commands: ``signoff run signoff/lsb_stage.toml -j 2`` (extracted, figures in
``build/signoff/lsb_stage/spec/values.csv``) and ``signoff sim signoff/lsb_stage.toml
lsb_stage --corner C --schematic`` for each corner C.

=========  ============  ============  ============  ============
Corner     d7_a (ps)     d7_b (ps)     d7_a (ps)     d7_b (ps)
           extracted     extracted     schematic     schematic
=========  ============  ============  ============  ============
tt         17.89         18.07         22.45         23.05
slow_cold  22.32         22.46         26.12         26.40
fast_hot   12.96         12.76         18.90         19.27
=========  ============  ============  ============  ============

Each weight must lie between 14 and 30 ps at every corner on the extracted netlist. Both
rows are met at tt and slow_cold and missed at fast_hot, and they stand in
``signoff/pending``.

The loss does not come from the drawn wiring. The schematic is simulated with the kit's
default ``pre_layout=1``, which in the model cards (``sg13g2_moslv_parm.lib``) lengthens every
device's overlap (lov) and charge length (dlq), and so adds gate and overlap capacitance. An
extracted netlist carries ``pre_layout=0`` and the wiring that Magic finds.
With ``pre_layout=0`` set on the two delay units alone in a copy of the schematic deck, the
weights fall to 16.29 and 16.03 ps at tt and 12.68 and 13.20 ps at fast_hot (12.08 and
12.03 ps at fast_hot with every device at ``pre_layout=0``). The extracted stage lies within
0.5 ps of the first at fast_hot and about 1.8 ps above it at tt, because the wiring on the
timed node x (2.36 fF) raises the weight and the wiring on the node m between MN1 and MNS
(2.03 fF) lowers it. When MN1 turns on, m takes its share of x's charge before the starving
current acts, so capacitance on m shortens the current-dependent part of the delay.
Sensitivities at fast_hot on a copy of the extracted deck, whose weights were 12.93 and
12.89 ps before the port stubs were trimmed: 1 fF added to each x gives 14.48 and 14.84 ps,
2 fF gives 16.53 and 16.54 ps, and the extracted wiring on m removed gives 15.75 and
15.78 ps. The fast_hot rows therefore need about 1 fF more on x, or an equivalent
change of the delay unit or of the current share. That is a change of the circuit, and the
layout does not add it.

In the converter
----------------

For the converter's benches to simulate the extracted stage, ``signoff/rostime.toml``
needs the cell, and each command bench that simulates stage 7 needs it in its list:

::

   [[cell]]
   name = "lsb_stage"
   layout = "build/lsb_stage/lsb_stage.gds"
   schematic = "build/lsb_stage/lsb_stage.spice"

   [[bench]]
   name = "model"
   ...
   cell = ["delay_unit", "bias_gen", "swap_mux", "arbiter", "lsb_stage"]

signoff then puts the extracted ``lsb_stage`` in each netlist ahead of the project's
includes, and ngspice keeps the first definition (the stage 7 deck logs "redefinition of
.subckt lsb_stage, ignored"). The agreement bench needs ``lsb_stage`` in its list in the same
way, and deck benches such as sequence and msb take it from the ``[[cell]]``. With these
lines in a copy of the configuration, ``signoff sim signoff/rostime.toml model --corner
tt`` gave, against the same command on the unchanged configuration:

====================  =========  ==========
Figure (tt)           extracted  schematic
====================  =========  ==========
w7_a_fine_ps          18.60      20.55
w7_b_fine_ps          17.71      22.21
w7_a_coarse_ps        55.56      79.97
w7_b_coarse_ps        53.75      77.81
excess7_a_fine_ps     −1.27      0.69
excess7_b_fine_ps     −2.16      2.34
lsb_fine_ps           19.56      19.58
lsb_coarse_ps         72.67      72.86
fsr_ratio             3.716      3.721
====================  =========  ==========

These two runs used the layout before its port stubs were trimmed to the block edge, and
only the stubs have changed since. Stage 7 loses 31% of its coarse weight and 10 and 20% of
its fine weight in the two decisions, while the other stages stay schematic. The lsb_stage
bench covers the fine range only.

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
  of each column. m carries 2.03 fF.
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
