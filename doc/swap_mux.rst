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
inverter of a delay unit.

The hold delays the leading edge until the grant has reached the multiplexer, so for any
interval of at least 5 ps at tt (0.25 LSB) and 10 ps at slow_cold (0.5 LSB) the output
difference from lead to lag follows the input difference. A smaller residual is lost, because the
multiplexer waits for the grant and both edges leave together.

A hold chain (``hold_chain in out vdd vss``) is four inverters with eight transistors. The
first has the devices of an ``sg13g2_inv_1``, so the delay unit sees the same load as from
a kit cell. Its falling output turns on a PMOS of 1.48/0.25 µm, which charges the gate of a
28 µm NMOS as a slow ramp. That NMOS is a detector. Its reset PMOS is only 0.3 µm wide, so
it trips close to its threshold, and it pulls the gate of an 8 µm PMOS down quickly, which
gives the multiplexer's data pins a sharp edge. Most of the delay is the time the ramp takes
to reach the detector's threshold. The three reset devices return the chain low 1.25 ns
after the input falls at tt and 2.05 ns after at slow_cold (0.24 and 0.38 ns for eight kit
cells, plain ngspice). The multiplexer's outputs fall with the grants before that, and
re-arm takes far longer.

The chain must grow over the corners as the arbiter's resolution does. For 10 ps the
arbiter takes 1.86 times as long at slow_cold as at tt, and eight kit cells take 1.60 times
as long. A long channel gives a long delay from few devices and matches well, but it does
not track. The kit's NMOS threshold falls with length (0.40 V at 0.13 µm and 0.20 V at
1 µm, tt), and a long device loses little current at slow_cold, so chains with long-channel
inner stages grew only 1.30 to 1.47 times (see the record below). A short and wide detector
gains the other way, because its threshold rises by 0.11 V at slow_cold and falls by 0.11 V
at fast_hot. The ramp's length of 0.25 µm balances the two and keeps the ramp's mismatch
low. At 0.13 µm each 2 nm of the kit's length spread moves the PMOS current by 2%, against
0.6% at 0.25 µm. The detector is wide because its threshold mismatch is divided by the
slope of the ramp, and its gate is then the ramp's load.

The chain grows 1.57 times from tt to slow_cold, so it is sized for slow_cold, where it
holds 385 ps against the 382 ps of eight kit cells. It is then 7 ps longer at tt and 1 ps
shorter at fast_hot. Its mismatch is that of eight kit cells (2.69 against 2.67 ps sigma
over 30 seeds). It has half the transistors of eight kit cells, and the stage_char deck
takes 15 to 20% less CPU time (median of six runs at tt and at slow_cold on a shared
machine). It draws about 55 fJ more than eight kit cells for each edge and reset, which is
0.8 pJ a conversion for the 14 chains and 8 µW at 10 MS/s (tt, plain ngspice).

==========================  =========  ==  =====================================================
Devices                     W/L (µm)   ng  Reason
==========================  =========  ==  =====================================================
xmp1 (input pull-up)        1.12/0.13  1   an ``sg13g2_inv_1``, the same load on the delay unit
xmn1 (input, timed)         0.74/0.13  1   an ``sg13g2_inv_1``, the same load on the delay unit
xmp2 (ramp)                 1.48/0.25  1   slow ramp, length against the 2 nm length spread
xmn3 (detector)             28/0.13    14  short for a tracking threshold, wide for matching
xmp4 (output)               8/0.13     4   sharp edge into the multiplexer's data pins
xmn2, xmp3, xmn4 (reset)    0.3/0.13   1   weak, so the detector trips near its threshold
==========================  =========  ==  =====================================================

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
Every figure below is from these runs on the four-inverter hold chain, with the solver
options of ``signoff/rostime.toml`` (``method=trap reltol=1e-4 trtol=10 vntol=1e-4
abstol=1e-10 klu``). The same runs on eight kit cells are in the hold chain record below.

==========================================  ======  =========  ========
Figure                                      tt      slow_cold  fast_hot
==========================================  ======  =========  ========
residual lost, 1 ps apart (ps)              0.84    0.99       0.77
residual lost, 5 ps apart (ps)              −0.14   4.48       −0.09
residual lost, 10 ps apart (ps)             −0.32   0.28       −0.16
residual lost, 50 ps apart (ps)             1.22    1.15       0.89
latency, 1 ps apart (ps)                    311.1   615.2      215.3
latency, 10 ps apart (ps)                   297.8   458.7      207.5
latency, 50 ps apart (ps)                   295.1   454.6      205.8
hold chain delay (ps)                       245.9   385.4      167.2
multiplexer delay, data to lead (ps)        50.4    70.4       39.5
multiplexer lead minus lag, 50 ps (ps)      0.59    0.91       0.78
output rise, 20-80 (ps)                     21.3    28.5       17.0
unit output inverter rise, 20-80 (ps)       21.5    30.2       16.8
==========================================  ======  =========  ========

With mismatch over 30 seeds at tt (drivers and loads of the bench included), against eight
kit cells run with the same seeds:

==============================================  ===============  ===============
Figure                                          four inverters   eight kit cells
                                                mean / sigma     mean / sigma
==============================================  ===============  ===============
multiplexer lead minus lag, a leads (ps)        0.46 / 0.92      0.63 / 1.09
multiplexer lead minus lag, b leads (ps)        0.73 / 0.68      0.67 / 0.95
hold chain delay (ps)                           246.5 / 2.69     239.3 / 2.67
residual lost, 5 ps apart, a leads (ps)         0.48 / 3.15      0.53 / 2.72
residual lost, 5 ps apart, b leads (ps)         −0.94 / 3.04     0.19 / 3.50
residual lost, 10 ps apart, a leads (ps)        −0.30 / 4.83     −0.12 / 4.36
residual lost, 10 ps apart, b leads (ps)        −0.21 / 3.43     0.23 / 4.24
residual lost, 50 ps apart, a leads (ps)        0.71 / 3.17      1.72 / 3.02
residual lost, 50 ps apart, b leads (ps)        2.48 / 3.90      2.55 / 3.92
==============================================  ===============  ===============

A 30-seed sigma scatters by about 13%, so the two chains match equally well.

The multiplexer alone, with its grant settled 300 ps ahead and its data pins driven by an
``sg13g2_inv_1`` and ``sg13g2_inv_4``, gave a lead-to-lag difference of 0.02 to 0.09 ps for
data 10, 20, 50 and 400 ps apart at tt (plain ngspice, not a listed bench).

Open figures
~~~~~~~~~~~~

- Latency. Seven stages at 298 ps (tt) and 459 ps (slow_cold) exceed the 250 ps and 350 ps
  a stage has in the conversion time, by about 0.35 ns and 0.75 ns in all. The arbiter's
  resolution sets it (see the arbiter page).
- Multiplexer lead-to-lag in the stage. The grant of the 50 ps case reaches vdd/2 only
  about 70 ps before the held leading edge at tt and is still rising, so the leading edge
  passes a select transistor that is not fully on. With four more inverters in a hold
  chain of eight kit cells the difference fell to 0.0005 ps, at 395 ps of latency. The
  0.5 ps budget is missed by 0.1 to 0.4 ps.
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
chain, so eight cells were used until the four-inverter chain replaced them.

Hold chain record
~~~~~~~~~~~~~~~~~

Eight kit cells (six ``sg13g2_inv_1``, one ``sg13g2_inv_2`` and one ``sg13g2_inv_4``, 16
transistors) gave these figures with the same command and solver options as above:

==========================================  ======  =========  ========
Figure                                      tt      slow_cold  fast_hot
==========================================  ======  =========  ========
residual lost, 1 ps apart (ps)              0.95    0.99       0.76
residual lost, 5 ps apart (ps)              −0.10   4.48       −0.03
residual lost, 10 ps apart (ps)             −0.21   0.37       −0.17
residual lost, 50 ps apart (ps)             1.10    1.31       0.74
latency, 1 ps apart (ps)                    310.8   616.6      215.5
latency, 10 ps apart (ps)                   290.8   458.0      208.1
latency, 50 ps apart (ps)                   288.0   453.3      206.4
hold chain delay (ps)                       238.7   382.1      167.9
multiplexer delay, data to lead (ps)        50.4    72.5       39.2
multiplexer lead minus lag, 50 ps (ps)      0.66    0.88       0.71
output rise, 20-80 (ps)                     21.5    28.7       17.0
==========================================  ======  =========  ========

The four-inverter chain was first sized in plain ngspice (not a listed bench) on a copy of
the stage_char fixture. One chain is driven by a unit output inverter, with an arbiter on its
input and a swap_mux on its output, and its delay is taken from input to output at vdd/2.
Eight kit cells gave 238.7, 381.6 and 167.9 ps there, as on stage_char. Sigma is over 60
chains in two runs of 30 (seeds 1 and 2, ``mos_tt_mismatch``), where eight kit cells gave
2.61 ps. Every chain starts with the devices of an ``sg13g2_inv_1``.

=====================================================  ======  =========  ========  =====  =====
Stages 2 to 4                                          tt      slow_cold  fast_hot  ratio  sigma
=====================================================  ======  =========  ========  =====  =====
PMOS 1/0.5 and NMOS 1/0.5 timed, PMOS 4.48             243.1   317.1      202.7     1.30
timed 2/0.13, loads NMOS 0.85/2 and PMOS 1/2           250.0   366.7      188.4     1.47   4.80
PMOS ramp 0.4/1, NMOS detector 1.5/0.13, PMOS 2.24     368.8   501.6      284.9     1.36
inverters of 0.3/0.45 µm, ``sg13g2_inv_4``             178.3   294.5      127.6     1.65   5.12
PMOS ramp 0.5/0.2, 12 µm detector, PMOS 4.48           241.7   390.6      159.8     1.62   3.33
PMOS ramp 1/0.3, 20 µm detector, PMOS 4.48             278.0   427.0      191.4     1.54   2.72
PMOS ramp 1.5/0.25, 28 µm detector, PMOS 8             244.2   382.4      166.2     1.57   2.52
PMOS ramp 1.48/0.25, 28 µm detector, PMOS 8 (used)     245.8   385.0      167.2     1.57
=====================================================  ======  =========  ========  =====  =====

Delays are in ps, and the ratio is slow_cold over tt. The reset devices were 0.15/0.13 µm in
rows 3, 5 and 6 and 0.3/0.13 µm in rows 1, 7 and 8.

The detector chains were then run on stage_char (command above, delays in ps, a blank was
not run):

=================================  ======  =========  ========  ==========  ==========  ==========
Ramp, detector, output PMOS        hold    hold       hold      lost 10 ps  latency     lead-lag
                                   tt      slow_cold  fast_hot  slow_cold   10 ps       50 ps
                                                                            slow_cold   slow_cold
=================================  ======  =========  ========  ==========  ==========  ==========
1/0.2, 24 µm, 8 µm                 241.8   391.6      159.4     −0.06       465.8       0.85
1.5/0.25, 28 µm, 8 µm              244.4   382.8      166.3     0.40        456.2       0.95
1.5/0.25, 28 µm, 12 µm             243.9   382.9      165.5     0.44        455.1       0.90
1.5/0.25, 32 µm, 8 µm              261.4   411.6                −0.14       484.4       0.55
1.5/0.25, 36 µm, 8 µm              278.0   439.9                −0.33       512.9       0.31
1.46/0.25, 28 µm, 8 µm             247.5   388.1                0.19        461.3       0.87
1.48/0.25, 28 µm, 8 µm (used)      245.9   385.4      167.2     0.28        458.7       0.91
=================================  ======  =========  ========  ==========  ==========  ==========

The first row lost no residual but added 8 ps of latency at slow_cold and raised the
multiplexer's lead-to-lag difference at fast_hot to 0.94 ps, because its hold at fast_hot
was 9 ps shorter. A 12 µm output PMOS gained 1 ps of latency and nothing in residual. The
hold is steep in the detector's width (about 4 ps a micrometre at tt), so the ramp's width
trims it.

Failures met on the way:

- Long channels in the timed path did not track the corners (the first three rows of the
  plain ngspice table). A long NMOS has a low threshold in this kit and loses little
  current at slow_cold. The fix is a short detector, whose threshold tracks, after a ramp
  of only 0.25 µm.
- A long reset device is in its linear region while the input moves, and its gate-to-channel
  capacitance couples the input swing into its own output. The ramp node fell to −0.30 V
  and a detector output rose to 1.68 V before either moved the right way, and this delay
  does not track. The reset devices are 0.3/0.13 µm.
- Short, narrow inverters tracked but spread by 5.1 ps, 4.9 ps of it from the 0.3 µm NMOS
  that drove the output cell.
- A 4.48 µm output PMOS after the detector gave a 36 to 40 ps data edge (23.6 ps for eight
  kit cells). The 8 µm PMOS gives 29 ps, and the multiplexer's delay and output edge stay
  as with eight kit cells.
