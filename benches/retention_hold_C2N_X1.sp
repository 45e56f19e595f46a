C2N_X1 retention, 30 us hold in every vulnerable state
* generated from cells/C2N_X1.tcl by tclsh scripts/benches.tcl C2N_X1 (make benches); do not edit
* each copy holds one state, named A B stored; the operating point is taken
* with QN and X clamped at the held value by .ic (no uic), and
* QN must then stay within 10 % of its rail for the whole hold
.param vdd=1.2

Vdd vdd 0 {vdd}

* QN held at 0
x101 vdd 0 qn101 vdd 0 C2N_X1
x011 0 vdd qn011 vdd 0 C2N_X1
.ic v(qn101)=0 v(x101.x)={vdd}
.ic v(qn011)=0 v(x011.x)={vdd}

* QN held at 1
x100 vdd 0 qn100 vdd 0 C2N_X1
x010 0 vdd qn010 vdd 0 C2N_X1
.ic v(qn100)={vdd} v(x100.x)=0
.ic v(qn010)={vdd} v(x010.x)=0

.control
tran 10n 30u
let rail = v(vdd)[0]
let held_101 = 100 * (1 - vecmax(v(qn101)) / rail)
let held_011 = 100 * (1 - vecmax(v(qn011)) / rail)
let held_100 = 100 * vecmin(v(qn100)) / rail
let held_010 = 100 * vecmin(v(qn010)) / rail
let held_pct = min(min(min(held_101, held_011), held_100), held_010)
print held_101 held_011 held_100 held_010 held_pct
.endc
.end
