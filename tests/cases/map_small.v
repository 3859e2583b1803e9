// Four-bit comparator with a parity output, for mapping onto written libraries.
module map_small (
  input  [3:0] a,
  input  [3:0] b,
  output       a_greater,
  output       equal,
  output       parity
);

  assign a_greater = a > b;
  assign equal = a == b;
  assign parity = ^(a & b);

endmodule
