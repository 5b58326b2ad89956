* one swap stage with its delay pair and the next stage's front, for weight benches
* the weight of a stage runs from its multiplexer inputs (ah, bh) to the next ones

.subckt next_front a b vbn_fast vbp_fast rearm rearm_b vdd vss
xn a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xla lead la vbn_fast vbp_fast rearm rearm_b vdd vss line1
xlb lag lb vbn_fast vbp_fast rearm rearm_b vdd vss line1
.ends next_front

.subckt fixture_d0 start stop vbn_fast vbp_fast vbn_off vbp_off rearm rearm_b vdd vss
xtie hi vdd vss sg13g2_tiehi
xlstart start_q start_qn start hi rearm_b vdd vss sg13g2_dfrbp_1
xlstop stop_q stop_qn stop hi rearm_b vdd vss sg13g2_dfrbp_1
xs start_q a1 vbn_off vbp_off rearm rearm_b vdd vss line8
xf stop_q b1 vbn_fast vbp_fast rearm rearm_b vdd vss line8
xnext a1 b1 vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_d0

.subckt fixture_16 a b vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss
xs a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xls lead an vbn_s vbp_s rearm rearm_b vdd vss line16
xlf lag bn vbn_fast vbp_fast rearm rearm_b vdd vss line16
xnext an bn vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_16

.subckt fixture_8 a b vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss
xs a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xls lead an vbn_s vbp_s rearm rearm_b vdd vss line8
xlf lag bn vbn_fast vbp_fast rearm rearm_b vdd vss line8
xnext an bn vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_8

.subckt fixture_4 a b vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss
xs a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xls lead an vbn_s vbp_s rearm rearm_b vdd vss line4
xlf lag bn vbn_fast vbp_fast rearm rearm_b vdd vss line4
xnext an bn vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_4

.subckt fixture_2 a b vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss
xs a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xls lead an vbn_s vbp_s rearm rearm_b vdd vss line2
xlf lag bn vbn_fast vbp_fast rearm rearm_b vdd vss line2
xnext an bn vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_2

.subckt fixture_1 a b vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss
xs a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xls lead an vbn_s vbp_s rearm rearm_b vdd vss line1
xlf lag bn vbn_fast vbp_fast rearm rearm_b vdd vss line1
xnext an bn vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_1

* lsb_stage holds stage 7 and its pair as drawn
.subckt fixture_lsb a b vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss
xs a b ga gb an bn vbn_fast vbp_fast vbn_s vbp_s rearm rearm_b vdd vss lsb_stage
xnext an bn vbn_fast vbp_fast rearm rearm_b vdd vss next_front
.ends fixture_lsb

* stages 1 to 7 side by side, each driven by its own pair of edges
.subckt stage_set a b vbn_fast vbp_fast vbn_80 vbp_80 vbn_20 vbp_20 rearm rearm_b vdd vss
xa1 a a1 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb1 b b1 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf1 a1 b1 vbn_fast vbp_fast vbn_80 vbp_80 rearm rearm_b vdd vss fixture_16
xa2 a a2 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb2 b b2 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf2 a2 b2 vbn_fast vbp_fast vbn_80 vbp_80 rearm rearm_b vdd vss fixture_8
xa3 a a3 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb3 b b3 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf3 a3 b3 vbn_fast vbp_fast vbn_80 vbp_80 rearm rearm_b vdd vss fixture_4
xa4 a a4 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb4 b b4 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf4 a4 b4 vbn_fast vbp_fast vbn_80 vbp_80 rearm rearm_b vdd vss fixture_2
xa5 a a5 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb5 b b5 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf5 a5 b5 vbn_fast vbp_fast vbn_80 vbp_80 rearm rearm_b vdd vss fixture_1
xa6 a a6 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb6 b b6 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf6 a6 b6 vbn_fast vbp_fast vbn_20 vbp_20 rearm rearm_b vdd vss fixture_2
xa7 a a7 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xb7 b b7 vbn_fast vbp_fast rearm rearm_b vdd vss line1
xf7 a7 b7 vbn_fast vbp_fast vbn_20 vbp_20 rearm rearm_b vdd vss fixture_lsb
.ends stage_set
