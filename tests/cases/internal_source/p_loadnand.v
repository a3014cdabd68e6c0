module p_loadnand (in, h, b, out);
  input in, h, b; output out;
  wire a, y;
  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(a));
  sky130_fd_sc_hd__xor2_1__obd_p1_x2 u2 (.A(a), .B(b), .X(y));
  sky130_fd_sc_hd__nand3_1 u3 (.A(y), .B(h), .C(h), .Y(out));
endmodule
