// A 2:1 mux of two XORs, whose natural mapping is two sg13g2_xor2_1 and one sg13g2_mux2_1.
module map_mux_xor (
  input  a,
  input  b,
  input  c,
  input  d,
  input  s,
  output y
);

  assign y = s ? (c ^ d) : (a ^ b);

endmodule
