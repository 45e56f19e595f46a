* port orders as the cells' own netlists give them
.subckt C2_X1 A B Q VDD VSS
Xmpa n1 A VDD VDD sg13_lv_pmos w=1120n l=130n ng=1 m=1
Xmpb X B n1 VDD sg13_lv_pmos w=1120n l=130n ng=1 m=1
.ends C2_X1

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
.ends
