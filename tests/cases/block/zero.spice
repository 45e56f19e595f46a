* zero capacitors as Magic writes them, next to one that counts

.subckt sg13g2_inv_1 Y A VSS VDD
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt top a y VDD VSS
Xinv y a VSS VDD sg13g2_inv_1
C1 a y 0
C2 a VSS 0f
C3 y VDD 0.0f
C4 y VSS 0.75f
.ends
