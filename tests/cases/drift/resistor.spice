* cut.spice with a resistor on x
.subckt C2_X1 A B Q VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos ad=0.33p pd=1.7u as=0.38p ps=2.9u w=1.12u l=0.13u pre_layout=0
X1 VDD Q kp VDD sg13_lv_pmos ad=0.3p pd=2.8u as=0.1p ps=1.3u
+ w=0.15u l=0.5u pre_layout=0
X2 x B n1 VDD sg13_lv_pmos ad=0.38p pd=2.9u as=0.33p ps=1.7u w=1.12u l=0.13u pre_layout=0
X3 Q x VSS VSS sg13_lv_nmos ad=0.25p pd=2.2u as=0.13p ps=1.2u w=0.74u l=0.13u pre_layout=0
X4 VSS Q kn VSS sg13_lv_nmos ad=0.13p pd=1.2u as=0.1p ps=1.3u w=0.15u l=1.6u pre_layout=0
X5 n2 A VSS VSS sg13_lv_nmos ad=0.22p pd=1.3u as=0.25p ps=2.2u w=0.74u l=0.13u pre_layout=0
X6 x B n2 VSS sg13_lv_nmos ad=0.25p pd=2.2u as=0.22p ps=1.3u w=0.74u l=0.13u pre_layout=0
X7 Q x VDD VDD sg13_lv_pmos ad=0.38p pd=2.9u as=0.3p ps=2.8u w=1.12u l=0.13u pre_layout=0
Cw0 A x 2e-16
Cw1 Q x 6e-16
Cw2 VSS x 3e-16
Cw3 n1 x 1e-17
Cw4 VDD n1 2e-17
Cw5 B VDD 1.5e-16
Rw0 x n1 10
.ends C2_X1
