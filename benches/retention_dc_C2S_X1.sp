C2S_X1 retention, DC operating point in every vulnerable state
* generated from cells/C2S_X1.tcl by tclsh scripts/benches.tcl C2S_X1 (make benches); do not edit
* each copy holds one state, named A B SET_B stored; .nodeset starts X and
* Q at the held value, and Q must settle within 10 % of its rail
.param vdd=1.2

Vdd vdd 0 {vdd}

* Q held at 0
x1010 vdd 0 vdd q1010 vdd 0 C2S_X1
x0110 0 vdd vdd q0110 vdd 0 C2S_X1
.nodeset v(x1010.x)={vdd} v(q1010)=0
.nodeset v(x0110.x)={vdd} v(q0110)=0

* Q held at 1
x1011 vdd 0 vdd q1011 vdd 0 C2S_X1
x0111 0 vdd vdd q0111 vdd 0 C2S_X1
.nodeset v(x1011.x)=0 v(q1011)={vdd}
.nodeset v(x0111.x)=0 v(q0111)={vdd}

.control
op
let rail = v(vdd)
let held_1010 = 100 * (1 - v(q1010) / rail)
let held_0110 = 100 * (1 - v(q0110) / rail)
let held_1011 = 100 * v(q1011) / rail
let held_0111 = 100 * v(q0111) / rail
let held_pct = min(min(min(held_1010, held_0110), held_1011), held_0111)
print held_1010 held_0110 held_1011 held_0111 held_pct
.endc
.end
