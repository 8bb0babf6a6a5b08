// Register path for the tests of bislice.block_timing, with an inverter
// between the launching register and the pair and an unused second bit.
module chain (clk, d, q);
  input clk;
  input d;
  output q;
  wire launched;
  wire inverted;
  wire spare;
  wire \pair_q[0] ;
  wire \pair_q[1] ;

  flop launch (.CLK(clk), .D(d), .Q(launched));
  inv repair (.A(launched), .Y(inverted));
  pair u_pair (.D({spare, inverted}),
    .Q({\pair_q[1] , \pair_q[0] }));
  flop capture (.CLK(clk), .D(\pair_q[0] ), .Q(q));
endmodule
