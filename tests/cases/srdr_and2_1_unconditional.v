// srdr_and2_1 as the first landing wrote it, with unconditional specify paths.
`timescale 1ns / 1ps

`celldefine
module srdr_and2_1 (X, X_N, A, A_N, B, B_N);
  output X;
  output X_N;
  input A;
  input A_N;
  input B;
  input B_N;

  assign X = A & B;
  assign X_N = A_N | B_N;

  specify
    (A => X) = (0.1310, 0.1369);
    (B => X) = (0.1409, 0.1267);
    (A_N => X_N) = (0.1167, 0.1223);
    (B_N => X_N) = (0.1161, 0.1204);
  endspecify
endmodule
`endcelldefine
