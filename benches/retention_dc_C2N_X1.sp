C2N_X1 retention, DC operating point in every vulnerable state
* generated from cells/C2N_X1.tcl by tclsh scripts/benches.tcl C2N_X1 (make benches); do not edit
* each copy holds one state, named A B stored; .nodeset starts QN and
* X at the held value, and QN must settle within 10 % of its rail
.param vdd=1.2

Vdd vdd 0 {vdd}

* QN held at 0
x101 vdd 0 qn101 vdd 0 C2N_X1
x011 0 vdd qn011 vdd 0 C2N_X1
.nodeset v(qn101)=0 v(x101.x)={vdd}
.nodeset v(qn011)=0 v(x011.x)={vdd}

* QN held at 1
x100 vdd 0 qn100 vdd 0 C2N_X1
x010 0 vdd qn010 vdd 0 C2N_X1
.nodeset v(qn100)={vdd} v(x100.x)=0
.nodeset v(qn010)={vdd} v(x010.x)=0

.control
op
let rail = v(vdd)
let held_101 = 100 * (1 - v(qn101) / rail)
let held_011 = 100 * (1 - v(qn011) / rail)
let held_100 = 100 * v(qn100) / rail
let held_010 = 100 * v(qn010) / rail
let held_pct = min(min(min(held_101, held_011), held_100), held_010)
print held_101 held_011 held_100 held_010 held_pct
.endc
.end
