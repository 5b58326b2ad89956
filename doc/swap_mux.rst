Swap multiplexer and swap stage
===============================

Swap multiplexer
----------------

The swap multiplexer ``swap_mux`` (``xschem/swap_mux.sch``) puts the leading edge of a
stage on its ``lead`` output and the lagging edge on ``lag``, as chosen by the arbiter
grants::

   lead = ga·a + gb·b
   lag  = ga·b + gb·a

Both outputs are low while neither grant is asserted. The grant should be settled before the
data edges arrive, and only the rising data edge is timed.

Each output is a NAND of two NAND2 gates. The first-level gates are
``lead_ga = nand(ga, a)``, ``lead_gb = nand(gb, b)``, ``lag_ga = nand(ga, b)`` and
``lag_gb = nand(gb, a)``, and the outputs are ``lead = nand(lead_ga, lead_gb)`` and
``lag = nand(lag_ga, lag_gb)``. The four first-level gates are identical, with the data
transistor on top of the NMOS stack and the select transistor at ground, so the stack node
is already discharged when the data edge arrives. In the output gates the two NMOS stacks
are drawn twice in mirrored order, so both inputs sit at the same stack position. The four
data delays therefore pass through the same devices in the same positions, and each data
and select pin sees the same load.

Each output gate rises through one PMOS of 2.8/0.13 µm into the switch gate of the first
delay unit of a line (NMOS 2/0.13 µm) and 2 fF of wire. Its 20-80 % rise time matches that
of a delay unit's output inverter (PMOS 2/0.13 µm, NMOS 1/0.13 µm) into the same load
within 0.4 ps at tt and fast_hot and 1.6 ps at slow_cold, so the first unit of each line
sees the same edge as every other unit.

The idle first-level gate of each output is disturbed when its data input rises, and the
disturbance reaches the output through the output PMOS of that input. The leading output
sees it after its own edge and the lagging output before, so the difference from lead to lag
would depend on the interval. The data NMOS is therefore narrow (3 µm, L 0.3 µm for its
threshold matching) and the select PMOS wide (4 µm), which holds the idle node.

Ports
~~~~~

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
~~~~~

============================  =========  ==  ======================================================
Devices                       W/L (µm)   ng  Reason
============================  =========  ==  ======================================================
M1nd..M4nd (data, top)        3/0.3      2   0.9 µm² gate for threshold mismatch, little gate-drain coupling
M1ns..M4ns (select, bottom)   6/0.13     2   twice the data width
M1pd..M4pd (data pull-up)     0.3/0.13   1   small, so the select PMOS sets the idle node
M1ps..M4ps (select pull-up)   4/0.13     1   holds the idle node against the data edge
M5p1, M5p2 (and M6)           2.8/0.13   1   timed rise, the edge of a unit output inverter
M5n1..n4 (and M6)             0.4/0.13   1   untimed fall, mirrored stacks
============================  =========  ==  ======================================================

The cell has 28 transistors. The four parallel timed PMOS of each output input are now
one device each.

Hold pair and swap stage
------------------------

``swap_stage a b ga gb lead lag vdd vss`` (``spice/swap_stage.sp``) contains the arbiter,
two hold chains and the swap multiplexer, with 5 fF of wire on each grant. The arbiter and
the hold chains take the stage inputs ``a`` and ``b`` directly, each driven by the output
inverter of a delay unit. A hold chain is six ``sg13g2_inv_1``, one ``sg13g2_inv_2`` and one
``sg13g2_inv_4``, whose sharp edge drives the multiplexer's data input.

The hold delays the leading edge until the grant has reached the multiplexer, so for any
interval of at least 5 ps at tt (0.25 LSB) and 10 ps at slow_cold (0.5 LSB) the output
difference from lead to lag follows the input difference. A smaller residual is lost, because the
multiplexer waits for the grant and both edges leave together. An even number of kit
inverters gives steps of about 55 ps at tt. Six cells would give about 185 ps at tt (an
estimate from the eight-cell chain, not simulated), below the 215 ps that a 5 ps residual
needs, so eight is the shortest chain.

``final_stage a b ga gb vdd vss`` is arbiter 8 with the same wire and the same input load as
a swap stage (one ``sg13g2_inv_1`` on each input).

Measured figures
----------------

The bench ``benches/stage_char.sp`` drives one swap_stage per case from PWL sources through
an ``sg13g2_inv_1`` and a unit output inverter (PMOS 2/0.13 µm, NMOS 1/0.13 µm). Each output
is loaded by a unit switch gate (NMOS 2/0.13 µm) and 2 fF. The inputs are 1, 5, 10 and
50 ps apart, in both orders. Residual lost is the input difference minus the output
difference, both at vdd/2. Latency runs from the lagging input to the lagging output. The
multiplexer's lead-to-lag difference is taken from its own data pins to its outputs in the
50 ps case. The reference edge is a unit output inverter into the same load.

Command: ``signoff sim signoff/rostime.toml stage_char --corner C`` for each corner C, and
``--corner tt --samples 30`` for mismatch. Both orders gave the same figures at every corner.

==========================================  ======  =========  ========
Figure                                      tt      slow_cold  fast_hot
==========================================  ======  =========  ========
residual lost, 1 ps apart (ps)              0.95    0.99       0.75
residual lost, 5 ps apart (ps)              −0.10   4.48       −0.01
residual lost, 10 ps apart (ps)             −0.21   0.36       −0.16
residual lost, 50 ps apart (ps)             1.10    1.31       0.73
latency, 1 ps apart (ps)                    310.9   616.5      215.7
latency, 10 ps apart (ps)                   291.0   458.1      208.4
latency, 50 ps apart (ps)                   288.2   453.4      206.7
hold chain delay (ps)                       238.9   382.2      168.2
multiplexer delay, data to lead (ps)        50.4    72.5       39.2
multiplexer lead minus lag, 50 ps (ps)      0.66    0.88       0.71
output rise, 20-80 (ps)                     21.5    28.7       17.1
unit output inverter rise, 20-80 (ps)       21.6    30.2       16.8
==========================================  ======  =========  ========

With mismatch over 30 seeds at tt (drivers and loads of the bench included):

==============================================  =====  =====
Figure                                          mean   sigma
==============================================  =====  =====
multiplexer lead minus lag, a leads (ps)        0.63   1.09
multiplexer lead minus lag, b leads (ps)        0.66   0.95
hold chain delay (ps)                           239.5  2.67
residual lost, 10 ps apart, a leads (ps)        −0.13  4.35
residual lost, 50 ps apart, a leads (ps)        1.72   3.02
==============================================  =====  =====

The multiplexer alone, with its grant settled 300 ps ahead and its data pins driven by an
``sg13g2_inv_1`` and ``sg13g2_inv_4``, gave a lead-to-lag difference of 0.02 to 0.09 ps for
data 10, 20, 50 and 400 ps apart at tt (plain ngspice, not a listed bench).

Open figures
~~~~~~~~~~~~

- Latency. Seven stages at 291 ps (tt) and 458 ps (slow_cold) exceed the 250 ps and 350 ps
  a stage has in the conversion time, by about 0.3 ns and 0.75 ns in all. The arbiter's
  resolution sets it (see the arbiter page).
- Multiplexer lead-to-lag in the stage. The grant of the 50 ps case reaches vdd/2 only
  about 70 ps before the held leading edge at tt and is still rising, so the leading edge
  passes a select transistor that is not fully on. With four more inverters in each hold
  chain the difference fell to 0.0005 ps, at 395 ps of latency. The 0.5 ps budget is
  missed by 0.2 to 0.4 ps.
- Mismatch. The hold chains differ by about 3.8 ps (sigma) from each other, which shifts
  every residual by that much in opposite directions for the two decisions. The
  multiplexer's lead-to-lag sigma of about 1 ps includes the grant settling and the
  bench's own drivers.

Design problems met
-------------------

With output PMOS of 2 µm and the earlier first-level sizes (data NMOS 8/0.13 µm, select
PMOS 1 µm), the difference from lead to lag was +0.44 ps for data 20 ps apart and −0.51 ps for
50 ps apart, against 0.04 ps at 400 ps. The old multiplexer in the same test gave +0.47
and −0.42 ps. Tying the idle first-level inputs of the output gates to vdd removed it
(below 0.025 ps), which located the coupling. A stack-node precharge PMOS did not help,
and the select transistor on top gave −0.3 ps at 400 ps and 10 ps more delay. The data
NMOS of 3/0.3 µm and the select PMOS of 4 µm brought it to 0.09 ps or less.

With the arbiter's request NMOS on top of its stack, the stage lost 4 ps of a 50 ps
residual (see the arbiter page).

A hold chain of thirteen ``sg13g2_inv_1``, one ``sg13g2_inv_2`` and one ``sg13g2_inv_4``
(15 cells, inverting) gave 393 ps at tt. The kit inverter takes about 28 ps a stage in the
chain, so eight cells are used.

Four-inverter hold chain
~~~~~~~~~~~~~~~~~~~~~~~~

A hold chain of four inverters and eight transistors was built to halve the chains' share of
the simulated devices. Its first inverter has the devices of an ``sg13g2_inv_1``. A PMOS of
1.48/0.25 µm then charges the gate of a 28 µm NMOS detector as a slow ramp, and an 8 µm PMOS
gives the multiplexer a sharp edge. The three reset devices are 0.3/0.13 µm, so the detector
trips near its threshold. Long channels in the timed path were tried first and did not track
the corners, because a long NMOS has a low threshold in this kit and loses little current at
slow_cold (chains with long inner stages grew 1.30 to 1.47 times from tt to slow_cold, where
the arbiter grows 1.86 times). The short, wide detector tracks, because its threshold rises
by 0.11 V at slow_cold.

On stage_char it matched eight kit cells:

==========================================  ===============  ===============  ===============
Figure (ps), four inverters / kit cells      tt               slow_cold        fast_hot
==========================================  ===============  ===============  ===============
hold chain delay                            245.9 / 238.7    385.4 / 382.1    167.2 / 167.9
residual lost, 5 ps apart                   −0.14 / −0.10    4.48 / 4.48      −0.09 / −0.03
residual lost, 10 ps apart                  −0.32 / −0.21    0.28 / 0.37      −0.16 / −0.17
latency, 10 ps apart                        297.8 / 290.8    458.7 / 458.0    207.5 / 208.1
==========================================  ===============  ===============  ===============

Its hold delay spread by 2.69 ps over 30 seeds at tt, against 2.67 ps for kit cells with the
same seeds (``signoff sim signoff/rostime.toml stage_char``, solver options of
``signoff/rostime.toml``).

In the converter it raised the supply power at tt from 221.5 to 273.4 µW, and at slow_cold
from 202.4 to 256.4 µW (``signoff sim signoff/rostime.toml sequence``). The extra charge,
4.3 pC a period, is drawn while the converter re-arms. The delay units return their outputs
low slowly, so the first inverter's output rises slowly, and the ramp PMOS and its reset NMOS
conduct together for the whole edge. A chain driven by a sharp edge drew only 57 fJ more
than kit cells per cycle (plain ngspice). The sequence runs took 5 to 19% less time, which
did not pay for a quarter more power, so the eight kit cells stay. A reset that does not
overlap the ramp's pull-up would be needed before a chain of this kind is used.
