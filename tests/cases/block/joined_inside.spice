* the storage node n1 of Xc is wired to the block net q

.subckt C2_X1 A B Q VDD VSS n1
X0 VDD A a_1# VDD sg13_lv_pmos w=1.12u l=0.13u
X1 a_1# B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt top a b q VDD VSS
Xc a b q VDD VSS q C2_X1
.ends
