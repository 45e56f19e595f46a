C2S_X1 keeper ratio, stack on-current over the opposing keeper current
* generated from cells/C2S_X1.tcl by tclsh scripts/benches.tcl C2S_X1 (make benches); do not edit
* Each forcing input vector has its own instance, so that one mismatch sample
* holds for both of its operating points. X is held at vdd/2 and Q at
* the rail that turns the opposing keeper device on. The first operating
* point is taken at the forcing vector, the second at a holding vector,
* where the source on X carries the keeper current alone.
.param vdd=1.2
.param vhalf={vdd/2}
.param hold=0

Vdd vdd 0 {vdd}

* A B SET_B = 1 1 1 drives X down against the keeper pmos (Q = 0), holding at 1 0 1
Va_111 a_111 0 {vdd}
Vb_111 b_111 0 {vdd*(1-hold)}
Vset_b_111 set_b_111 0 {vdd}
Vq_111 q_111 0 0
Vx_111 x111.x 0 {vhalf}
x111 a_111 b_111 set_b_111 q_111 vdd 0 C2S_X1

* A B SET_B = 1 1 0 drives X down against the keeper pmos (Q = 0), holding at 1 0 1
Va_110 a_110 0 {vdd}
Vb_110 b_110 0 {vdd*(1-hold)}
Vset_b_110 set_b_110 0 {vdd*hold}
Vq_110 q_110 0 0
Vx_110 x110.x 0 {vhalf}
x110 a_110 b_110 set_b_110 q_110 vdd 0 C2S_X1

* A B SET_B = 1 0 0 drives X down against the keeper pmos (Q = 0), holding at 1 0 1
Va_100 a_100 0 {vdd}
Vb_100 b_100 0 0
Vset_b_100 set_b_100 0 {vdd*hold}
Vq_100 q_100 0 0
Vx_100 x100.x 0 {vhalf}
x100 a_100 b_100 set_b_100 q_100 vdd 0 C2S_X1

* A B SET_B = 0 1 0 drives X down against the keeper pmos (Q = 0), holding at 0 1 1
Va_010 a_010 0 0
Vb_010 b_010 0 {vdd}
Vset_b_010 set_b_010 0 {vdd*hold}
Vq_010 q_010 0 0
Vx_010 x010.x 0 {vhalf}
x010 a_010 b_010 set_b_010 q_010 vdd 0 C2S_X1

* A B SET_B = 0 0 1 drives X up against the keeper nmos (Q = 1), holding at 0 1 1
Va_001 a_001 0 0
Vb_001 b_001 0 {vdd*hold}
Vset_b_001 set_b_001 0 {vdd}
Vq_001 q_001 0 {vdd}
Vx_001 x001.x 0 {vhalf}
x001 a_001 b_001 set_b_001 q_001 vdd 0 C2S_X1

* A B SET_B = 0 0 0 drives X down against the keeper pmos (Q = 0), holding at 0 1 1
Va_000 a_000 0 0
Vb_000 b_000 0 {vdd*hold}
Vset_b_000 set_b_000 0 {vdd*hold}
Vq_000 q_000 0 0
Vx_000 x000.x 0 {vhalf}
x000 a_000 b_000 set_b_000 q_000 vdd 0 C2S_X1

.control
op
let net_111 = -i(Vx_111)
let net_110 = -i(Vx_110)
let net_100 = -i(Vx_100)
let net_010 = -i(Vx_010)
let net_001 = i(Vx_001)
let net_000 = -i(Vx_000)
alterparam hold=1
reset
op
let keeper_111 = i(Vx_111)
let stack_111 = op1.net_111 + keeper_111
let ratio_111 = stack_111 / keeper_111
let keeper_110 = i(Vx_110)
let stack_110 = op1.net_110 + keeper_110
let ratio_110 = stack_110 / keeper_110
let keeper_100 = i(Vx_100)
let stack_100 = op1.net_100 + keeper_100
let ratio_100 = stack_100 / keeper_100
let keeper_010 = i(Vx_010)
let stack_010 = op1.net_010 + keeper_010
let ratio_010 = stack_010 / keeper_010
let keeper_001 = -i(Vx_001)
let stack_001 = op1.net_001 + keeper_001
let ratio_001 = stack_001 / keeper_001
let keeper_000 = i(Vx_000)
let stack_000 = op1.net_000 + keeper_000
let ratio_000 = stack_000 / keeper_000
let ratio_pulldown = min(min(min(min(ratio_111, ratio_110), ratio_100), ratio_010), ratio_000)
let ratio_pullup = ratio_001
let ratio = min(ratio_pulldown, ratio_pullup)
print keeper_111 stack_111 ratio_111 keeper_110 stack_110 ratio_110 keeper_100 stack_100 ratio_100 keeper_010 stack_010 ratio_010 keeper_001 stack_001 ratio_001 keeper_000 stack_000 ratio_000 ratio_pulldown ratio_pullup ratio
.endc
.end
