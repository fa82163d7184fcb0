* pin orders of the kit's cells, bodies left out
.subckt sg13g2_antennanp A VDD VSS
.ends
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B
+ VDD VSS
.ends
