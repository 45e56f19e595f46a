* Xinv calls a cell the extraction does not define

.subckt top a y VDD VSS
Xinv y a VSS VDD sg13g2_inv_1
.ends
