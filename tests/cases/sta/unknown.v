module tie (a, q);
    input a;
    output q;
    NOCELL_X1 u (.A(a), .B(1'b1), .Q(q));
endmodule
