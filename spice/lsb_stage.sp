* swap stage 7 with the D7 pair, the block that is drawn

.subckt lsb_stage a b ga gb out_a out_b vbn_fast vbp_fast vbn_20 vbp_20 rearm rearm_b vdd vss
xstage a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss swap_stage
xslow lead out_a vbn_20 vbp_20 rearm rearm_b vdd vss line1
xfast lag out_b vbn_fast vbp_fast rearm rearm_b vdd vss line1
.ends lsb_stage
