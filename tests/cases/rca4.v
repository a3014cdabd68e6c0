// 4-bit ripple-carry adder of fa_1, with bus ports as Yosys writes them. The path A[0] -> COUT
// runs through the carry chain c[0] -> c[1] -> c[2] -> COUT: paths.tsv sets B[0] != CIN, so
// fa0's COUT follows A[0], and A[k] != B[k] for k = 1..3, so each carry follows the one before.
// Until the bus reader is merged, paths.tsv times rca4_scalar.v, the same adder with scalar ports.
module rca4 (A, B, CIN, S, COUT);
  input [3:0] A;
  input [3:0] B;
  input CIN;
  output [3:0] S;
  output COUT;
  wire [2:0] c;
  sky130_fd_sc_hd__fa_1 fa0 ( .A(A[0]), .B(B[0]), .CIN(CIN), .COUT(c[0]), .SUM(S[0]) );
  sky130_fd_sc_hd__fa_1 fa1 ( .A(A[1]), .B(B[1]), .CIN(c[0]), .COUT(c[1]), .SUM(S[1]) );
  sky130_fd_sc_hd__fa_1 fa2 ( .A(A[2]), .B(B[2]), .CIN(c[1]), .COUT(c[2]), .SUM(S[2]) );
  sky130_fd_sc_hd__fa_1 fa3 ( .A(A[3]), .B(B[3]), .CIN(c[2]), .COUT(COUT), .SUM(S[3]) );
endmodule
