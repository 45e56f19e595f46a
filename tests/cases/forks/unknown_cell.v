module unknown_cell (a, y, z);
    input a;
    output y, z;

    nokit_inv first (.A(a), .Y(y));
    nokit_inv second (.A(a), .Y(z));
endmodule
