// Structural netlist with every slipflop cell

module every_cell (clk, clk_n, d, d_n, si, si_n, se, se_n, en, en_n, q, q_n, lq, lq_n, sq, sq_n);
  input clk, clk_n, d, d_n, si, si_n, se, se_n, en, en_n;
  output q, q_n, lq, lq_n, sq, sq_n;
  wire vbias, vcas, clock, clock_n;

  sf_bias reference (.VBIAS(vbias), .VCAS(vcas));
  sf_buf_1 clock_buffer (.A(clk), .A_N(clk_n), .EN(en), .EN_N(en_n), .VBIAS(vbias), .VCAS(vcas),
                         .Z(clock), .Z_N(clock_n));
  sf_lat_1 latch (.D(d), .D_N(d_n), .CLK(clock), .CLK_N(clock_n), .EN(en), .EN_N(en_n),
                  .VBIAS(vbias), .VCAS(vcas), .Q(lq), .Q_N(lq_n));
  sf_dff_1 flop (.D(d), .D_N(d_n), .CLK(clock), .CLK_N(clock_n), .EN(en), .EN_N(en_n),
                 .VBIAS(vbias), .VCAS(vcas), .Q(q), .Q_N(q_n));
  sf_sdff_1 scan_flop (.D(d), .D_N(d_n), .SI(si), .SI_N(si_n), .SE(se), .SE_N(se_n), .CLK(clock), .CLK_N(clock_n),
                       .EN(en), .EN_N(en_n), .VBIAS(vbias), .VCAS(vcas), .Q(sq), .Q_N(sq_n));
  sf_tap tap (.VBIAS(vbias), .VCAS(vcas));
  sf_fill_1 narrow_fill (.VBIAS(vbias), .VCAS(vcas));
  sf_fill_2 fill (.VBIAS(vbias), .VCAS(vcas));
endmodule
