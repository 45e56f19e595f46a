module broken_block (a, b, q);
    input a, b;
    output q;
    wire m;

    C2_X1 first (.A(a), .B(b), .Q(m));
    NOCELL_X1 second (.A(m), .B(b), .Q(q));
endmodule
