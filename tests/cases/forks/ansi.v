module ansi (input a, output y);
    sg13g2_inv_1 first (.A(a), .Y(y));
endmodule
