Converter
=========

The converter ``sa_tdc`` (``spice/sa_tdc.sp``) is a feedforward successive-approximation TDC with one set of delay lines. START and STOP are caught by two kit flip-flops (``sg13g2_dfrbp_1``, D tied high), which hold each edge until re-arm, so a short STOP pulse from a counter clock still converts. The START latch drives the slow line of D0 (ten units of the offset group) and the STOP latch its fast line (ten fast units), so the interval enters stage 1 as a signed residual around 128 LSB.

Each swap stage (``spice/swap_stage.sp``) takes its two inputs straight into the arbiter and into two hold chains, and the hold chains feed the swap multiplexer. The multiplexer puts the leading edge on the stage's slow line and the lagging edge on its fast line, so the residual shrinks by the stage's weight. Every unit passes a sharp edge whose shape does not depend on its ramp, and the multiplexer's outputs have the same edge, so no stage needs an equalizer. Stages 1 to 4 use the 160 ps group (8, 4, 2 and 1 pairs), stage 5 one pair of the 80 ps group, and stages 6 and 7 the 20 ps group (2 pairs and 1 pair). Stage 7 with its pair is ``lsb_stage`` (``spice/lsb_stage.sp``), the block that is drawn (layout.rst), and every bench of the converter simulates it as extracted from its layout. D1's slow line takes its starving gate from the trim bank (``trim_bank``, trim_bank.rst), a trimmed offset from the 160 ps line. Arbiter 8 decides the last bit with the same input load as a swap stage.

The 160 ps group replaces the 80 ps group on D1 to D4 because the fast unit takes 109 ps at tt and 152 ps at slow_cold, against the 90 and 125 ps that 42 fast units on the STOP path would allow (delay_unit.rst). With the 160 ps group the STOP path holds 29 fast units. D0 is ten pairs of an offset group at I_f/7.5, because the exact 4:1 range step needs finger counts that divide by four in every group, and I_f/9 does not with the fast group's 60 fingers (bias_gen.rst).

The decoder (``rtl/tdc_decoder.sv``, decoder.rst) forms the code from the grants and raises DONE once both latches are set and arbiter 8 has decided. It is simulated as its Yosys netlist on the kit's cells.

Lines are binary hierarchies of separate unit instances (``spice/delay_lines.sp``), never copies made with ``m``, so that every unit draws its own mismatch. Each unit's output carries an estimated wire load of 2 fF, the grants 5 fF inside the stage and 10 fF to the decoder, the re-arm net 40 fF, and each bias line 10 to 60 fF. lsb_stage has no estimated loads, because its extracted netlist brings its own.

Ports
-----

========== ========= ==================================================
Port       Direction Description
========== ========= ==================================================
start      input     START, rising edge
stop       input     STOP, rising edge, after START
rearm      input     high clears the latches and every line; low arms
coarse     input     1 selects the coarse range (80 ps LSB)
trim[5:0]  input     D1 trim code, offset binary, static; 32 is nominal
iref       input     reference current, 10 uA into the pin
code[7:0]  output    conversion result, valid when ``done`` is high
done       output    high once the code has settled
vdd        inout     supply, 1.08 to 1.32 V
vss        inout     ground
========== ========= ==================================================

Operation
---------

At start-up the host loads ``trim[5:0]`` with the die's code from its own non-volatile memory (code 32 is no offset), and keeps it static. The code is found at the die's production test at 1.2 V and 27 C, and it holds msb_lsb within the specification there only (trim_bank.rst, Mismatch). The first conversion waits for the bias lines, which come within 0.1% of their currents, D1's line last, 13 us after the start of a 1 us supply ramp at tt, slow_cold and fast_hot with the trim code applied from the start (bias_gen.rst, Results); slow silicon at 85 C and 1.08 V needs longer (18 us in one run). The host holds ``rearm`` high for at least 10 ns, then low to arm the converter. START and STOP follow. DONE rises once the code is valid, and the host reads the code and raises ``rearm`` again. A lone START or a lone STOP never raises DONE, so a lost edge shows up as a time-out.

STOP to DONE is longest near zero interval, and a time-out must allow for it. The time from START to DONE grows by half the interval (the Tin/2 term of T = (n-1)Tm + FSR/2 + Tin/2, Szyduczyński, SA-TDC thesis summary, Hypotheses IV and V), so STOP to DONE shrinks by half the interval, and near zero it is about half the full-scale interval longer than at full scale, where tconv_fine is timed. The sequence bench holds DONE within 20 ns of STOP for each of its conversions, down to a 3.5 LSB interval, and met that at tt, slow_cold and fast_hot in the fine range; the agreement bench holds the coarse range within 60 ns, down to 8.5 LSB, and met that at tt.

After a change of ``coarse`` the bias lines come within 0.1% of their currents, D1's line last, 17 us later into the coarse range and 9 us later into the fine range at tt, slow_cold and fast_hot (bias_gen.rst, Results); slow silicon at 85 C and 1.08 V needs longer (27 and 12 us in one run).

Re-arm does not travel down the lines. Every delay unit precharges its timed node through its own PMOS on ``rearm_b``, which an ``sg13g2_inv_8`` drives from ``rearm``, and the detector then returns the unit's output low.
