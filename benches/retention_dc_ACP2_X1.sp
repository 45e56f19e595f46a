ACP2_X1 retention, DC operating point in every vulnerable state
* generated from cells/ACP2_X1.tcl by tclsh scripts/benches.tcl ACP2_X1 (make benches); do not edit
* each copy holds one state, named A B stored; .nodeset starts X and
* Q at the held value, and Q must settle within 10 % of its rail
.param vdd=1.2

Vdd vdd 0 {vdd}

* Q held at 0
x100 vdd 0 q100 vdd 0 ACP2_X1
.nodeset v(x100.x)={vdd} v(q100)=0

* Q held at 1
x101 vdd 0 q101 vdd 0 ACP2_X1
.nodeset v(x101.x)=0 v(q101)={vdd}

.control
op
let rail = v(vdd)
let held_100 = 100 * (1 - v(q100) / rail)
let held_101 = 100 * v(q101) / rail
let held_pct = min(held_100, held_101)
print held_100 held_101 held_pct
.endc
.end
