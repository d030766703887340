// One srdr_and2_1 driving another, for the max_transition case of tests/liberty.test.
module srdr_and2_1_chain (a, a_n, b, b_n, c, c_n, y, y_n);
  input a, a_n, b, b_n, c, c_n;
  output y, y_n;
  wire x, x_n;
  srdr_and2_1 first (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(x), .X_N(x_n));
  srdr_and2_1 second (.A(x), .A_N(x_n), .B(c), .B_N(c_n), .X(y), .X_N(y_n));
endmodule
