module harc_demo (RESET_B, SET_B, run, ring_t, ring_f,
                  a_t, a_f, b_t, b_f, dims_q_t, dims_q_f, dimxs_q_t, dimxs_q_f, ack_n);
    input RESET_B, SET_B, run;
    output ring_t, ring_f;
    input a_t, a_f, b_t, b_f;
    output dims_q_t, dims_q_f, dimxs_q_t, dimxs_q_f, ack_n;
    wire xa_t, xa_f, xb_t, xb_f, done_dims, done_dimxs;

    wchb_ring ring (.RESET_B(RESET_B), .SET_B(SET_B), .run(run), .ring_t(ring_t), .ring_f(ring_f));

    // one return-to-zero channel pair feeds both styles
    and_dims dims (.a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .q_t(dims_q_t), .q_f(dims_q_f));
    sg13g2_inv_1 cross_a_t (.A(a_t), .Y(xa_t));
    sg13g2_inv_1 cross_a_f (.A(a_f), .Y(xa_f));
    sg13g2_inv_1 cross_b_t (.A(b_t), .Y(xb_t));
    sg13g2_inv_1 cross_b_f (.A(b_f), .Y(xb_f));
    and_dimxs dimxs (.a_t(xa_t), .a_f(xa_f), .b_t(xb_t), .b_f(xb_f), .q_t(dimxs_q_t), .q_f(dimxs_q_f));

    // completion of each style, joined into the inverted acknowledge
    sg13g2_or2_1 done_rtz (.A(dims_q_t), .B(dims_q_f), .X(done_dims));
    sg13g2_nand2_1 done_rto (.A(dimxs_q_t), .B(dimxs_q_f), .Y(done_dimxs));
    C2N_X1 ack_join (.A(done_dims), .B(done_dimxs), .QN(ack_n));
endmodule
