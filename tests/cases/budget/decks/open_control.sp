a deck whose .control never ends
Vdd vdd 0 1.2
x1 a b q vdd 0 C2_X1
.control
op
.end
