module p_loadfan (in, h, b, l0, out);
  input in, h, b, l0; output out;
  wire a, y, z1, z2, z3;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(h), .C(h), .Y(a));
  sky130_fd_sc_hd__xor2_1__obd_p1_x2 u2 (.A(a), .B(b), .X(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
  sky130_fd_sc_hd__nand3_1 u4 (.A(y), .B(h), .C(h), .Y(z1));
  sky130_fd_sc_hd__nand3_1 u5 (.A(y), .B(h), .C(h), .Y(z2));
  sky130_fd_sc_hd__o2bb2ai_1 u6 (.A1_N(l0), .A2_N(l0), .B1(y), .B2(l0), .Y(z3));
endmodule
