Output decoder
==============

The decoder ``tdc_decoder`` (``rtl/tdc_decoder.sv``) turns the grants of the
eight arbiters into the binary code and raises ``done`` once the code is
valid. It is purely combinational, with no clock and no register. Arbiter *k*
gives the decision d\ :sub:`k` = ``ga[k]``, which is 1 when its input a led,
and the code is the running XNOR of the decisions.

Function
--------

======== =============================
Bit      Value
======== =============================
code[7]  d1
code[6]  code[7] XNOR d2
code[5]  code[6] XNOR d3
code[4]  code[5] XNOR d4
code[3]  code[4] XNOR d5
code[2]  code[3] XNOR d6
code[1]  code[2] XNOR d7
code[0]  code[1] XNOR d8
done     (ga[8] OR gb[8]) AND start_q AND stop_q, delayed
======== =============================

After a re-arm every grant is low, so ``code`` reads 0x55 and ``done`` is low.
The decoder does not use ``gb[7:1]``.

Ports
-----

========= ========= ====== ==============================================
Port      Direction Width  Description
========= ========= ====== ==============================================
ga[8:1]   input     8      grant a of arbiters 1 to 8 (input a led)
gb[8:1]   input     8      grant b of arbiters 1 to 8 (input b led)
start_q   input     1      START edge latch output
stop_q    input     1      STOP edge latch output
code[7:0] output    8      conversion result
done      output    1      asserted after ``code`` has settled
========= ========= ====== ==============================================

Done delay
----------

The grants of arbiters 1 to 7 settle long before arbiter 8 decides, so the
critical case is ``code[0]``, which changes one XNOR after ``ga[8]`` rises,
against ``done``, which rises one AND-OR after ``ga[8]`` or ``gb[8]``. The
``done`` path therefore ends in one kit delay cell, instance ``u_done_delay``
of ``sg13g2_dlygate4sd3_1``, instantiated by hand in the RTL.

The instance carries ``(* keep, dont_touch = 1 *)``. Yosys keeps it for
``keep``, and the attribute is written into the gate netlist. OpenROAD reads
``dont_touch`` from that netlist only as a number. A string value such as
``"true"`` stops ``read_verilog`` with a ``stoi`` error, so the value must stay
numeric. With the numeric value, ``remove_buffers`` in OpenROAD 26Q2 was run
on the synthesised netlist and left ``u_done_delay`` in place.

Every timed edge of the converter is rising, so only the rising edge of
``done`` is timed. Its fall after a re-arm is not.

Measured margin
---------------

The margin is the time from the last 50 % crossing of any ``code`` bit to the
50 % crossing of the rising ``done``, within one conversion. It was measured
on ``build/spice/tdc_decoder.sp`` with the kit transistor models in ngspice-45.
Every input was driven by ``sg13g2_buf_1`` from a PWL source with 30 ps edges.
Nine conversions were run at each corner: five with the grants of arbiters 1
to 7 at least 1 ns before arbiter 8, and four with arbiter 7 resolving 200 ps
before arbiter 8. Arbiter 8 chose input a in six of them, which makes
``code[0]`` change together with ``done``. The code matched the function table
in every conversion, and ``done`` crossed 50 % exactly once.

Two output loads were run. In the nominal load, every output drives two
``sg13g2_inv_1``. In the heavy load, every ``code`` bit drives ``sg13g2_buf_8``
and 20 fF while ``done`` keeps the nominal load.

========== ======= ===== ======== ============= =============
Corner     Models  VDD   Temp.    Margin,       Margin,
                                  nominal load  heavy load
========== ======= ===== ======== ============= =============
tt         mos_tt  1.20  27 °C    380 ps        176 ps
slow_cold  mos_ss  1.08  -40 °C   478 ps        185 ps
fast_hot   mos_ff  1.32  85 °C    328 ps        232 ps
========== ======= ===== ======== ============= =============

The required margin is at least 100 ps at every corner. The delay from the
input of the ``ga[8]`` or ``gb[8]`` driver to ``done`` was at most 567 ps (tt),
760 ps (slow_cold) and 469 ps (fast_hot).

Synthesis and SPICE netlist
---------------------------

``make decoder`` runs ``scripts/synth_decoder.tcl`` in Yosys onto the kit
standard cells (typical 1.20 V, 25 °C library), which writes
``build/decoder/tdc_decoder.v``. Output ports driven straight from an input get
an ``sg13g2_buf_1`` because a SPICE subcircuit cannot join two ports without a
device. ``scripts/verilog_to_spice.py`` then writes
``build/spice/tdc_decoder.sp``::

   .subckt tdc_decoder ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 start_q stop_q code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss

The netlist has 15 cells (163.3 µm²): five ``sg13g2_xnor2_1``, two
``sg13g2_xor2_1``, four ``sg13g2_inv_1``, one each of ``sg13g2_o21ai_1``,
``sg13g2_nor2_1`` and ``sg13g2_buf_1``, and the delay cell. The subcircuit
references the kit cells by name and does not contain them, so a deck must
include ``sg13g2_stdcell.spice``.

The converter places pins in the port order of the kit ``.subckt`` lines and
ties ``VDD`` and ``VSS`` to ``vdd`` and ``vss``. Constants become ``vdd`` or
``vss``, assigns join nets, and bus or escaped names lose their brackets
(``ga[1]`` becomes ``ga1``). It stops with a message on an unknown cell, a line
it cannot parse, a missing pin, ports shorted by an assign, or names that clash
once ngspice folds their case. ``tests/test_verilog_to_spice.py`` covers these
cases.

Logic simulation
----------------

The RTL and the gate netlist were each run in Icarus Verilog 13 (``-g2012``)
against a parity reference over every value of ``ga``, ``gb``, ``start_q``
and ``stop_q`` (262 144 input vectors), with no mismatch. The kit cell models
(``sg13g2_stdcell.v`` with ``sg13g2_udp.v``) must be compiled with the
decoder. Icarus prints a ``sorry: ifnone`` line for each conditional specify
path in them and still builds the simulation.
