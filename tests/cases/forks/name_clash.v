// the escaped top-level wire meets the wire n of instance child
module inner (a, y);
    input a;
    output y;
    wire n;

    sg13g2_inv_1 first (.A(a), .Y(n));
    sg13g2_inv_1 second (.A(n), .Y(y));
endmodule
module name_clash (a, y, z);
    input a;
    output y, z;
    wire \child/n ;

    inner child (.a(a), .y(y));
    sg13g2_inv_1 other (.A(a), .Y(\child/n ));
    sg13g2_inv_1 load (.A(\child/n ), .Y(z));
endmodule
