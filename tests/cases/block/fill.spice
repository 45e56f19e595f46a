* two fill cells with wiring capacitance only, and an antenna diode written as a D card

.subckt sg13g2_fill_1 VDD VSS
C0 VDD VSS 0.05f
.ends

.subckt sg13g2_antennanp A VDD VSS
D0 VSS A dantenna area=0.6p
.ends

.subckt top a VDD VSS
Xfill_0 VDD VSS sg13g2_fill_1
Xfill_1 VDD VSS sg13g2_fill_1
Xdiode a VDD VSS sg13g2_antennanp
C1 a VSS 0.4f
.ends
