Converter
=========

The converter ``sa_tdc`` (``spice/sa_tdc.sp``) is a feedforward successive-approximation TDC with one set of delay lines. START and STOP are caught by two kit flip-flops (``sg13g2_dfrbp_1``, D tied high), which hold each edge until re-arm, so a short STOP pulse from a counter clock still converts. The START latch drives the slow line of D0 (eight units of the offset group) and the STOP latch its fast line (eight fast units), so the interval enters stage 1 as a signed residual around 128 LSB.

Each swap stage (``spice/swap_stage.sp``) starts with an equalizer pair, two fast-biased delay units identical to the line units. Their outputs feed the arbiter and two hold chains, and the hold chains feed the swap multiplexer. The multiplexer puts the leading edge on the stage's slow line and the lagging edge on its fast line, so the residual shrinks by the stage's weight. Stages 1 to 5 use the 80 ps group (16, 8, 4, 2 and 1 pairs), and stages 6 and 7 the 20 ps group (2 pairs and 1 pair). Stage 7 with its pair is ``lsb_stage`` (``spice/lsb_stage.sp``), the block that is drawn. Arbiter 8 sits behind its own equalizers and decides the last bit.

The decoder (``rtl/tdc_decoder.sv``, decoder.rst) forms the code from the grants and raises DONE once both latches are set and arbiter 8 has decided. It is simulated as its Yosys netlist on the kit's cells.

Lines are binary hierarchies of separate unit instances (``spice/delay_lines.sp``), never copies made with ``m``, so that every unit draws its own mismatch. Each unit's output carries an estimated wire load of 2 fF, the grants 5 fF inside the stage and 10 fF to the decoder, and the re-arm nets 20 fF.

Ports
-----

========== ========= ==================================================
Port       Direction Description
========== ========= ==================================================
start      input     START, rising edge
stop       input     STOP, rising edge, after START
rearm      input     high clears the latches and every line; low arms
coarse     input     1 selects the coarse range (80 ps LSB)
iref       input     reference current, 10 uA into the pin
code[7:0]  output    conversion result, valid when ``done`` is high
done       output    high once the code has settled
vdd        inout     supply, 1.08 to 1.32 V
vss        inout     ground
========== ========= ==================================================

Operation
---------

The host holds ``rearm`` high for at least 10 ns, then low to arm the converter. START and STOP follow. DONE rises once the code is valid, and the host reads the code and raises ``rearm`` again. A lone START or a lone STOP never raises DONE, so a lost edge shows up as a time-out. After a change of ``coarse`` the bias lines need 10 us to settle (bias_gen.rst).

Re-arm does not travel down the lines. Every delay unit has its own re-arm devices on ``rearm`` and ``rearm_b``, buffered once at the top by an ``sg13g2_buf_8`` and an ``sg13g2_inv_8``, so all nodes return low together.
