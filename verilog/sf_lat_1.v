// sf_lat_1 D latch, transparent while CLK is high

`timescale 1ns / 1ps

module sf_lat_1 (D, D_N, CLK, CLK_N, EN, EN_N, Q, Q_N);
  input D;
  input D_N;
  input CLK;
  input CLK_N;
  input EN;
  input EN_N;
  output reg Q;
  output reg Q_N;

  // EN and EN_N only bias the tails, so they take no part in the function
  always @*
    if (CLK) begin
      Q = D;
      Q_N = D_N;
    end
endmodule
