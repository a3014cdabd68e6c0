// magcmp8: an 8-bit magnitude comparator slice, cascadable as the 74x85 is and with a two's
// complement mode (the operand registers of a real design exposed as ports, so the path is purely
// combinational): with tc = 0 a and b are unsigned, with tc = 1 signed; where a = b the slice
// passes on the result of the less significant slice as the 74x85 does: eq_in wins over gt_in
// and lt_in.
// RTL of a synthesized path case of tests/signoff_synth.rs.
module magcmp8 (a, b, tc, gt_in, eq_in, lt_in, gt, eq, lt);
  input [7:0] a;
  input [7:0] b;
  input tc;
  input gt_in;
  input eq_in;
  input lt_in;
  output gt;
  output eq;
  output lt;
  // Two's complement order is unsigned order with the sign bits inverted.
  wire [7:0] ua = {a[7] ^ tc, a[6:0]};
  wire [7:0] ub = {b[7] ^ tc, b[6:0]};
  wire same = ua == ub;
  assign gt = ua > ub | same & gt_in & ~eq_in;
  assign eq = same & eq_in;
  assign lt = ua < ub | same & lt_in & ~eq_in;
endmodule
