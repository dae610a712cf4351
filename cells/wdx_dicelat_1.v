// wdx_dicelat_1: DICE latch, transparent while GATE is high
`timescale 1ns / 1ps
`celldefine
module wdx_dicelat_1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg state;

  always @(D or GATE)
    if (GATE)
      state <= D;

  assign Q = state;
endmodule
`endcelldefine
