Arbiter
=======

The arbiter ``arbiter`` (``xschem/arbiter.sch``) decides which of two rising requests came
first. Requests ``a`` and ``b`` rise once and stay high until re-arm, when both return low.
``ga`` is asserted when ``a`` rose first and ``gb`` when ``b`` rose first. Neither grant
rises until the decision is made, the grant is held while both requests stay high, and both
grants fall when both requests fall.

The decision is made by two cross-coupled NAND2 gates, ``latch_a = nand(a, latch_b)`` and
``latch_b = nand(b, latch_a)``. In each NMOS stack the feedback transistor is on top and the
request transistor at ground. The request pins are the stage inputs, which also drive the
hold chains, and with the request transistor at ground its drain is the stack node, which
falls with the request whichever side wins. The winning latch node therefore does not couple
into its own request pin, and the hold chains see the same edge on both inputs.

Each latch node is followed by a metastability filter, an inverter whose PMOS source is the
other latch node (``filter_a`` is driven by ``latch_a`` and sourced from ``latch_b``). The
filter output can only rise once the other node exceeds its own node by a PMOS threshold,
so two latch nodes that hang together at the metastable level keep both grants low. Two
inverters buffer the filter output to the grant. The first is skewed toward a strong NMOS
and the second toward a strong PMOS, because only the rising grant is timed.

Both halves are identical device for device, so the systematic decision offset is zero.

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

Each request is driven by the output inverter of a delay unit and also drives one hold
chain. Each grant drives the select input of one swap_mux and about 5 fF of wire.

Sizes
-----

=========================  =============  ===============================================
Devices (a half, M1)       W/L (µm)       Reason
=========================  =============  ===============================================
M1pr, request pull-up      1/0.13         re-arm only
M1pf, feedback PMOS        4/0.13         lifts the metastable point toward mid-supply
M1nf, feedback NMOS        3/0.18         on top, L 0.18 µm for a lower threshold at slow_cold
M1nr, request NMOS         3/0.18         at ground, so the request pin sees no latch swing
M1fp, M1fn, filter         1, 0.3/0.13    small load on the latch nodes
M1ip, M1in, inverter       0.5, 2/0.13    skewed for the rising grant
M1op, M1on, grant driver   8, 1/0.13      drives the select input and wire
=========================  =============  ===============================================

The b half (M2) is the same. The cell has 20 transistors.

The NAND latch resolves slowly at this supply because at its metastable point both
transistor types are close to threshold. The kit shows a reverse short-channel effect, so a
longer NMOS has a lower threshold (0.51 V at L = 0.13 µm and 0.44 V at L = 0.18 µm, ss at
−40 °C), and L = 0.18 µm is used for the latch NMOS.

Measured figures
----------------

The bench ``benches/arbiter_char.sp`` drives each request from a PWL source through an
``sg13g2_inv_1`` and an inverter of a PMOS 2/0.13 µm and an NMOS 1/0.13 µm, the output
inverter of a delay unit. Each request is also loaded by an ``sg13g2_inv_1``, the first cell
of its hold chain. Each grant is loaded with the select input of one swap_mux and 5 fF.
Resolution runs from the later request at vdd/2 to the grant at vdd/2, and the worse of
the two orders is given. The decision offset is the a-minus-b arrival at which the decision
flips, found by 13 halvings of a 5 ps interval with ``alterparam`` in the control loop.

Command: ``signoff sim signoff/rostime.toml arbiter_char --corner C`` for each corner C.

==================================  ======  =========  ========
Figure                              tt      slow_cold  fast_hot
==================================  ======  =========  ========
resolution, 10 ps apart (ps)        187.9   349.5      125.4
resolution, 5 ps apart (ps)         209.4   403.1      141.0
resolution, 1 ps apart (ps)         257.8   533.6      174.5
a-first minus b-first at 1 ps (ps)  0       0          0
decision offset (ps)                0.0001  0.0001     0.0001
request slew, 10-90 (ps)            65.1    90.5       49.8
grant slew, 10-90 (ps)              45.8    61.0       36.6
grant fall after re-arm (ps)        522     813        374
losing grant peak (mV)              0.18    0.09       0.26
energy per cycle (fJ)               151     116        195
==================================  ======  =========  ========

The energy is that of one arbiter over one decision and re-arm, including charging one
select input of the swap_mux. Mismatch of the offset was not run on this version.

Speed
-----

The resolution sets the hold pair of every swap stage (see the swap_mux page), and the
hold pair is too long for the conversion time at both corners. The following attempts to
make the cell faster were run in plain ngspice on a copy of the cell with sized parameters,
with the same drivers and loads as the bench (requests 0, 1, 5 and 10 ps apart):

1. Sizing, request NMOS still on top. L of 0.25 µm and 0.35 µm for the latch NMOS made it
   slower (slow_cold, 10 ps: 337 and 389 ps against 314 ps). A feedback PMOS of 2.5 µm
   or 6 µm, a request NMOS of 6 µm, a feedback NMOS of 5 µm, and L = 0.15 µm with a
   stronger grant driver each moved the 10 ps figure at slow_cold by 13 ps or less.
2. A filter NMOS (gate on the other latch node, source on its own node) into a single
   grant inverter, with a PMOS keeper gated by the grant and a reset PMOS gated by the
   request. It removed one inverter and gave 197 ps at tt for 5 ps and 306 ps at slow_cold
   for 10 ps (205 and 314 ps before). The gain is small against its new ratioed node, and
   it was not adopted.
3. The request NMOS at ground, adopted to stop the kickback described below, costs
   35 ps at slow_cold for 10 ps (314 to 350 ps) and 4 ps at tt for 5 ps.

The time constant of the loaded latch is about 30 ps at tt and about 80 ps at slow_cold,
against the conversion budget's need of about 170 ps at tt for 5 ps and about 250 ps at
slow_cold for 10 ps. No sizing of this latch reaches that, so the figure stays open.

Design problems met
-------------------

With the request NMOS on top of the stack, the falling latch node of the winner coupled
through its gate-drain capacitance into its own request pin, which also drives the hold
chain. The leading edge reached the multiplexer late, and a swap stage lost 4 ps of a 50 ps
residual at tt (1 ps at 1 ps). With the request NMOS at ground the stack node falls with
the request on both sides, and the loss at 50 ps dropped to 1.1 ps, most of which is now
the grant settling in the multiplexer.

With balanced buffer inverters (1 µm and 0.5 µm, then 4 µm and 2 µm), a lone request took
250 ps to its grant. Skewing both inverters toward the rising grant brought resolution at
100 ps apart from 150 ps to about 60 ps.

With a 0.5 µm request pull-up the grant fell 1.07 ns after the requests at slow_cold. The
1 µm pull-up brings this to 0.8 ns at little cost in resolution.
