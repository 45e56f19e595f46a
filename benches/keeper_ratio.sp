C2_X1 keeper ratio, stack on-current over the opposing keeper current
* Each side is one instance, so that mismatch samples stay consistent. X is
* held at vdd/2 and Q at the rail that turns the opposing keeper device on.
* The first operating point has the stack on, the second has A != B so that
* the source on X carries the keeper current alone.
.param vdd=1.2
.param vx={vdd/2}
.param bdn=1 bup=0

Vdd vdd 0 {vdd}

* pull-down side, nmos stack (A = B = 1) against the keeper pmos (Q = 0)
Vdn_a dn_a 0 {vdd}
Vdn_b dn_b 0 {vdd*bdn}
Vdn_q dn_q 0 0
Vdn_x xdn.x 0 {vx}
xdn dn_a dn_b dn_q vdd 0 C2_X1

* pull-up side, pmos stack (A = B = 0) against the keeper nmos (Q = 1)
Vup_a up_a 0 0
Vup_b up_b 0 {vdd*bup}
Vup_q up_q 0 {vdd}
Vup_x xup.x 0 {vx}
xup up_a up_b up_q vdd 0 C2_X1

.control
op
let stack_down = -i(Vdn_x)
let stack_up = i(Vup_x)
alterparam bdn=0
alterparam bup=1
reset
op
let keeper_pmos = i(Vdn_x)
let keeper_nmos = -i(Vup_x)
let nmos_stack = op1.stack_down + keeper_pmos
let pmos_stack = op1.stack_up + keeper_nmos
let ratio_pulldown = nmos_stack / keeper_pmos
let ratio_pullup = pmos_stack / keeper_nmos
let ratio = min(ratio_pulldown, ratio_pullup)
print keeper_pmos nmos_stack keeper_nmos pmos_stack ratio_pulldown ratio_pullup ratio
.endc
.end
