* the storage nodes of two cells couple to each other and to q1

.subckt C2_X1 A B Q VDD VSS n1
X0 VDD A a_1# VDD sg13_lv_pmos w=1.12u l=0.13u
X1 a_1# B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt top a b q1 q2 VDD VSS
X1 a b q1 VDD VSS X1/n1 C2_X1
X2 b a q2 VDD VSS X2/n1 C2_X1
C1 X1/n1 X2/n1 0.3f
C2 X1/n1 q1 0.1f
.ends
