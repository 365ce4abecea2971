// one bowl_and2dr_1 between the ports, for OpenSTA's report_power
module and2dr_energy (A, A_N, B, B_N, X, X_N);
  input A, A_N, B, B_N;
  output X, X_N;

  bowl_and2dr_1 u1 (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .X(X), .X_N(X_N));
endmodule
