ACP2_X1 retention, 30 us hold in every vulnerable state
* generated from cells/ACP2_X1.tcl by tclsh scripts/benches.tcl ACP2_X1 (make benches); do not edit
* each copy holds one state, named A B stored; the operating point is taken
* with X and Q clamped at the held value by .ic (no uic), and
* Q must then stay within 10 % of its rail for the whole hold
.param vdd=1.2

Vdd vdd 0 {vdd}

* Q held at 0
x100 vdd 0 q100 vdd 0 ACP2_X1
.ic v(x100.x)={vdd} v(q100)=0

* Q held at 1
x101 vdd 0 q101 vdd 0 ACP2_X1
.ic v(x101.x)=0 v(q101)={vdd}

.control
tran 10n 30u
let rail = v(vdd)[0]
let held_100 = 100 * (1 - vecmax(v(q100)) / rail)
let held_101 = 100 * vecmin(v(q101)) / rail
let held_pct = min(held_100, held_101)
print held_100 held_101 held_pct
.endc
.end
