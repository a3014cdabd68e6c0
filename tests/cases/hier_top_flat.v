// tests/cases/hier_top.v flattened in this file, with the names `flatten` gives (escaped here).
module top(d, q, k);
  input [3:0] d;
  output [0:1] q;
  output k;
  wire \u0/n , \u0/u2/mid$1 , \u1/n , \u1/u2/mid$1 ;
  test_nand3 \u0/g  (.A(d[3]), .B(d[2]), .C(1'b1), .Y(\u0/n ));
  test_inv \u0/u2/i0  (.A(\u0/n ), .Y(\u0/u2/mid$1 ));
  test_inv \u0/u2/i1  (.A(\u0/u2/mid$1 ), .Y(q[0]));
  test_nand3 \u1/g  (.A(d[1]), .B(d[0]), .C(d[3]), .Y(\u1/n ));
  test_inv \u1/u2/i0  (.A(\u1/n ), .Y(\u1/u2/mid$1 ));
  test_inv \u1/u2/i1  (.A(\u1/u2/mid$1 ), .Y(q[1]));
  assign k = 1'b0;
endmodule
