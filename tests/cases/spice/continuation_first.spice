* a continuation before any card

+ A Y VDD VSS
.subckt INV_X1 A Y VDD VSS
.ends
