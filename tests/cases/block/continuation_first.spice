* a continuation with no card before it
+ a y VDD VSS
.subckt top a y VDD VSS
.ends
