// Parity of in and p1..p8 through eight xor2_1 stages; the path in -> x8 enters the stages on
// A and B in turn (u1 A, u2 B, u3 A, ...). paths.tsv holds p1..p8 at 0 1 1 0 0 1 1 0, so both
// pins are timed in both senses: A with B=0 (positive) and B=1 (negative), B with A=0
// (positive) and A=1 (negative).
module xor_parity (in, p1, p2, p3, p4, p5, p6, p7, p8, x8);
  input in, p1, p2, p3, p4, p5, p6, p7, p8;
  output x8;
  wire x1, x2, x3, x4, x5, x6, x7;
  sky130_fd_sc_hd__xor2_1 u1 ( .A(in), .B(p1), .X(x1) );
  sky130_fd_sc_hd__xor2_1 u2 ( .A(p2), .B(x1), .X(x2) );
  sky130_fd_sc_hd__xor2_1 u3 ( .A(x2), .B(p3), .X(x3) );
  sky130_fd_sc_hd__xor2_1 u4 ( .A(p4), .B(x3), .X(x4) );
  sky130_fd_sc_hd__xor2_1 u5 ( .A(x4), .B(p5), .X(x5) );
  sky130_fd_sc_hd__xor2_1 u6 ( .A(p6), .B(x5), .X(x6) );
  sky130_fd_sc_hd__xor2_1 u7 ( .A(x6), .B(p7), .X(x7) );
  sky130_fd_sc_hd__xor2_1 u8 ( .A(p8), .B(x7), .X(x8) );
endmodule
