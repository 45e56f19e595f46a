* odd_cell has devices but no netlist gives its port order

.subckt odd_cell A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

.subckt top a y VDD VSS
Xodd a y VDD VSS odd_cell
.ends
