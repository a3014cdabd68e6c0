// rca4.v with scalar ports (A0 for A[0], ...), until the bus reader is merged; then paths.tsv
// times rca4.v and this twin goes.
module rca4 (A3, A2, A1, A0, B3, B2, B1, B0, CIN, S3, S2, S1, S0, COUT);
  input A3, A2, A1, A0;
  input B3, B2, B1, B0;
  input CIN;
  output S3, S2, S1, S0;
  output COUT;
  wire c0, c1, c2;
  sky130_fd_sc_hd__fa_1 fa0 ( .A(A0), .B(B0), .CIN(CIN), .COUT(c0), .SUM(S0) );
  sky130_fd_sc_hd__fa_1 fa1 ( .A(A1), .B(B1), .CIN(c0), .COUT(c1), .SUM(S1) );
  sky130_fd_sc_hd__fa_1 fa2 ( .A(A2), .B(B2), .CIN(c1), .COUT(c2), .SUM(S2) );
  sky130_fd_sc_hd__fa_1 fa3 ( .A(A3), .B(B3), .CIN(c2), .COUT(COUT), .SUM(S3) );
endmodule
