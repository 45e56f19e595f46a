module bus (a, y);
    input a;
    output y;
    wire [1:0] pair;

    sg13g2_inv_1 first (.A(a), .Y(y));
endmodule
