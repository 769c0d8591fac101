module tiny (a,
    b,
    y);
 input a;
 input b;
 output [1:0] y;

 wire middle;
 wire \spare[0] ;

 kit__nand2_2 _1_ (.A(a),
    .B(b),
    .Y(middle));
 kit__inv_1 _2_ (.A(middle),
    .Y(y[0]));
 kit__inv_1 _3_ (.A(\spare[0] ),
    .Y(y[1]));
 kit__conb_1 _4_ (.LO(\spare[0] ));
endmodule
