# rostime

rostime is an 8-bit successive-approximation time-to-digital converter for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). It is hard IP for a microcontroller's timer-capture peripheral, where it interpolates between counter ticks. It turns the interval from a rising START edge to a later rising STOP edge into an 8-bit code and a DONE flag, with a 20 ps LSB in the fine range and an 80 ps LSB in the coarse range.

The converter is a feedforward SA-TDC with one set of binary-weighted delay lines (Szyduczyński, SA-TDC thesis summary, Hypothesis I). Both edges run down one chain of stages. In each stage an arbiter decides which edge leads, and a swap multiplexer puts that edge on the slow line and the other on the fast line. Every weight is the difference between a slow and a fast line of identical current-starved units, so fixed gate delays cancel, and the range is selected by a 4:1 step of every starving current. Each unit has one starved transition and a three-inverter detector, so every edge between units has one shape, and each group's starving gate is set by a replica loop.

```
START -> edge latch -> D0 slow (offset group, 10 units) --> a1 -> arbiter 1 -> grants
STOP  -> edge latch -> D0 fast (fast group, 10 units) ----> b1 -> hold chains -> swap mux -> D1 slow -> a2
                                                                                          `-> D1 fast -> b2
         ... swap stages 2 to 7 (D1 to D4: 160 ps group, D5: 80 ps, D6 and D7: 20 ps; stage 7 is lsb_stage)
                                                                               a8, b8 -> arbiter 8
iref, coarse -> bias_gen (one replica loop a group) -> vbn of the fast, offset, 160, 80 and 20 ps groups, keeper bias vbk
vbn_160, trim[5:0] -> trim_bank -> vbn_d1, the trimmed gate line of D1's slow line
grants, latch outputs -> tdc_decoder -> code[7:0], done
```

## Results

Every row of the specification, with its limit. A figure names the bench and the corner. Every figure comes from the final check of 2026-12-22 (`.ci/run` on a clean clone of commit d9ca253, which runs `signoff run` on `signoff/lsb_stage.toml` and `signoff/rostime.toml`, doc/runtime.rst). That check ended in SIGNOFF PASS for lsb_stage and SIGNOFF OPEN for the converter, with both planted faults caught, and .ci/run exited 0. lsb_stage is drawn, and every bench of the converter (sequence, model, msb and agreement) simulates it as extracted from its layout (capacitance only), with every other block on its schematic, so every figure of a whole-converter or stage bench below includes the extracted stage. bias_loop_stability is the bias generator's alone. Rows not yet met or not yet built are listed in `signoff/pending` with their reasons, and CI prints that list.

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| fsr_ratio | 3.8 to 4.2 | 3.717 / 3.651 / 4.146 | model, tt / slow_cold / fast_hot | pending: the unit's ratio spreads by about 14% over the corners |
| tconv_fine | at most 10 ns | 6.07 / 9.04 / 4.56 ns | sequence, tt / slow_cold / fast_hot | met |
| dnl_fine | at most 0.5 LSB | not built; -1.0 LSB at codes 127 and 128 from the built weights (calculation, not a run) | model, tt / fast_hot | pending: the built weights already miss it at code 128 |
| inl_fine | at most 1.0 LSB | not built; 1.39 / 1.21 / 1.35 LSB from the built weights (calculation, not a run) | model, tt / slow_cold / fast_hot | pending: the built weights already miss it |
| msb_sigma | at most 0.2 LSB | 0.155 LSB after the D1 trim (1.53 LSB untrimmed), at the test condition only | msb, 30 seeds at tt | met |
| noise_fine | at most 0.3 LSB | not built | model | pending |
| power | at most 300 uW | 222.6 uW | sequence, tt | met |
| agreement | at most 1 LSB | not built | agreement and model | pending: needs the model |
| function_typ | 0 failures | 0 (fine), 0 (coarse) | agreement, tt | met |
| function_corners | 0 failures | 0 / 0 / 0 | sequence, tt / slow_cold / fast_hot | met |
| bias_loop_stability | at least 60 deg | 84.9 / 85.3 / 85.0 deg | bias_loop, tt / slow_cold / fast_hot | met |
| logic_bench | 0 | not built | logic | pending |
| logic_reset | 0 | not built | logic | pending |
| flow_violations | 0 | not built | flow | pending |
| flow_slack_slow | at least 0 ns | not built | flow | pending |
| flow_slack_fast | at least 0 ns | not built | flow | pending |
| dnl_fine_stretch (stretch) | at most 0.3 LSB | not built | model | printed only |
| noise_coarse (stretch) | at most 0.15 LSB | not built | model | printed only |

The project adds three rows of its own. tconv_full_scale_code holds the conversion timed for tconv_fine between codes 230 and 254, so that the time is never taken beyond this corner's full scale. It reads 252, 251 and 252 at tt, slow_cold and fast_hot. range_step holds the 4:1 range step of every group's unit current within 1% on the bias generator alone (bias_loop bench). It reads 0.09, 0.59 and 0.38% at tt, slow_cold and fast_hot. msb_sigma_held holds the MSB spread with each die's D1 code held away from its test condition (D1 trim, below).

The converter's planted fault, `tests/faults/range_step_left_on.patch`, leaves the 160 ps group at its fine current in the coarse range, and range_step catches it at every corner (75.0%). fsr_ratio moved to about 0.34 with it in the check of commit b181bf2, but it misses without the fault too, so sign-off counts no catch there (doc/design_notes.rst).

The drawn stage has its own configuration, `signoff/lsb_stage.toml`, which ends in SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match (104 devices, 12 ports), and the D7 weight of each decision on the extracted block between 14 and 30 ps at every corner in the fine range (23.78 / 24.06, 26.04 / 26.04 and 19.00 / 19.08 ps at tt, slow_cold and fast_hot, decisions a / b, from the stage's inputs to the next stage's), with its planted layout fault caught. The block is 40.8 by 48.0 um (doc/layout.rst).

The fine LSB, from the sum of the stage weights on the model bench, is 19.60, 24.50 and 17.19 ps at tt, slow_cold and fast_hot, and the coarse LSB 72.84, 89.45 and 71.27 ps. Each stage weighs from its inputs to the next stage's inputs. D0 sets the offset at 124.7, 126.4 and 128.1 LSB in the fine range (nominal 128). Offset and gain are meant to be corrected in firmware, and they are reported here before trim. The converter draws 222.6 uW at 10 MS/s at tt.

tconv_fine is timed at full scale. STOP to DONE is longest near zero interval, about half the full-scale interval longer than at full scale, so a host's time-out must allow for it. The sequence bench holds DONE within 20 ns of STOP down to a 3.5 LSB interval and met that at tt, slow_cold and fast_hot (doc/converter.rst, Operation, with the waits after power-up and after a change of range).

The DNL and INL figures above are a calculation from the stage weights that the model bench prints, with decision b's weights on both paths and an end-point fit, because the model is not built yet (signoff/pending). Stage 1 is lighter than stages 2 to 7 together at tt and fast_hot (9.2 and 5.5 ps), so codes 127 and 128 have no width.

### D1 trim

D1, the MSB weight, carries a 6-bit trim (`trim_bank`, doc/trim_bank.rst), which sets the starving gate line of D1's slow line a small offset away from the 160 ps line. The host loads `trim[5:0]` at start-up from its own non-volatile memory and keeps it static. The code is found at the die's production test at 1.2 V and 27 C. It is offset binary: code 32 sets no offset, and each code above or below moves the gate by 0.26 mV, which adds about 5.6 ps to D1 or takes it off at tt in the fine range and moves msb_lsb by about 0.29 LSB, about six untrimmed standard deviations each way over the code range. Every bench but msb and msb_held runs at code 32. The msb bench finds each die's code inside its own run: over 30 seeds at tt, msb_lsb spreads by 1.53 LSB before the trim (mean 126.4) and by 0.155 LSB after it (mean 127.9), with codes from 30 to 51.

The trimmed figure holds at the test condition only. The project's row msb_sigma_held holds each die's code, found at its own process, 1.2 V and 27 C, and reads msb_lsb at slow_cold and fast_hot (msb_held bench, 6 seeds at each). It reads 0.322 LSB at slow_cold and 0.274 LSB at fast_hot against 0.2 LSB and is on the pending list. A die's MSB error has a part that follows the starving currents' gm/I and a part from the first detector inverter that moves the other way with temperature and supply, and no single code follows both (doc/trim_bank.rst, Held over temperature and supply).

## Tools

The project needs the EDA tools of the machine image: ngspice 45, xschem, Yosys (with read_slang), Magic (which draws lsb_stage), KLayout with its Python module in `$PYTHON_EXE` (the layout picture; sign-off runs the kit's KLayout DRC deck and Netgen), and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. Python 3.11 with numpy runs the measurement code and the command benches, and pytest its tests.

Sign-off is the `signoff` command, which is installed on the machine and is not part of this project. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Run the converter at typical and print its codes (about 17 minutes on one core):

```
make sim
```

Run the whole check, as CI does: build everything, run `signoff run` on every configuration in `signoff/`, and run the measurement tests:

```
make check
```

`.ci/run` installs what the check needs and calls `make check`. The whole check took 134 core-minutes and 68 minutes pinned to two cores in the final check, inside its budget of 150 core-minutes and 100 minutes (doc/runtime.rst).

## Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: delay_unit, bias_gen, swap_mux, arbiter, trim_bank |
| `spice/` | upper levels: delay lines, swap_stage, lsb_stage, sa_tdc |
| `rtl/` | tdc_decoder, the output decoder |
| `scripts/` | decoder synthesis and its netlist writer, the generators of the bias_gen and trim_bank schematics, the lsb_stage layout script and its picture |
| `benches/` | ngspice benches, their command and post scripts, and `crossings.toml` for the corners beyond sign-off's three |
| `rostime/` | measurement code: raw files, edges, conversions, stage weights, statistics, ngspice runs of the command benches |
| `signoff/` | sign-off configurations (the converter, and lsb_stage as drawn), the locked limits and the pending list |
| `doc/` | reference pages for each block, the design review and design notes |
| `tests/` | pytest tests, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
