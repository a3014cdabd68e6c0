// Side inputs of a21oi_2 u3 (Y = !((A1&A2)|B1), A2 tied to 1) whose levels at the switching
// input's event the accurate mode reads from the order of events (tests/dcalc_cli.rs).
// side_order: in drives A1 directly and B1 through two inv_2: A1 moves first on both edges.
module side_order (in, out);
  input in; output out; wire d1, d2, y;
  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(d1));
  sky130_fd_sc_hd__inv_2 u2 (.A(d1), .Y(d2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(in), .A2(1'b1), .B1(d2), .Y(y));
  sky130_fd_sc_hd__inv_2 u4 (.A(y), .Y(out));
endmodule
// side_swap: the same with A1 and B1 exchanged: B1 moves first on both edges.
module side_swap (in, out);
  input in; output out; wire d1, d2, y;
  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(d1));
  sky130_fd_sc_hd__inv_2 u2 (.A(d1), .Y(d2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(d2), .A2(1'b1), .B1(in), .Y(y));
  sky130_fd_sc_hd__inv_2 u4 (.A(y), .Y(out));
endmodule
// side_held: A1 from port a, held by case analysis; in drives B1 through two inv_2.
module side_held (in, a, out);
  input in, a; output out; wire d1, d2, y;
  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(d1));
  sky130_fd_sc_hd__inv_2 u2 (.A(d1), .Y(d2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(a), .A2(1'b1), .B1(d2), .Y(y));
  sky130_fd_sc_hd__inv_2 u4 (.A(y), .Y(out));
endmodule
// side_together: A1 and B1 each through two inv_2 of their own: the two events coincide.
module side_together (in, out);
  input in; output out; wire d1, d2, e1, e2, y;
  sky130_fd_sc_hd__inv_2 u1 (.A(in), .Y(d1));
  sky130_fd_sc_hd__inv_2 u2 (.A(d1), .Y(d2));
  sky130_fd_sc_hd__inv_2 u5 (.A(in), .Y(e1));
  sky130_fd_sc_hd__inv_2 u6 (.A(e1), .Y(e2));
  sky130_fd_sc_hd__a21oi_2 u3 (.A1(e2), .A2(1'b1), .B1(d2), .Y(y));
  sky130_fd_sc_hd__inv_2 u4 (.A(y), .Y(out));
endmodule
