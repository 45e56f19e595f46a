AND in DIMS and DIMxS side by side, the deck of the DIMxS comparison (planned)
* planned, for the run budget; the gates are those of the first block
.param vdd=1.2

Vdd vdd 0 {vdd}

xdims a_t a_f b_t b_f dims_q_t dims_q_f vdd 0 and_dims
xdimxs xa_t xa_f xb_t xb_f dimxs_q_t dimxs_q_f vdd 0 and_dimxs

.tran 2p 6n

.control
run
.endc
.end
