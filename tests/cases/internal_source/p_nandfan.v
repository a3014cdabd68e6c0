module p_nandfan (in, h, b, out);
  input in, h, b; output out;
  wire a, y, y2, y3;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(h), .C(h), .Y(a));
  sky130_fd_sc_hd__xor2_1__obd_p1_x2 u2 (.A(a), .B(b), .X(y));
  sky130_fd_sc_hd__xor2_1__obd_p1_x2 u4 (.A(a), .B(b), .X(y2));
  sky130_fd_sc_hd__xor2_1__obd_p1_x2 u5 (.A(a), .B(b), .X(y3));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
