// a child whose output port is left open, and one instantiated twice
module leaf (a, y, z);
    input a;
    output y, z;
    wire inner;

    sg13g2_inv_1 first (.A(a), .Y(inner));
    sg13g2_inv_1 second (.A(inner), .Y(y));
    sg13g2_inv_1 third (.A(inner), .Y(z));
endmodule
module hierarchy (a, y);
    input a;
    output y;
    wire middle;

    leaf left (.a(a), .y(middle));
    leaf right (.a(middle), .y(y), .z());
endmodule
