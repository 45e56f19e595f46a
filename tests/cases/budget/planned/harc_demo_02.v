// planned second demonstration block, for the size of its benches in the
// run budget
module harc_demo_02 (run, a_t, a_f, b_t, b_f, c_t, c_f, d_t, d_f, q_t, q_f, h_t, h_f, ack,
                     R1, R2, G1, G2);
    input run, a_t, a_f, b_t, b_f, c_t, c_f, d_t, d_f;
    output q_t, q_f, h_t, h_f, ack;
    input R1, R2;
    output G1, G2;
    wire m00, m01, m10, done_and, done_hold, done_pass, joined;
    wire en, ack_and, ack_pass, ack_out;

    // AND whose minterms are the two static C-elements
    C2SU_X1 c_00 (.A(a_f), .B(b_f), .Q(m00));
    C2VB_X1 c_01 (.A(a_f), .B(b_t), .Q(m01));
    C2SU_X1 c_10 (.A(a_t), .B(b_f), .Q(m10));
    C2VB_X1 c_11 (.A(a_t), .B(b_t), .Q(q_t));
    sg13g2_or3_1 merge_q_f (.A(m00), .B(m01), .C(m10), .X(q_f));
    sg13g2_or2_1 complete_and (.A(q_t), .B(q_f), .X(done_and));

    // hardened stage
    C2H_X1 hold_t (.A(c_t), .B(en), .Q(h_t));
    C2H_X1 hold_f (.A(c_f), .B(en), .Q(h_f));
    sg13g2_or2_1 complete_hold (.A(h_t), .B(h_f), .X(done_hold));

    // third completion
    sg13g2_or2_1 complete_pass (.A(d_t), .B(d_f), .X(done_pass));

    // join, and the acknowledge on the widest fork
    C3_X1 join_3 (.A(done_and), .B(done_hold), .C(done_pass), .Q(joined));
    C2_X2 drive (.A(joined), .B(run), .Q(ack));
    sg13g2_inv_1 fork_hold (.A(ack), .Y(en));
    sg13g2_inv_1 fork_and (.A(ack), .Y(ack_and));
    sg13g2_inv_1 fork_pass (.A(ack), .Y(ack_pass));
    sg13g2_inv_1 fork_out (.A(ack), .Y(ack_out));

    // arbiter on its own ports
    MUTEX2_X1 arbiter (.R1(R1), .R2(R2), .G1(G1), .G2(G2));
endmodule
