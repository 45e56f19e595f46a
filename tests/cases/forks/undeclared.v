module undeclared (a, y);
    input a;
    output y;

    sg13g2_inv_1 first (.A(a), .Y(n));
    sg13g2_inv_1 second (.A(n), .Y(y));
endmodule
