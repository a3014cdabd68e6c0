module p_o2bb (in, l, b, out);
  input in, l, b; output out;
  wire a, y;
  sky130_fd_sc_hd__o2bb2ai_1 u1 (.A1_N(l), .A2_N(l), .B1(in), .B2(l), .Y(a));
  sky130_fd_sc_hd__xor2_1__obd_p1_x2 u2 (.A(a), .B(b), .X(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
