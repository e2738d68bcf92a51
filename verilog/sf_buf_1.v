// sf_buf_1 differential buffer

`timescale 1ns / 1ps

module sf_buf_1 (A, A_N, EN, EN_N, Z, Z_N);
  input A;
  input A_N;
  input EN;
  input EN_N;
  output Z;
  output Z_N;

  // EN and EN_N only bias the tail, so they take no part in the function
  assign Z = A;
  assign Z_N = A_N;
endmodule
