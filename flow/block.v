// slipflop routed block

module slipflop_block (CLK, CLK_N, D, D_N, SI, SI_N, SE, SE_N, Q, Q_N);
  input CLK;
  input CLK_N;
  input D;
  input D_N;
  input SI;
  input SI_N;
  input SE;
  input SE_N;
  output Q;
  output Q_N;

  wire clk_buf, clk_buf_n;
  wire q0, q0_n, q1, q1_n, q2, q2_n, hold, hold_n;
  wire vbias, vcas;

  // bias reference
  // EN, EN_N, VCC and VEE stay out of the netlist: the flow ties EN to VCAS and EN_N to VEE by
  // global connection, so every cell is always on.
  sf_bias u_bias (.VBIAS(vbias), .VCAS(vcas));

  // clock buffer
  sf_buf_1 u_clkbuf (.A(CLK), .A_N(CLK_N), .Z(clk_buf), .Z_N(clk_buf_n), .VBIAS(vbias), .VCAS(vcas));

  // pipeline
  sf_sdff_1 u_stage0 (.D(D), .D_N(D_N), .SI(SI), .SI_N(SI_N), .SE(SE), .SE_N(SE_N),
                      .CLK(clk_buf), .CLK_N(clk_buf_n), .Q(q0), .Q_N(q0_n), .VBIAS(vbias), .VCAS(vcas));
  sf_dff_1 u_stage1 (.D(q0), .D_N(q0_n), .CLK(clk_buf), .CLK_N(clk_buf_n), .Q(q1), .Q_N(q1_n),
                     .VBIAS(vbias), .VCAS(vcas));
  sf_dff_1 u_stage2 (.D(q1), .D_N(q1_n), .CLK(clk_buf), .CLK_N(clk_buf_n), .Q(q2), .Q_N(q2_n),
                     .VBIAS(vbias), .VCAS(vcas));

  // latch on the falling edge: its clock pair is taken the other way round
  sf_lat_1 u_hold (.D(q2), .D_N(q2_n), .CLK(clk_buf_n), .CLK_N(clk_buf), .Q(hold), .Q_N(hold_n),
                   .VBIAS(vbias), .VCAS(vcas));

  // output buffer
  sf_buf_1 u_outbuf (.A(hold), .A_N(hold_n), .Z(Q), .Z_N(Q_N), .VBIAS(vbias), .VCAS(vcas));
endmodule
