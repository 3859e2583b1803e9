// Registered two-input AND, which a library without flip-flops cannot map.
module map_with_flop (
  input      clk,
  input      a,
  input      b,
  output reg q
);

  always @(posedge clk) q <= a & b;

endmodule
