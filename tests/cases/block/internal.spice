* C2_X1 has an extra port n1 where block wiring couples to its storage node

.subckt C2_X1 A B Q VDD VSS n1
X0 VDD A a_1# VDD sg13_lv_pmos w=1.12u l=0.13u
X1 a_1# B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt top a b q VDD VSS
Xc a b q VDD VSS Xc/n1 C2_X1
C1 q Xc/n1 0.5f
C2 a b 0.25f
C3 Xc/n1 VSS 0.125f
.ends
