// the net n has two drivers and one load
module two_drivers (a, b, y);
    input a, b;
    output y;
    wire n;

    sg13g2_inv_1 first (.A(a), .Y(n));
    sg13g2_inv_1 second (.A(b), .Y(n));
    sg13g2_inv_1 load (.A(n), .Y(y));
endmodule
