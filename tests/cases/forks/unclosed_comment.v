module unclosed_comment (a, y);
    input a;
    output y;
    /* the comment is never closed
    sg13g2_inv_1 first (.A(a), .Y(y));
endmodule
