module first (a, y);
    input a;
    output y;

    sg13g2_inv_1 inverter (.A(a), .Y(y));
endmodule
module second (a, y);
    input a;
    output y;

    first inner (.A(a), .Y(y));
endmodule
