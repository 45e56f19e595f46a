// two stages of a pipeline, the second inside a wrapper
module stage (d, e, q);
    input d, e;
    output q;
    /* the C-element of the stage */
    C2_X1 keep (.A(d), .B(e), .Q(q));
endmodule
module pair (d, e, q);
    input d, e;
    output q;
    wire m;

    stage first (.d(d), .e(e), .q(m));
    sg13g2_inv_1 flip (.A(m), .Y(q));   // inverted output
endmodule
