// a21oi_2 (B1 has three sensitising states) into inv_2, for tests/sta_ports.rs: min analysis
// over per-state groups, and slews merged over groups whose `when` is 0.
module a21 (a1, a2, b1, yn, y);
  input a1, a2, b1;
  output yn, y;
  sky130_fd_sc_hd__a21oi_2 u1 (.A1(a1), .A2(a2), .B1(b1), .Y(yn));
  sky130_fd_sc_hd__inv_2 u2 (.A(yn), .Y(y));
endmodule
