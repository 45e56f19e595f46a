* a subcircuit without .ends
.subckt STACK A Q VDD VSS
X0 Q A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
