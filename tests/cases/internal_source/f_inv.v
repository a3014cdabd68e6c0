module f_inv (in, c, b, out);
  input in, c, b; output out;
  wire a, y, co_y;
  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(a));
  sky130_fd_sc_hd__fa_1__obd_p1_x14 u2 (.A(a), .B(b), .CIN(c), .COUT(co_y), .SUM(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
