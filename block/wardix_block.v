// A demonstration block that uses every Wardix row cell. A 4-bit LFSR in wdx_dupdff_1
// takes din on each rising clock edge, side A computing the next state from the QA outputs
// and din_a on clk_a and side B from the QB outputs and din_b on clk_b, so the two cones
// share no gate. Two wdx_duplat_1 hold the parity of each half of the state while en is
// high, and a configuration word in wdx_dicelat_1 masks the outputs.
module wardix_block (
    input  wire       clk_a,
    input  wire       clk_b,
    input  wire [3:0] din_a,
    input  wire [3:0] din_b,
    input  wire       en_a,
    input  wire       en_b,
    input  wire [3:0] cfg,
    input  wire       cfg_we,
    output wire [3:0] dout_a,
    output wire [3:0] dout_b,
    output wire [1:0] parity_a,
    output wire [1:0] parity_b
);

  wire [3:0] state_a;
  wire [3:0] state_b;
  wire [3:0] next_a;
  wire [3:0] next_b;
  wire [1:0] held_a;
  wire [1:0] held_b;
  wire [3:0] mask;

  assign next_a = {state_a[2:0], state_a[3] ^ state_a[2]} ^ din_a;
  assign next_b = {state_b[2:0], state_b[3] ^ state_b[2]} ^ din_b;

  genvar i;

  // state
  generate
    for (i = 0; i < 4; i = i + 1) begin : state
      wdx_dupdff_1 flop (
          .DA  (next_a[i]),
          .DB  (next_b[i]),
          .CLKA(clk_a),
          .CLKB(clk_b),
          .QA  (state_a[i]),
          .QB  (state_b[i])
      );
    end
  endgenerate

  // parity of each half
  generate
    for (i = 0; i < 2; i = i + 1) begin : parity
      wdx_duplat_1 latch (
          .DA   (state_a[2*i] ^ state_a[2*i+1]),
          .DB   (state_b[2*i] ^ state_b[2*i+1]),
          .GATEA(en_a),
          .GATEB(en_b),
          .QA   (held_a[i]),
          .QB   (held_b[i])
      );
    end
  endgenerate

  // configuration word
  generate
    for (i = 0; i < 4; i = i + 1) begin : config_word
      wdx_dicelat_1 latch (
          .D   (cfg[i]),
          .GATE(cfg_we),
          .Q   (mask[i])
      );
    end
  endgenerate

  assign dout_a   = state_a ^ mask;
  assign dout_b   = state_b ^ mask;
  assign parity_a = held_a ^ mask[1:0];
  assign parity_b = held_b ^ mask[1:0];

endmodule
