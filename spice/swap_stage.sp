* swap stage: arbiter, hold pair and swap multiplexer

.subckt hold_chain in out vdd vss
xmp1 in_b in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; inv_1 sizes, an inv_1 load on the unit
xmn1 in_b in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; inv_1 sizes, timed fall
xmp2 ramp in_b vdd vdd sg13_lv_pmos w=1.48u l=0.25u ng=1 as=0.5032p ad=0.5032p ps=3.64u pd=3.64u ; slow ramp, l 0.25 cuts the dl spread to a third and still tracks
xmn2 ramp in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset only
xmp3 detect ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset only, weak so the detector trips near threshold
xmn3 detect ramp vss vss sg13_lv_nmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u ; detector, short l tracks the arbiter, wide for matching and ramp load
xmp4 out detect vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; sharp edge into the multiplexer data pins
xmn4 out detect vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset only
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
