// Bad input: inv_2 has no pin B (line 6).
module unknown_pin (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_2 u1 (.B(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(y));
endmodule
