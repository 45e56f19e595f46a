* Magic did not extract port B of C2_X1

.subckt C2_X1 A Q VDD VSS
X0 VDD A a_1# VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt top a q VDD VSS
Xc a q VDD VSS C2_X1
.ends
