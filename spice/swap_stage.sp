* swap stage: arbiter, hold pair and swap multiplexer

.subckt hold_chain in out vdd vss
x1 n1 in vdd vss sg13g2_inv_1
x2 n2 n1 vdd vss sg13g2_inv_1
x3 n3 n2 vdd vss sg13g2_inv_1
x4 n4 n3 vdd vss sg13g2_inv_1
x5 n5 n4 vdd vss sg13g2_inv_1
x6 n6 n5 vdd vss sg13g2_inv_1
x7 n7 n6 vdd vss sg13g2_inv_2
* a sharp edge into the multiplexer keeps its mismatch low
x8 out n7 vdd vss sg13g2_inv_4
.ends hold_chain

.subckt swap_stage a b ga gb lead lag vdd vss
xarb a b ga gb vdd vss arbiter
cga ga vss 5f
cgb gb vss 5f
xholda a ah vdd vss hold_chain
xholdb b bh vdd vss hold_chain
xmux ah bh ga gb lead lag vdd vss swap_mux
.ends swap_stage

* arbiter 8 with the input load of a swap stage
.subckt final_stage a b ga gb vdd vss
xarb a b ga gb vdd vss arbiter
cga ga vss 5f
cgb gb vss 5f
xholda ah a vdd vss sg13g2_inv_1
xholdb bh b vdd vss sg13g2_inv_1
.ends final_stage
