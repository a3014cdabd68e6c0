module n_nand (in, h, a0, a1, out);
  input in, h, a0, a1; output out;
  wire a, y;
  sky130_fd_sc_hd__nand3_1 u1 (.A(in), .B(h), .C(h), .Y(a));
  sky130_fd_sc_hd__mux2i_1__obd_n2_x5 u2 (.A0(a0), .A1(a1), .S(a), .Y(y));
  sky130_fd_sc_hd__inv_2 u3 (.A(y), .Y(out));
endmodule
