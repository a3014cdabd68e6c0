// inv_chain11 with its middle stage damaged: u6 is inv_2 under P1 on X0 (the B-source from A to Y),
// driven and loaded by fresh inv_2: in -> u1 .. u5 -> n5 -> u6 (damaged) -> n6 -> u7 .. u11 -> out.
module inv_chain11_p1 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;
  sky130_fd_sc_hd__inv_2 u1 ( .A(in), .Y(n1) );
  sky130_fd_sc_hd__inv_2 u2 ( .A(n1), .Y(n2) );
  sky130_fd_sc_hd__inv_2 u3 ( .A(n2), .Y(n3) );
  sky130_fd_sc_hd__inv_2 u4 ( .A(n3), .Y(n4) );
  sky130_fd_sc_hd__inv_2 u5 ( .A(n4), .Y(n5) );
  sky130_fd_sc_hd__inv_2__obd_p1_x0 u6 ( .A(n5), .Y(n6) );
  sky130_fd_sc_hd__inv_2 u7 ( .A(n6), .Y(n7) );
  sky130_fd_sc_hd__inv_2 u8 ( .A(n7), .Y(n8) );
  sky130_fd_sc_hd__inv_2 u9 ( .A(n8), .Y(n9) );
  sky130_fd_sc_hd__inv_2 u10 ( .A(n9), .Y(n10) );
  sky130_fd_sc_hd__inv_2 u11 ( .A(n10), .Y(out) );
endmodule
