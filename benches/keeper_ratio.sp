C2_X1 keeper ratio, stack on-current over the opposing keeper current
* X is forced to vdd/2 and Q to the rail that turns the opposing keeper
* device fully on. The source on X then carries the stack current less the
* keeper current, so each side has a second copy with A != B (both stacks
* off) whose source carries the keeper current alone.
.param vdd=1.2
.param vx={vdd/2}

Vdd vdd 0 {vdd}

* pull-down side, nmos stack (A = B = 1) against the keeper pmos (Q = 0)
Vxdn xdn.x 0 {vx}
xdn vdd vdd 0 vdd 0 C2_X1
Vxkp xkp.x 0 {vx}
xkp vdd 0 0 vdd 0 C2_X1

* pull-up side, pmos stack (A = B = 0) against the keeper nmos (Q = 1)
Vxup xup.x 0 {vx}
xup 0 0 vdd vdd 0 C2_X1
Vxkn xkn.x 0 {vx}
xkn 0 vdd vdd vdd 0 C2_X1

.control
op
let keeper_pmos = i(Vxkp)
let nmos_stack = i(Vxkp) - i(Vxdn)
let keeper_nmos = -i(Vxkn)
let pmos_stack = i(Vxup) - i(Vxkn)
let ratio_pulldown = nmos_stack / keeper_pmos
let ratio_pullup = pmos_stack / keeper_nmos
let ratio = min(ratio_pulldown, ratio_pullup)
print keeper_pmos nmos_stack keeper_nmos pmos_stack ratio_pulldown ratio_pullup ratio
.endc
.end
