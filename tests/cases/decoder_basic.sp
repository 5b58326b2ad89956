* decoder_basic.sp from decoder_basic.v
.subckt basic a0 a1 en y0 y1 done vdd vss
X_1_ mid0 a0 a1 vdd vss sg13g2_xnor2_1
X_2_ y0 mid0 vdd vss sg13g2_inv_1
X_3_ _0_ en vdd vdd vss sg13g2_nand2_1
X_4_ mid1 _0_ vss vdd vss sg13g2_nor2_1
X_5_ y1 mid1 vdd vss sg13g2_buf_1
Xg_delay0_u_delay done y1 vdd vss sg13g2_dlygate4sd3_1
.ends basic
