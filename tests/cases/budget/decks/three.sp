bench three of the counting cases, a C2_X1 with four inverters
.param vdd=1.2

Vdd vdd 0 {vdd}
Va a 0 {vdd}
Vb b 0 0

x1 a b q vdd 0 C2_X1
xload1 q load1 vdd 0 sg13g2_inv_1
xload2 q load2 vdd 0 sg13g2_inv_1
xload3 q load3 vdd 0 sg13g2_inv_1
xload4 q load4 vdd 0 sg13g2_inv_1

.control
op
print v(q)
.endc
.end
