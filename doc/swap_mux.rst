Swap multiplexer
================

The swap multiplexer ``swap_mux`` (``xschem/swap_mux.sch``) puts the leading edge of a
stage on its ``lead`` output and the lagging edge on ``lag``, as chosen by the arbiter
grants::

   lead = ga·a + gb·b
   lag  = ga·b + gb·a

Both outputs are low while neither grant is asserted. The grants settle before the data
edges arrive, and only the rising data edge is timed.

Each output is a NAND of two NAND2 gates. The first-level gates are
``lead_ga = nand(ga, a)``, ``lead_gb = nand(gb, b)``, ``lag_ga = nand(ga, b)`` and
``lag_gb = nand(gb, a)``, and the outputs are ``lead = nand(lead_ga, lead_gb)`` and
``lag = nand(lag_ga, lag_gb)``. The four first-level gates are identical, with the data
transistor on top of the NMOS stack and the select transistor at ground, so the stack node
is already discharged when the data edge arrives. In the output gates the two NMOS stacks
are drawn twice in mirrored order, so both inputs sit at the same stack position. The
four data delays (a to ``lead`` with ``ga``, b to ``lead`` with ``gb``, a to ``lag`` with
``gb``, b to ``lag`` with ``ga``) therefore pass through exactly the same devices in the same
positions, and each data and select pin sees the same load.

A NAND-NAND form was chosen over an AOI22 and inverter. In an AOI22 the idle data input
sits in series in the pull-up of the timed gate, and it is low for the leading edge but
already high for the lagging edge, which makes the two delays differ. In the NAND-NAND form
the idle input only acts on a static node of the idle gate.

Ports
-----

=====  =========  ==============================================
Port   Direction  Function
=====  =========  ==============================================
a      input      data edge a, rising
b      input      data edge b, rising
ga     input      grant, a led
gb     input      grant, b led
lead   output     leading edge, to the slow delay line
lag    output     lagging edge, to the fast delay line
vdd    inout      supply
vss    inout      ground
=====  =========  ==============================================

Sizes
-----

============================  =========  ==  ======================================================
Devices                       W/L (µm)   ng  Reason
============================  =========  ==  ======================================================
M1nd..M4nd (data, top)        8/0.13     2   1.04 µm² gate for threshold mismatch
M1ns..M4ns (select, bottom)   16/0.13    2   mismatch contribution becomes negligible
M1pd..M4pd (data pull-up)     0.5/0.13   1   small, so the idle pull-up does not depend on the idle data
M1ps..M4ps (select pull-up)   1/0.13     1   re-arm and idle pull-up
M5p1a..d, M5p2a..d (and M6)   3/0.2      2   timed rise, four separate units per input
M5n1..n4 (and M6)             0.4/0.13   1   untimed fall, mirrored stacks
============================  =========  ==  ======================================================

The cell has 40 transistors and 23.3 µm² of gate area.

The NMOS current of this kit barely depends on L (a 2 nm longer channel changes it by
0.3 % at every length from 0.13 µm to 0.5 µm), so the NMOS devices use the minimum length.
The PMOS current changes by 2.2 % for 2 nm at L = 0.13 µm, because of the threshold
roll-off, and by 0.9 % at L = 0.2 µm. The kit draws one length deviation (2 nm sigma) for
each instance whatever its width, and a separate draw for each instance. The timed pull-up
is therefore drawn as four separate units of 3 µm for each input, which averages four draws,
and m is never used for them.

Measured figures
----------------

The bench ``benches/swap_mux_char.sp`` drives the data and select pins through an
``sg13g2_inv_2`` and ``sg13g2_inv_8`` pair from PWL sources and loads each output with an
``sg13g2_inv_2`` and 5 fF, as the input of a delay unit. Delays run from the data pin to the
output at vdd/2. The lagging edge follows the leading edge by 400 ps, and by 20 ps in the "near"
rows.

=================================  ======  =========  ========
Figure                             tt      slow_cold  fast_hot
=================================  ======  =========  ========
a to lead, ga (ps)                 44.41   65.65      33.57
b to lead, gb (ps)                 44.41   65.65      33.57
a to lag, gb (ps)                  44.39   65.59      33.47
b to lag, ga (ps)                  44.39   65.59      33.47
lead minus lag, 400 ps apart (ps)  0.018   0.052      0.107
lead minus lag, 20 ps apart (ps)   0.006   0.019      0.004
data slew at the pin, 10-90 (ps)   41.6    55.4       33.8
output slew, 10-90 (ps)            31.7    37.1       26.9
output fall after re-arm (ps)      433     607        349
data pin charge / vdd (fF)         23.1    22.4       23.6
select pin charge / vdd (fF)       50.7    47.5       54.0
energy per cycle (fJ)              228     176        296
=================================  ======  =========  ========

The energy covers one cycle of one cell (grant, both data edges and re-arm) and includes
charging the two output loads.

Mismatch, 30 seeds at tt, standard deviation of lead minus lag:

=============================  =================  ====================
Case                           swap_mux only      with the bench cells
=============================  =================  ====================
ga, 400 ps apart               0.385 ps           0.337 ps
gb, 400 ps apart               0.312 ps           0.482 ps
ga, 20 ps apart                0.369 ps           0.502 ps
gb, 20 ps apart                0.332 ps           0.440 ps
=============================  =================  ====================

The cell alone stays below the 0.5 ps budget. The right-hand column also has mismatch in
the ``sg13g2_inv_8`` drivers and the ``sg13g2_inv_2`` loads, which in the converter belong to
the hold chain and the delay unit. Their share was 0.37 ps to 0.43 ps with the cell itself
free of mismatch, so the last hold-chain stage and the delay-unit input need mismatch-sized
devices too.

Mismatch was switched on with the kit section ``.lib cornerMOSlv.lib mos_tt_mismatch`` in
place of ``mos_tt``. That section includes ``sg13g2_moslv_mismatch.lib`` (the sigmas) and
``sg13g2_moslv_mod_mismatch.lib``, in which every ``sg13_lv_nmos`` and ``sg13_lv_pmos``
instance draws ``agauss`` deviations of w, l, delvto and factuo while its parameter
``mm_ok`` is 1, the default. The seed was set with ``.option seed=N`` for N = 1 to 30. For
the "swap_mux only" column the stdcell netlist was included with ``mm_ok=0`` added to every
transistor.

The figures were produced by ``benches/swap_mux_char.sp`` in plain ngspice 45, wrapped with
the corner's model section, ``.temp``, ``.param vdd``, ``.option method=gear reltol=1e-4``,
the stdcell netlist and ``build/xschem/swap_mux.spice``. Once the bench is listed,
``signoff sim signoff/rostime.toml swap_mux_char --corner tt`` runs the same deck, and it
printed the same tt figures.

Design problems met
-------------------

The first versions used one PMOS of 6 µm to 8 µm, with L of 0.13 µm to 0.18 µm, for each
input of the output gate. Their lead minus lag standard deviation was 0.8 ps to 0.9 ps over
10 seeds. Perturbing one device at a time showed that the length draw of that PMOS
dominated (0.51 ps for one sigma at L = 0.13 µm), because of the threshold roll-off. The fix
was L = 0.2 µm and four separate units, which brought the cell to 0.31 ps to 0.39 ps.

With data and select pull-ups of 2 µm each, lead minus lag was 0.28 ps at tt. The lag edge
arrives while the other data input is already high, so the idle first-level gate of ``lag``
is held by one PMOS while the idle gate of ``lead`` is held by two. The data pull-up was
reduced to 0.5 µm, so the select pull-up sets the idle node, and the difference fell below
0.11 ps at all corners.
