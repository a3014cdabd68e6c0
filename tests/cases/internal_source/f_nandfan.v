module f_nandfan (in, c, h, b, out);
  input in, c, h, b; output out;
  wire a, y, y2, y3, co_y, co_y2, co_y3;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(h), .C(h), .Y(a));
  sky130_fd_sc_hd__fa_1__obd_p1_x14 u2 (.A(a), .B(b), .CIN(c), .COUT(co_y), .SUM(y));
  sky130_fd_sc_hd__fa_1__obd_p1_x14 u4 (.A(a), .B(b), .CIN(c), .COUT(co_y2), .SUM(y2));
  sky130_fd_sc_hd__fa_1__obd_p1_x14 u5 (.A(a), .B(b), .CIN(c), .COUT(co_y3), .SUM(y3));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
