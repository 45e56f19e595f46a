// the fork n has two loads and no driver
module undriven (a, y, z);
    input a;
    output y, z;
    wire n;

    sg13g2_inv_1 first (.A(n), .Y(y));
    sg13g2_inv_1 second (.A(n), .Y(z));
    sg13g2_inv_1 unused (.A(a), .Y());
endmodule
