// Bad input: net n1 driven by u1 and u2 (line 7).
module two_drivers (a, b, y);
  input a, b;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(b), .Y(n1));
  sky130_fd_sc_hd__inv_2 u3 (.A(n1), .Y(y));
endmodule
