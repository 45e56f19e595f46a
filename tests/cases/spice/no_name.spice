* a .subckt card without its name
.subckt
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
