// Two-level hierarchy of test_inv and test_nand3 cells in the style of Yosys
// `write_verilog -noattr`: non-ANSI ports, buses of both bit orders, bit- and part-selects,
// a concatenation, constants, escaped names and assigns. tests/cases/hier_top_flat.v is the
// same design, flattened in that file.
module inv2(a, y);
  input a;
  output y;
  wire \mid$1 ;
  test_inv i0 (
    .A(a),
    .Y(\mid$1 )
  );
  test_inv i1 (
    .A(\mid$1 ),
    .Y(y)
  );
endmodule

module slice(x, en, y);
  input [1:0] x;
  wire [1:0] x;
  input en;
  output y;
  wire n;
  test_nand3 g (
    .A(x[1]),
    .B(x[0]),
    .C(en),
    .Y(n)
  );
  inv2 u2 (
    .a(n),
    .y(y)
  );
endmodule

module top(d, q, k);
  input [3:0] d;
  output [0:1] q;
  output k;
  wire [1:0] s;
  wire \bus[7] ;
  slice u0 (
    .en(1'b1),
    .x(d[3:2]),
    .y(s[1])
  );
  slice u1 (
    .x({ d[1], d[0] }),
    .en(\bus[7] ),
    .y(s[0])
  );
  assign \bus[7]  = d[3];
  assign q = s;
  assign k = 1'h0;
endmodule
