* two cells with the kit's pin order, bodies left out
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_1
