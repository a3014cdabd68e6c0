// Two a21oi_2 stages entered on B1, with A1 = A2 = 0 in both (paths.tsv): the state
// `!A1&!A2`, the fastest of B1's three for Y rising (both A pull-ups on). Each input edge
// has one Y rise, so a calculator that picks another state's `when` group (A1&!A2 or !A1&A2)
// is slower on both edges; see the report for the table difference.
module when_pick (in, a1_1, a2_1, a1_2, a2_2, y);
  input in, a1_1, a2_1, a1_2, a2_2;
  output y;
  wire n1;
  sky130_fd_sc_hd__a21oi_2 u1 ( .A1(a1_1), .A2(a2_1), .B1(in), .Y(n1) );
  sky130_fd_sc_hd__a21oi_2 u2 ( .A1(a1_2), .A2(a2_2), .B1(n1), .Y(y) );
endmodule
