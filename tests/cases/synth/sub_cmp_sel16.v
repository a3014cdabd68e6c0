// sub_cmp_sel16: one 16-bit subtract-compare-select step of a subtractive GCD (a and b are the
// two registers of the real design, exposed as ports, so the path is purely combinational):
// ge = (a >= b); y = ge ? a - b : b - a. RTL of a synthesized path case of tests/signoff_synth.rs.
module sub_cmp_sel16 (a, b, y, ge);
  input [15:0] a;
  input [15:0] b;
  output [15:0] y;
  output ge;
  wire [15:0] d = a - b;
  wire [15:0] e = b - a;
  assign ge = a >= b;
  assign y = ge ? d : e;
endmodule
