* cell subset, pins as in the kit
.subckt sg13g2_inv_1 Y A VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_a21oi_1 Y A1 A2
+ B1 VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
