C2SU_X1 retention, DC operating point in every vulnerable state (planned)
* planned, for the run budget; each copy holds one state, named A B stored
.param vdd=1.2

Vdd vdd 0 {vdd}

* Q held at 0
x010 0 vdd q010 vdd 0 C2SU_X1
x100 vdd 0 q100 vdd 0 C2SU_X1

* Q held at 1
x011 0 vdd q011 vdd 0 C2SU_X1
x101 vdd 0 q101 vdd 0 C2SU_X1

.control
op
print v(q010) v(q100) v(q011) v(q101)
.endc
.end
