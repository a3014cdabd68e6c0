// Three test_inv cells in a row, for sta_path tests.
module chain3 (a, y);
  input a;
  output y;
  wire n1, n2;
  test_inv u1 (.A(a), .Y(n1));
  test_inv u2 (.A(n1), .Y(n2));
  test_inv u3 (.A(n2), .Y(y));
endmodule
