* swap stage 7 with the D7 pair, the block that is drawn

.subckt lsb_stage a b ga gb out_a out_b vbn_fast vbn_20 vbk rearm_b vdd vss
xstage a b ga gb lead lag vdd vss swap_stage
xslow lead out_a vbn_20 vbk rearm_b vdd vss line1
xfast lag out_b vbn_fast vbk rearm_b vdd vss line1
.ends lsb_stage
