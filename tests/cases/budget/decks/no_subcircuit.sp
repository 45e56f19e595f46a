a deck with an instance line that names no subcircuit
Vdd vdd 0 1.2
x1 a
.end
