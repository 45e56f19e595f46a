C2N_X1 keeper ratio, stack on-current over the opposing keeper current
* generated from cells/C2N_X1.tcl by tclsh scripts/benches.tcl C2N_X1 (make benches); do not edit
* Each forcing input vector has its own instance, so that one mismatch sample
* holds for both of its operating points. QN is held at vdd/2 and X at
* the rail that turns the opposing keeper device on. The first operating
* point is taken at the forcing vector, the second at a holding vector,
* where the source on QN carries the keeper current alone.
.param vdd=1.2
.param vhalf={vdd/2}
.param hold=0

Vdd vdd 0 {vdd}

* A B = 1 1 drives QN down against the keeper pmos (X = 0), holding at 1 0
Va_11 a_11 0 {vdd}
Vb_11 b_11 0 {vdd*(1-hold)}
Vx_11 x11.x 0 0
Vqn_11 qn_11 0 {vhalf}
x11 a_11 b_11 qn_11 vdd 0 C2N_X1

* A B = 0 0 drives QN up against the keeper nmos (X = 1), holding at 0 1
Va_00 a_00 0 0
Vb_00 b_00 0 {vdd*hold}
Vx_00 x00.x 0 {vdd}
Vqn_00 qn_00 0 {vhalf}
x00 a_00 b_00 qn_00 vdd 0 C2N_X1

.control
op
let net_11 = -i(Vqn_11)
let net_00 = i(Vqn_00)
alterparam hold=1
reset
op
let keeper_11 = i(Vqn_11)
let stack_11 = op1.net_11 + keeper_11
let ratio_11 = stack_11 / keeper_11
let keeper_00 = -i(Vqn_00)
let stack_00 = op1.net_00 + keeper_00
let ratio_00 = stack_00 / keeper_00
let ratio_pulldown = ratio_11
let ratio_pullup = ratio_00
let ratio = min(ratio_pulldown, ratio_pullup)
print keeper_11 stack_11 ratio_11 keeper_00 stack_00 ratio_00 ratio_pulldown ratio_pullup ratio
.endc
.end
