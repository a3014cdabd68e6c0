// A netlist over three sample cells (nand3_1, xor2_1, inv_2) for tests/sta_ports.rs: two levels
// of hierarchy, input and output buses, a part-select connection, an output port that also
// drives a gate, and an escaped instance name.
module mix_sub (d, s, y, z);
  input [1:0] d;
  input s;
  output y;
  output z;
  wire n;
  sky130_fd_sc_hd__xor2_1 x1 (.A(d[0]), .B(d[1]), .X(n));
  sky130_fd_sc_hd__nand3_1 g1 (.A(n), .B(s), .C(d[0]), .Y(y));
  sky130_fd_sc_hd__inv_2 i1 (.A(n), .Y(z));
endmodule

module mix (a, b, c, y, z, w);
  input [2:0] a;
  input b;
  input c;
  output [1:0] y;
  output z;
  output w;
  wire m;
  mix_sub u1 (.d(a[1:0]), .s(b), .y(m), .z(z));
  sky130_fd_sc_hd__nand3_1 u2 (.A(m), .B(c), .C(a[2]), .Y(y[0]));
  sky130_fd_sc_hd__inv_2 u3 (.A(m), .Y(y[1]));
  sky130_fd_sc_hd__inv_2 \u4[0] (.A(y[1]), .Y(w));
endmodule
