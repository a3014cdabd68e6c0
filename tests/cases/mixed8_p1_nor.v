// mixed8 with its nor2_4 damaged: u3 is nor2_4 under P1 on X1, the NMOS of input A at the output
// (its B-source from pin A to Y, so its current comes from the driver u2, nand3_1). The path in -> y
// goes through u3's A -> Y arc; driver and load (u4, a21oi_2) are fresh. Side inputs as in mixed8.v:
//   u1 inv_2      A                    Y = !A
//   u2 nand3_1    A;  B=1 C=1          Y = !A
//   u3 nor2_4     A;  B=0              Y = !A
//   u4 a21oi_2    A1; A2=1 B1=0        Y = !A1
//   u5 fa_1       A;  B=1 CIN=0        COUT = A (on to u6), SUM = !A (output port s)
//   u6 o2bb2ai_1  B1; A1_N=0 A2_N=0 B2=0   Y = !B1
//   u7 mux2i_1    A0; S=0 A1=1         Y = !A0
//   u8 xor2_1     A;  B=1              X = !A
module mixed8_p1_nor (in, nand_b, nand_c, nor_b, aoi_a2, aoi_b1, fa_b, fa_cin, oai_a1n, oai_a2n, oai_b2,
               mux_s, mux_a1, xor_b, y, s);
  input in, nand_b, nand_c, nor_b, aoi_a2, aoi_b1, fa_b, fa_cin, oai_a1n, oai_a2n, oai_b2;
  input mux_s, mux_a1, xor_b;
  output y, s;
  wire n1, n2, n3, n4, n5, n6, n7;
  sky130_fd_sc_hd__inv_2 u1 ( .A(in), .Y(n1) );
  sky130_fd_sc_hd__nand3_1 u2 ( .A(n1), .B(nand_b), .C(nand_c), .Y(n2) );
  sky130_fd_sc_hd__nor2_4__obd_p1_x1 u3 ( .A(n2), .B(nor_b), .Y(n3) );
  sky130_fd_sc_hd__a21oi_2 u4 ( .A1(n3), .A2(aoi_a2), .B1(aoi_b1), .Y(n4) );
  sky130_fd_sc_hd__fa_1 u5 ( .A(n4), .B(fa_b), .CIN(fa_cin), .COUT(n5), .SUM(s) );
  sky130_fd_sc_hd__o2bb2ai_1 u6 ( .A1_N(oai_a1n), .A2_N(oai_a2n), .B1(n5), .B2(oai_b2), .Y(n6) );
  sky130_fd_sc_hd__mux2i_1 u7 ( .A0(n6), .A1(mux_a1), .S(mux_s), .Y(n7) );
  sky130_fd_sc_hd__xor2_1 u8 ( .A(n7), .B(xor_b), .X(y) );
endmodule
