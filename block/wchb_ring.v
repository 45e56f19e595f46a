module wchb_ring (RESET_B, SET_B, run, ring_t, ring_f);
    input RESET_B, SET_B, run;
    output ring_t, ring_f;
    wire r2_t, r2_f, r3_t, r3_f, r4_t, r4_f;
    wire free2, en1, en2, en3, en4, i3_t, i3_f;

    // stage 1, return-to-zero, holds the token (true) after reset
    C2S_X1 s1_t (.A(r4_t), .B(en1), .SET_B(SET_B), .Q(ring_t));
    C2R_X1 s1_f (.A(r4_f), .B(en1), .RESET_B(RESET_B), .Q(ring_f));
    sg13g2_nor2_1 free_2 (.A(r2_t), .B(r2_f), .Y(free2));
    ACP2_X1 gate_1 (.A(free2), .B(run), .Q(en1));

    // stage 2, return-to-zero; s2_t starts the ring when RESET_B rises
    C2R_X1 s2_t (.A(ring_t), .B(en2), .RESET_B(RESET_B), .Q(r2_t));
    C2R_X1 s2_f (.A(ring_f), .B(en2), .RESET_B(RESET_B), .Q(r2_f));
    sg13g2_and2_1 free_3 (.A(r3_t), .B(r3_f), .X(en2));

    // into return-to-one
    sg13g2_inv_1 cross_t (.A(r2_t), .Y(i3_t));
    sg13g2_inv_1 cross_f (.A(r2_f), .Y(i3_f));

    // stage 3, return-to-one
    C2S_X1 s3_t (.A(i3_t), .B(en3), .SET_B(SET_B), .Q(r3_t));
    C2S_X1 s3_f (.A(i3_f), .B(en3), .SET_B(SET_B), .Q(r3_f));
    sg13g2_or2_1 full_4 (.A(r4_t), .B(r4_f), .X(en3));

    // stage 4 reads return-to-one rails and drives return-to-zero ones
    C2N_X1 s4_t (.A(r3_t), .B(en4), .QN(r4_t));
    C2N_X1 s4_f (.A(r3_f), .B(en4), .QN(r4_f));
    sg13g2_or2_1 full_1 (.A(ring_t), .B(ring_f), .X(en4));
endmodule
