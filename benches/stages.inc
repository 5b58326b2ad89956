* swap stages alone, for the model and msb benches
* a stage weighs from its inputs (ai, bi) to the next stage's inputs (an, bn),
* where the next arbiter decides

* the next stage loads the lines as in the converter: its arbiter, and the
* first inverter of each hold chain with the second one's input (2.9f)
.subckt next_front a b vdd vss
xarb a b ga gb vdd vss arbiter
cga ga vss 5f
cgb gb vss 5f
xholda ah a vdd vss sg13g2_inv_1
xholdb bh b vdd vss sg13g2_inv_1
cha ah vss 2.9f
chb bh vss 2.9f
.ends next_front

.subckt fixture_d0 start stop vbn_fast vbn_off vbk rearm_b vdd vss
xtie hi vdd vss sg13g2_tiehi
xlstart start_q start_qn start hi rearm_b vdd vss sg13g2_dfrbp_1
xlstop stop_q stop_qn stop hi rearm_b vdd vss sg13g2_dfrbp_1
xs start_q an vbn_off vbk rearm_b vdd vss line10
xf stop_q bn vbn_fast vbk rearm_b vdd vss line10
xnext an bn vdd vss next_front
.ends fixture_d0

* stage k: its own edges through a buffer each, the stage, its pair of lines
.subckt fixture_d1 a b vbn_fast vbn_s vbk iref rearm_b trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xa ai a vdd vss sg13g2_buf_2
xb bi b vdd vss sg13g2_buf_2
xs ai bi ga gb lead lag vdd vss swap_stage
xtrim vbn_s vbn_d1 iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_bank
cwd1 vbn_d1 vss 25f
xls lead an vbn_d1 vbk rearm_b vdd vss line8
xlf lag bn vbn_fast vbk rearm_b vdd vss line8
xnext an bn vdd vss next_front
.ends fixture_d1

.subckt fixture_4 a b vbn_fast vbn_s vbk rearm_b vdd vss
xa ai a vdd vss sg13g2_buf_2
xb bi b vdd vss sg13g2_buf_2
xs ai bi ga gb lead lag vdd vss swap_stage
xls lead an vbn_s vbk rearm_b vdd vss line4
xlf lag bn vbn_fast vbk rearm_b vdd vss line4
xnext an bn vdd vss next_front
.ends fixture_4

.subckt fixture_2 a b vbn_fast vbn_s vbk rearm_b vdd vss
xa ai a vdd vss sg13g2_buf_2
xb bi b vdd vss sg13g2_buf_2
xs ai bi ga gb lead lag vdd vss swap_stage
xls lead an vbn_s vbk rearm_b vdd vss line2
xlf lag bn vbn_fast vbk rearm_b vdd vss line2
xnext an bn vdd vss next_front
.ends fixture_2

.subckt fixture_1 a b vbn_fast vbn_s vbk rearm_b vdd vss
xa ai a vdd vss sg13g2_buf_2
xb bi b vdd vss sg13g2_buf_2
xs ai bi ga gb lead lag vdd vss swap_stage
xls lead an vbn_s vbk rearm_b vdd vss line1
xlf lag bn vbn_fast vbk rearm_b vdd vss line1
xnext an bn vdd vss next_front
.ends fixture_1

* lsb_stage holds stage 7 and its pair as drawn
.subckt fixture_lsb a b vbn_fast vbn_s vbk rearm_b vdd vss
xa ai a vdd vss sg13g2_buf_2
xb bi b vdd vss sg13g2_buf_2
xs ai bi ga gb an bn vbn_fast vbn_s vbk rearm_b vdd vss lsb_stage
xnext an bn vdd vss next_front
.ends fixture_lsb

* stage 1 has edges of its own, so that it can run again alone
.subckt stage_set a1 b1 a b vbn_fast vbn_160 vbn_80 vbn_20 vbk iref rearm_b trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
xf1 a1 b1 vbn_fast vbn_160 vbk iref rearm_b trim0 trim1 trim2 trim3 trim4 trim5 vdd vss fixture_d1
xf2 a b vbn_fast vbn_160 vbk rearm_b vdd vss fixture_4
xf3 a b vbn_fast vbn_160 vbk rearm_b vdd vss fixture_2
xf4 a b vbn_fast vbn_160 vbk rearm_b vdd vss fixture_1
xf5 a b vbn_fast vbn_80 vbk rearm_b vdd vss fixture_1
xf6 a b vbn_fast vbn_20 vbk rearm_b vdd vss fixture_2
xf7 a b vbn_fast vbn_20 vbk rearm_b vdd vss fixture_lsb
.ends stage_set
