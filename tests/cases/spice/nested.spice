* the inverter opened inside the NAND, whose .ends is missing
.subckt nand2 A B Y VDD VSS
Xn1 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV_X1
