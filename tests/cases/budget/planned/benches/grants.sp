grants of the second demonstration block, two independent four-phase clients (planned)
* planned, for the run budget; only the block is placed, because its digital
* clients weigh nothing
.param vdd=1.2
.include "$ROOT/build/block/harc_demo_02.spice"

Vdd vdd 0 {vdd}
Vrun run 0 0

xblock run a_t a_f b_t b_f c_t c_f d_t d_f q_t q_f h_t h_f ack r1 r2 g1 g2 vdd 0 harc_demo_02

.tran 2p 16n 0 2p

.control
run
.endc
.end
