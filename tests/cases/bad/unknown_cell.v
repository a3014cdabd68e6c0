// Bad input: an instance of a cell that is in no library (line 6).
module unknown_cell (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__nand9_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_2 u2 (.A(n1), .Y(y));
endmodule
