module n_a0fan (in, h, s, a1, out);
  input in, h, s, a1; output out;
  wire a, y, y2, y3;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(h), .C(h), .Y(a));
  sky130_fd_sc_hd__mux2i_1__obd_n2_x5 u2 (.A0(a), .A1(a1), .S(s), .Y(y));
  sky130_fd_sc_hd__mux2i_1__obd_n2_x5 u4 (.A0(a), .A1(a1), .S(s), .Y(y2));
  sky130_fd_sc_hd__mux2i_1__obd_n2_x5 u5 (.A0(a), .A1(a1), .S(s), .Y(y3));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
