C2S_X1 with four inverters, exactly one cell with its load
* the meas line in .control must not count as a transistor
.param vdd=1.2

Vdd vdd 0 {vdd}
Va a 0 {vdd}
Vb b 0 0
Vset set_b 0 {vdd}

x1 a b set_b q vdd 0 C2S_X1
xload1 q load1 vdd 0 sg13g2_inv_1
xload2 q load2 vdd 0 sg13g2_inv_1
xload3 q load3 vdd 0 sg13g2_inv_1
xload4 q load4
+ vdd 0 sg13g2_inv_1

.tran 1p 1n

.control
run
meas tran settled find v(q) at=1n
.endc
.end
