// tests/cases/sta_hier_top.v: tests/cases/hier_top.v read by OpenSTA (with hier_cells.lib) and
// written back by its write_verilog. OpenSTA names the constant-one net one_ without declaring
// it, and drops k's constant; both are kept here as OpenSTA writes them.
module top (d,
    q,
    k);
 input [3:0] d;
 output [0:1] q;
 output k;

 wire [1:0] s;

 slice u0 (.x({d[3],
    d[2]}),
    .en(one_),
    .y(s[1]));
 slice u1 (.x({d[1],
    d[0]}),
    .en(d[3]),
    .y(s[0]));
 assign q[0] = s[1];
 assign q[1] = s[0];
endmodule
module inv2 (a,
    y);
 input a;
 output y;

 wire \mid$1 ;

 test_inv i0 (.A(a),
    .Y(\mid$1 ));
 test_inv i1 (.A(\mid$1 ),
    .Y(y));
endmodule
module slice (x,
    en,
    y);
 input [1:0] x;
 input en;
 output y;

 wire n;

 test_nand3 g (.A(x[1]),
    .B(x[0]),
    .C(en),
    .Y(n));
 inv2 u2 (.a(n),
    .y(y));
endmodule
