* rostime: 8-bit feedforward successive-approximation TDC, one set of delay lines

.subckt sa_tdc start stop rearm coarse trim0 trim1 trim2 trim3 trim4 trim5 iref code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss

* re-arm: the latches and every unit's precharge device
xrinv rearm_b rearm vdd vss sg13g2_inv_8
crw rearm_b vss 40f

* edge latches, cleared while rearm is high
xtie hi vdd vss sg13g2_tiehi
xlstart start_q start_qn start hi rearm_b vdd vss sg13g2_dfrbp_1
xlstop stop_q stop_qn stop hi rearm_b vdd vss sg13g2_dfrbp_1

xbias iref coarse vbn_fast vbn_off vbn_160 vbn_80 vbn_20 vbk vdd vss bias_gen

* D1's slow line sits a trimmed offset off the 160 ps line
xtrim vbn_160 vbn_d1 iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_bank

* bias line wires
cwf vbn_fast vss 50f
cwo vbn_off vss 20f
cw16 vbn_160 vss 30f
cwd1 vbn_d1 vss 25f
cw8 vbn_80 vss 10f
cw2 vbn_20 vss 10f
cwk vbk vss 60f

* D0: START on the offset line, STOP on the fast line
xd0s start_q a1 vbn_off vbk rearm_b vdd vss line10
xd0f stop_q b1 vbn_fast vbk rearm_b vdd vss line10

xs1 a1 b1 ga1 gb1 lead1 lag1 vdd vss swap_stage
xd1s lead1 a2 vbn_d1 vbk rearm_b vdd vss line8
xd1f lag1 b2 vbn_fast vbk rearm_b vdd vss line8

xs2 a2 b2 ga2 gb2 lead2 lag2 vdd vss swap_stage
xd2s lead2 a3 vbn_160 vbk rearm_b vdd vss line4
xd2f lag2 b3 vbn_fast vbk rearm_b vdd vss line4

xs3 a3 b3 ga3 gb3 lead3 lag3 vdd vss swap_stage
xd3s lead3 a4 vbn_160 vbk rearm_b vdd vss line2
xd3f lag3 b4 vbn_fast vbk rearm_b vdd vss line2

xs4 a4 b4 ga4 gb4 lead4 lag4 vdd vss swap_stage
xd4s lead4 a5 vbn_160 vbk rearm_b vdd vss line1
xd4f lag4 b5 vbn_fast vbk rearm_b vdd vss line1

xs5 a5 b5 ga5 gb5 lead5 lag5 vdd vss swap_stage
xd5s lead5 a6 vbn_80 vbk rearm_b vdd vss line1
xd5f lag5 b6 vbn_fast vbk rearm_b vdd vss line1

xs6 a6 b6 ga6 gb6 lead6 lag6 vdd vss swap_stage
xd6s lead6 a7 vbn_20 vbk rearm_b vdd vss line2
xd6f lag6 b7 vbn_fast vbk rearm_b vdd vss line2

xs7 a7 b7 ga7 gb7 a8 b8 vbn_fast vbn_20 vbk rearm_b vdd vss lsb_stage

xs8 a8 b8 ga8 gb8 vdd vss final_stage

* grant wires to the decoder
cg1 ga1 vss 10f
cg2 gb1 vss 10f
cg3 ga2 vss 10f
cg4 gb2 vss 10f
cg5 ga3 vss 10f
cg6 gb3 vss 10f
cg7 ga4 vss 10f
cg8 gb4 vss 10f
cg9 ga5 vss 10f
cg10 gb5 vss 10f
cg11 ga6 vss 10f
cg12 gb6 vss 10f
cg13 ga7 vss 10f
cg14 gb7 vss 10f
cg15 ga8 vss 10f
cg16 gb8 vss 10f

xdec ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 start_q stop_q
+ code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss tdc_decoder
.ends sa_tdc
