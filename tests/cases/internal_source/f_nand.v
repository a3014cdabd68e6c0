module f_nand (in, c, h, b, out);
  input in, c, h, b; output out;
  wire a, y, co_y;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(h), .C(h), .Y(a));
  sky130_fd_sc_hd__fa_1__obd_p1_x14 u2 (.A(a), .B(b), .CIN(c), .COUT(co_y), .SUM(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
