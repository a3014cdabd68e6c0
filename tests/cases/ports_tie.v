// Two nand3_1 for tests/sta_ports.rs: u1 with B and C tied to 1'b1 in the netlist, u2 with B and
// C on ports that the test holds at 1 with set_case_analysis.
module tie (a, b, c, y, yc);
  input a, b, c;
  output y, yc;
  sky130_fd_sc_hd__nand3_1 u1 (.A(a), .B(1'b1), .C(1'b1), .Y(y));
  sky130_fd_sc_hd__nand3_1 u2 (.A(a), .B(b), .C(c), .Y(yc));
endmodule
