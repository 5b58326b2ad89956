* swap stage 7 with the D7 pair, the block that is drawn
* no estimated wire loads here: the drawn block brings its own

.subckt lsb_stage a b ga gb out_a out_b vbn_fast vbn_20 vbk rearm_b vdd vss
xarb a b ga gb vdd vss arbiter
xholda a ah vdd vss hold_chain
xholdb b bh vdd vss hold_chain
xmux ah bh ga gb lead lag vdd vss swap_mux
xslow lead out_a slow_x vbn_20 vbk rearm_b vdd vss delay_unit
xfast lag out_b fast_x vbn_fast vbk rearm_b vdd vss delay_unit

* charge capacitors: the input edge returns this gate's channel charge to x, which follows the
* charge that x loses to the drawn m (twelve single-finger fringes and its wire). They are sized
* on the extracted stage, and in this schematic, at pre_layout=1, they make D7 12 to 27% heavy.
xslow_cap lead slow_x lead vss sg13_lv_nmos w=0.2u l=0.46u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xfast_cap lag fast_x lag vss sg13_lv_nmos w=0.2u l=0.46u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends lsb_stage
