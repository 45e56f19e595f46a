* capacitors on Y with Y first and second, and scale suffixes
.subckt CAPS A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C1 Y VDD 1f
C2 a y 0.5F
C3 VSS Y 250a
C4 A VDD 2p
C5 y VSS 1e-16
C6 y y 1p
.ends CAPS
