C3_X1 retention, DC operating point in every vulnerable state (planned)
* planned, for the run budget; each copy holds one state, named A B C stored
.param vdd=1.2

Vdd vdd 0 {vdd}

* Q held at 0
x0010 0 0 vdd q0010 vdd 0 C3_X1
x0100 0 vdd 0 q0100 vdd 0 C3_X1
x0110 0 vdd vdd q0110 vdd 0 C3_X1
x1000 vdd 0 0 q1000 vdd 0 C3_X1
x1010 vdd 0 vdd q1010 vdd 0 C3_X1
x1100 vdd vdd 0 q1100 vdd 0 C3_X1

* Q held at 1
x0011 0 0 vdd q0011 vdd 0 C3_X1
x0101 0 vdd 0 q0101 vdd 0 C3_X1
x0111 0 vdd vdd q0111 vdd 0 C3_X1
x1001 vdd 0 0 q1001 vdd 0 C3_X1
x1011 vdd 0 vdd q1011 vdd 0 C3_X1
x1101 vdd vdd 0 q1101 vdd 0 C3_X1

.control
op
print v(q0010) v(q0100) v(q0110) v(q1000) v(q1010) v(q1100) v(q0011) v(q0101) v(q0111) v(q1001) v(q1011) v(q1101)
.endc
.end
