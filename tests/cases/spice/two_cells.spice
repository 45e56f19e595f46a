* an inverter and a NAND with its call spread over a continuation
.include cells.spice
.param wn=0.74u

.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends INV_X1

.SUBCKT nand2 A B Y VDD VSS
* the stack
Xp0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
Xp1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Xn0 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
Xn1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 Y VSS 0.5f
.ENDS
.end
