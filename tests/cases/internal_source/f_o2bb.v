module f_o2bb (in, c, l, b, out);
  input in, c, l, b; output out;
  wire a, y, co_y;
  sky130_fd_sc_hd__o2bb2ai_1 u1 (.A1_N(l), .A2_N(l), .B1(in), .B2(l), .Y(a));
  sky130_fd_sc_hd__fa_1__obd_p1_x14 u2 (.A(a), .B(b), .CIN(c), .COUT(co_y), .SUM(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
