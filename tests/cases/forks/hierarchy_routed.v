module hierarchy (a,
    y);
 input a;
 output y;

 wire middle;
 wire \left/inner ;
 wire \left/z ;
 wire \right/inner ;
 wire \right/z ;

 sg13g2_inv_1 \left/first  (.A(a),
    .Y(\left/inner ));
 sg13g2_inv_1 \left/second  (.A(\left/inner ),
    .Y(middle));
 sg13g2_inv_1 \left/third  (.A(\left/inner ),
    .Y(\left/z ));
 sg13g2_inv_1 \right/first  (.A(middle),
    .Y(\right/inner ));
 sg13g2_inv_1 \right/second  (.A(\right/inner ),
    .Y(y));
 sg13g2_inv_1 \right/third  (.A(\right/inner ),
    .Y(\right/z ));
endmodule
