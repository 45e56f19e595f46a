C2_X2 keeper ratio, stack on-current over the opposing keeper current (planned)
* planned, for the run budget; one copy a forcing vector, X held at vdd/2
.param vdd=1.2
.param vhalf={vdd/2}

Vdd vdd 0 {vdd}

Vx_11 x11.x 0 {vhalf}
x11 vdd vdd q11 vdd 0 C2_X2

Vx_00 x00.x 0 {vhalf}
x00 0 0 q00 vdd 0 C2_X2

.control
op
print i(Vx_11) i(Vx_00)
.endc
.end
