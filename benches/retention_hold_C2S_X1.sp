C2S_X1 retention, 30 us hold in every vulnerable state
* generated from cells/C2S_X1.tcl by tclsh scripts/benches.tcl C2S_X1 (make benches); do not edit
* each copy holds one state, named A B SET_B stored; the operating point is taken
* with X and Q clamped at the held value by .ic (no uic), and
* Q must then stay within 10 % of its rail for the whole hold
.param vdd=1.2

Vdd vdd 0 {vdd}

* Q held at 0
x1010 vdd 0 vdd q1010 vdd 0 C2S_X1
x0110 0 vdd vdd q0110 vdd 0 C2S_X1
.ic v(x1010.x)={vdd} v(q1010)=0
.ic v(x0110.x)={vdd} v(q0110)=0

* Q held at 1
x1011 vdd 0 vdd q1011 vdd 0 C2S_X1
x0111 0 vdd vdd q0111 vdd 0 C2S_X1
.ic v(x1011.x)=0 v(q1011)={vdd}
.ic v(x0111.x)=0 v(q0111)={vdd}

.control
tran 10n 30u
let rail = v(vdd)[0]
let held_1010 = 100 * (1 - vecmax(v(q1010)) / rail)
let held_0110 = 100 * (1 - vecmax(v(q0110)) / rail)
let held_1011 = 100 * vecmin(v(q1011)) / rail
let held_0111 = 100 * vecmin(v(q0111)) / rail
let held_pct = min(min(min(held_1010, held_0110), held_1011), held_0111)
print held_1010 held_0110 held_1011 held_0111 held_pct
.endc
.end
