* two-high stacks on q and an inverter instance with its own stack node
.subckt STACK A Q VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q A n1 VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Q A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Xinv y Q VDD VSS INNER
C0 Q VSS 1e-15
.ends STACK

.subckt INNER Y A VDD VSS
X0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
X1 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
X2 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
