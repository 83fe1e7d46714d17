* flow_kit.spice  pin order of four kit cells, as in the kit's SPICE
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
