* swap stage 7 with the D7 pair, the block that is drawn
* no estimated wire loads here: the drawn block brings its own

.subckt lsb_stage a b ga gb out_a out_b vbn_fast vbn_20 vbk rearm_b vdd vss
xarb a b ga gb vdd vss arbiter
xholda a ah vdd vss hold_chain
xholdb b bh vdd vss hold_chain
xmux ah bh ga gb lead lag vdd vss swap_mux
xslow lead out_a slow_x vbn_20 vbk rearm_b vdd vss delay_unit
xfast lag out_b fast_x vbn_fast vbk rearm_b vdd vss delay_unit
.ends lsb_stage
