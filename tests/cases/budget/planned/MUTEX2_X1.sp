* planned MUTEX2_X1, a Seitz mutual-exclusion element, for its size
* the description language has one output, so the cell is counted from
* this netlist: a set-reset latch of two NAND2 gates, l1 = !(R1 & l2) and
* l2 = !(R2 & l1), and a filter that raises a grant only when its latch
* output is a threshold below the other
.subckt MUTEX2_X1 R1 R2 G1 G2 VDD VSS
XP1 l1 R1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 l1 l2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 l1 R1 m1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 m1 l2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP3 l2 R2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP4 l2 l1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 l2 R2 m2 VSS sg13_lv_nmos w=0.74u l=0.13u
XN4 m2 l1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP5 G1 l1 l2 VDD sg13_lv_pmos w=1.12u l=0.13u
XN5 G1 l1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP6 G2 l2 l1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN6 G2 l2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
