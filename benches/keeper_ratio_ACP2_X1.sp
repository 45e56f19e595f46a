ACP2_X1 keeper ratio, stack on-current over the opposing keeper current
* generated from cells/ACP2_X1.tcl by tclsh scripts/benches.tcl ACP2_X1 (make benches); do not edit
* Each forcing input vector has its own instance, so that one mismatch sample
* holds for both of its operating points. X is held at vdd/2 and Q at
* the rail that turns the opposing keeper device on. The first operating
* point is taken at the forcing vector, the second at a holding vector,
* where the source on X carries the keeper current alone.
.param vdd=1.2
.param vhalf={vdd/2}
.param hold=0

Vdd vdd 0 {vdd}

* A B = 1 1 drives X down against the keeper pmos (Q = 0), holding at 1 0
Va_11 a_11 0 {vdd}
Vb_11 b_11 0 {vdd*(1-hold)}
Vq_11 q_11 0 0
Vx_11 x11.x 0 {vhalf}
x11 a_11 b_11 q_11 vdd 0 ACP2_X1

* A B = 0 1 drives X up against the keeper nmos (Q = 1), holding at 1 0
Va_01 a_01 0 {vdd*hold}
Vb_01 b_01 0 {vdd*(1-hold)}
Vq_01 q_01 0 {vdd}
Vx_01 x01.x 0 {vhalf}
x01 a_01 b_01 q_01 vdd 0 ACP2_X1

* A B = 0 0 drives X up against the keeper nmos (Q = 1), holding at 1 0
Va_00 a_00 0 {vdd*hold}
Vb_00 b_00 0 0
Vq_00 q_00 0 {vdd}
Vx_00 x00.x 0 {vhalf}
x00 a_00 b_00 q_00 vdd 0 ACP2_X1

.control
op
let net_11 = -i(Vx_11)
let net_01 = i(Vx_01)
let net_00 = i(Vx_00)
alterparam hold=1
reset
op
let keeper_11 = i(Vx_11)
let stack_11 = op1.net_11 + keeper_11
let ratio_11 = stack_11 / keeper_11
let keeper_01 = -i(Vx_01)
let stack_01 = op1.net_01 + keeper_01
let ratio_01 = stack_01 / keeper_01
let keeper_00 = -i(Vx_00)
let stack_00 = op1.net_00 + keeper_00
let ratio_00 = stack_00 / keeper_00
let ratio_pulldown = ratio_11
let ratio_pullup = min(ratio_01, ratio_00)
let ratio = min(ratio_pulldown, ratio_pullup)
print keeper_11 stack_11 ratio_11 keeper_01 stack_01 ratio_01 keeper_00 stack_00 ratio_00 ratio_pulldown ratio_pullup ratio
.endc
.end
