* a transistor in the top subcircuit, outside every cell

.subckt sg13g2_inv_1 Y A VSS VDD
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt top a y VDD VSS
Xinv y a VSS VDD sg13g2_inv_1
M1 y a VSS VSS nmos w=1u l=0.13u
.ends
