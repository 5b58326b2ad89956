* swap stage: equalizers, arbiter, hold chains and swap multiplexer

.subckt hold_chain in out vdd vss
x1 n1 in vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
x4 n4 n3 vdd vss sg13g2_inv_1
x5 n5 n4 vdd vss sg13g2_inv_2
* a sharp edge into the multiplexer keeps its mismatch low
x6 out n5 vdd vss sg13g2_inv_4
.ends hold_chain

.subckt swap_stage a b ga gb lead lag vbn_fast vbp_fast rearm rearm_b vdd vss
xeqa a ae vbn_fast vbp_fast rearm rearm_b vdd vss line1
xeqb b be vbn_fast vbp_fast rearm rearm_b vdd vss line1
xarb ae be ga gb vdd vss arbiter
cga ga vss 5f
cgb gb vss 5f
xholda ae ah vdd vss hold_chain
xholdb be bh vdd vss hold_chain
xmux ah bh ga gb lead lag vdd vss swap_mux
.ends swap_stage

* arbiter 8 sees the same equalizers and input load as a swap stage
.subckt final_stage a b ga gb vbn_fast vbp_fast rearm rearm_b vdd vss
xeqa a ae vbn_fast vbp_fast rearm rearm_b vdd vss line1
xeqb b be vbn_fast vbp_fast rearm rearm_b vdd vss line1
xarb ae be ga gb vdd vss arbiter
cga ga vss 5f
cgb gb vss 5f
xholda ah ae vdd vss sg13g2_inv_1
xholdb bh be vdd vss sg13g2_inv_1
.ends final_stage
