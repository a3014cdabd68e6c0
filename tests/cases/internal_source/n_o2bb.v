module n_o2bb (in, l, a0, a1, out);
  input in, l, a0, a1; output out;
  wire a, y;
  sky130_fd_sc_hd__o2bb2ai_1 u1 (.A1_N(l), .A2_N(l), .B1(in), .B2(l), .Y(a));
  sky130_fd_sc_hd__mux2i_1__obd_n2_x5 u2 (.A0(a0), .A1(a1), .S(a), .Y(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
