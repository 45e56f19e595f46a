a deck that defines its own subcircuit
Vdd vdd 0 1.2
.subckt pair a q vdd vss
x1 a a q vdd vss C2_X1
.ends
xpair a q vdd 0 pair
.end
