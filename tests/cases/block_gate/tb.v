`timescale 1ns/1ps
module tb;
    reg RESET_B = 0, SET_B = 0, run = 1;
    reg a_t = 0, a_f = 0, b_t = 0, b_f = 0;
    wire ring_t, ring_f, dims_q_t, dims_q_f, dimxs_q_t, dimxs_q_f, ack_n;
    integer rises = 0, pair;

    harc_demo block (.RESET_B(RESET_B), .SET_B(SET_B), .run(run), .ring_t(ring_t), .ring_f(ring_f),
        .a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .dims_q_t(dims_q_t), .dims_q_f(dims_q_f),
        .dimxs_q_t(dimxs_q_t), .dimxs_q_f(dimxs_q_f), .ack_n(ack_n));

    always @(posedge ring_t) if (SET_B) rises = rises + 1;

    // ring: RESET_B at 1 ns, SET_B at 2 ns, rises counted for 14 ns
    initial begin
        #1 RESET_B = 1;
        #1 SET_B = 1;
        #14 $display("cycles %0d", rises);

        // four-phase environment on ack_n, the ring held in reset
        RESET_B = 0;
        SET_B = 0;
        for (pair = 0; pair < 4; pair = pair + 1) begin
            #1 if (ack_n !== 1'b1) $display("stalled %0d", pair);
            {a_t, a_f} = pair[1] ? 2'b10 : 2'b01;
            {b_t, b_f} = pair[0] ? 2'b10 : 2'b01;
            #5 $display("data %0d %b %b %b %b %b %b %b %b %b", pair, ack_n,
                a_t, a_f, b_t, b_f, dims_q_t, dims_q_f, dimxs_q_t, dimxs_q_f);
            {a_t, a_f, b_t, b_f} = 4'b0000;
            #5 $display("spacer %0d %b %b %b %b %b %b %b %b %b", pair, ack_n,
                a_t, a_f, b_t, b_f, dims_q_t, dims_q_f, dimxs_q_t, dimxs_q_f);
        end
        $display("end");
        $finish(0);
    end
endmodule
