C3_X1 keeper ratio, stack on-current over the opposing keeper current (planned)
* planned, for the run budget; one copy a forcing vector, X held at vdd/2
.param vdd=1.2
.param vhalf={vdd/2}

Vdd vdd 0 {vdd}

Vx_111 x111.x 0 {vhalf}
x111 vdd vdd vdd q111 vdd 0 C3_X1

Vx_000 x000.x 0 {vhalf}
x000 0 0 0 q000 vdd 0 C3_X1

.control
op
print i(Vx_111) i(Vx_000)
.endc
.end
