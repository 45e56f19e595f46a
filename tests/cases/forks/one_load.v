// n has one load and is no fork; m has two and is one
module one_load (a, y, z);
    input a;
    output y, z;
    wire n, m;

    sg13g2_inv_1 first (.A(a), .Y(n));
    sg13g2_inv_1 second (.A(n), .Y(m));
    sg13g2_inv_1 third (.A(m), .Y(y));
    sg13g2_inv_1 fourth (.A(m), .Y(z));
endmodule
