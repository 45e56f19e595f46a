a deck with an instance of a cell that does not exist
.param vdd=1.2

Vdd vdd 0 {vdd}
x1 a b q vdd 0 C2_X1
x2 a b q2 vdd 0 NOCELL_X1

.control
op
.endc
.end
