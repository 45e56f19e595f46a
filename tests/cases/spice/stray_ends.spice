* an .ends with no subcircuit open
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends INV_X1
.ends INV_X1
