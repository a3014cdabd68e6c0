// Bad input: net n9 loads u2 but nothing drives it (line 7).
module undriven (a, y);
  input a;
  output y;
  wire n1, n9;
  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(n9), .C(a), .Y(y));
endmodule
