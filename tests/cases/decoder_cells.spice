* kit port order of the cells in decoder_basic.v

.subckt sg13g2_buf_1 X A VDD VSS
.ends sg13g2_buf_1

.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
.ends sg13g2_dlygate4sd3_1

.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1

.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends sg13g2_nand2_1

.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends sg13g2_nor2_1

.subckt sg13g2_xnor2_1 Y A B VDD VSS
.ends sg13g2_xnor2_1
