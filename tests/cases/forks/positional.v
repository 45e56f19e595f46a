module positional (a, y);
    input a;
    output y;

    sg13g2_inv_1 first (y, a);
endmodule
