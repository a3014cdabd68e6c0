// Bad input: u1 -> u2 -> u1 is a combinational loop (lines 6-7).
module loop (a, y);
  input a;
  output y;
  wire n1, n2;
  sky130_fd_sc_hd__nand3_1 u1 (.A(a), .B(n2), .C(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_2 u3 (.A(n2), .Y(y));
endmodule
