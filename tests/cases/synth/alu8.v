// alu8: an 8-bit ALU slice (the operand and op registers of a real design exposed as ports, so
// the path is purely combinational): op 00 a + b + cin, 01 a - b (cout is the no-borrow carry),
// 10 a & b, 11 a ^ b; cout is 0 for the logic ops, zero is set when y is 0.
// RTL of a synthesized path case of tests/signoff_synth.rs.
module alu8 (a, b, cin, op, y, cout, zero);
  input [7:0] a;
  input [7:0] b;
  input cin;
  input [1:0] op;
  output [7:0] y;
  output cout;
  output zero;
  wire [8:0] sum = {1'b0, a} + {1'b0, b} + {8'b0, cin};
  wire [8:0] dif = {1'b0, a} + {1'b0, ~b} + 9'd1;
  assign {cout, y} = op == 2'b00 ? sum
                   : op == 2'b01 ? dif
                   : op == 2'b10 ? {1'b0, a & b}
                   : {1'b0, a ^ b};
  assign zero = y == 8'd0;
endmodule
