Arbiter
=======

The arbiter ``arbiter`` (``xschem/arbiter.sch``) is a mutual-exclusion element that
decides which of two rising requests came first. Requests ``a`` and ``b`` rise once and
stay high until re-arm, when both return low. ``ga`` is asserted when ``a`` rose first and
``gb`` when ``b`` rose first. Neither grant rises until the decision is made, the grant is
held while both requests stay high, and both grants fall when both requests fall.

The decision is made by two cross-coupled NAND2 gates, ``latch_a = nand(a, latch_b)`` and
``latch_b = nand(b, latch_a)``. In each NMOS stack the request transistor is on top and
the feedback transistor is at ground, so the feedback device keeps its full gate-source
voltage while the latch regenerates. The first request pulls its own latch node low and
keeps the other node high.

Each latch node is followed by a metastability filter, an inverter whose PMOS source is the
other latch node (``filter_a`` is driven by ``latch_a`` and sourced from ``latch_b``). The
filter output can only rise once the other node exceeds its own node by a PMOS threshold,
so two latch nodes that hang together at the metastable level keep both grants low. Two
inverters buffer the filter output to the grant. The first is skewed toward a strong NMOS
and the second toward a strong PMOS, because only the rising grant is timed.

Both halves are identical device for device, and the bench gives them identical drivers
and loads, so the systematic decision offset is zero. The search in the bench resolves it
to 0.6 fs.

Ports
-----

=====  =========  ==========================================
Port   Direction  Function
=====  =========  ==========================================
a      input      request a, rising edge
b      input      request b, rising edge
ga     output     grant, a rose first
gb     output     grant, b rose first
vdd    inout      supply
vss    inout      ground
=====  =========  ==========================================

Each grant drives the select input of one swap_mux (about 50 fF, see
the swap_mux page) and its wire.

Sizes
-----

=========================  =============  ===============================================
Devices (a half, M1)       W/L (µm)       Reason
=========================  =============  ===============================================
M1pr, request pull-up      1/0.13         re-arm only
M1pf, feedback PMOS        4/0.13         lifts the metastable point toward mid-supply
M1nr, request NMOS         3/0.18         on top of the stack
M1nf, feedback NMOS        3/0.18         L 0.18 µm for a lower threshold at slow_cold
M1fp, M1fn, filter         1, 0.3/0.13    small load on the latch nodes
M1ip, M1in, inverter       0.5, 2/0.13    skewed for the rising grant
M1op, M1on, grant driver   8, 1/0.13      drives the select input and wire
=========================  =============  ===============================================

The b half (M2) is the same. The cell has 20 transistors and 6.8 µm² of gate area.

The NAND latch resolves slowly at this supply because at its metastable point both
transistor types are close to threshold. A bare pair of cross-coupled inverters has a time
constant of about 24 ps at tt and the loaded latch about 38 ps. The kit shows a reverse
short-channel effect, so a longer NMOS has a lower threshold (0.51 V at L = 0.13 µm and
0.44 V at L = 0.18 µm, ss at −40 °C), and L = 0.18 µm was chosen for the latch NMOS as a
balance between tt speed and slow_cold regeneration.

Measured figures
----------------

The bench ``benches/arbiter_char.sp`` drives each request through an ``sg13g2_inv_1`` and
``sg13g2_inv_2`` pair from PWL sources. Each grant is loaded with the select input of one
swap_mux and 5 fF. Resolution runs from the later request at vdd/2 to the grant at vdd/2,
and a negative value would mean the grant came before the later request. The decision
offset is the a-minus-b arrival at which the decision flips, found by 13 halvings of a
5 ps interval with ``alterparam`` in the control loop.

==================================  ======  =========  ========
Figure                              tt      slow_cold  fast_hot
==================================  ======  =========  ========
resolution, 100 ps apart (ps)       52.2    131.7      15.2
resolution, 10 ps apart (ps)        176.0   296.7      126.4
resolution, 1 ps apart (ps)         254.8   514.3      179.3
a-first minus b-first at 1 ps (ps)  0       0          0
decision offset (ps)                0.0001  0.0001     0.0001
request slew, 10-90 (ps)            37.0    49.4       29.6
grant slew, 10-90 (ps)              66.6    87.9       52.6
grant fall after re-arm (ps)        556     866        401
losing grant peak (mV)              0.20    0.12       0.26
energy per cycle (fJ)               177     137        227
==================================  ======  =========  ========

The energy is that of one arbiter over one decision and re-arm, including charging one
select input of the swap_mux.

Over 30 mismatch seeds at tt the decision offset has a standard deviation of 0.40 ps at the
arbiter pins (0.44 ps referred to the PWL sources, because the input capacitance of the
arbiter mismatches too) and a mean of −0.03 ps. For that run the stdcell drivers were
free of mismatch, and mismatch was switched on as described for the swap_mux, with the kit
section ``mos_tt_mismatch`` and ``.option seed=N`` for N = 1 to 30.

The figures were produced by ``benches/arbiter_char.sp`` in plain ngspice 45, wrapped with
the corner's model section, ``.temp``, ``.param vdd``, ``.option method=gear reltol=1e-4``,
the stdcell netlist and ``build/xschem/arbiter.spice`` and ``build/xschem/swap_mux.spice``.
Once the bench is listed, ``signoff sim signoff/rostime.toml arbiter_char --corner tt``
runs the same deck, and it printed the same tt figures. A run takes about 2 minutes, most
of it in the offset search.

Design problems met
-------------------

With balanced buffer inverters (1 µm and 0.5 µm, then 4 µm and 2 µm), a lone request took
250 ps to its grant, and resolution at 100 ps was 150 ps. The filter output rose in about
90 ps and each inverter then switched on a slow input. Skewing both inverters toward the
rising grant brought resolution at 100 ps to about 60 ps.

Resolution at 1 ps was 666 ps at slow_cold with 2 µm latch devices at L = 0.13 µm. The
latch NMOS at L = 0.18 µm and the 4 µm feedback PMOS brought it to 549 ps in the same bench.

With a 0.5 µm request pull-up the grant fell 1.07 ns after the requests at slow_cold. The
1 µm pull-up brings this to 0.87 ns at little cost in resolution.
