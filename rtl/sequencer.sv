// Conversion sequencer of both channels. Channel B runs twelve counts behind A,
// and each channel's words are marked valid only once that channel has sampled.
// The two channels' words are merged into one 20 MS/s stream with a channel flag.
module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       decision_a,
    input  logic       decision_b,
    input  logic [5:0] offset_a,
    input  logic [5:0] offset_b,
    output logic       sel_a,
    output logic       win_a,
    output logic       strobe_a,
    output logic [8:1] up_a,
    output logic [8:1] dn_a,
    output logic       c0p_a,
    output logic       c0n_a,
    output logic       sel_b,
    output logic       win_b,
    output logic       strobe_b,
    output logic [8:1] up_b,
    output logic [8:1] dn_b,
    output logic       c0p_b,
    output logic       c0n_b,
    output logic [9:0] data,
    output logic       valid,
    output logic       channel
);

  logic [9:0] word_a, word_b;
  logic       ready_a, ready_b;

  sar_channel #(.START(0)) channel_a (
      .clk, .reset_n, .decision(decision_a), .offset(offset_a),
      .sel(sel_a), .win(win_a), .strobe(strobe_a), .up(up_a), .dn(dn_a),
      .c0p(c0p_a), .c0n(c0n_a), .word(word_a), .word_ready(ready_a)
  );

  sar_channel #(.START(12)) channel_b (
      .clk, .reset_n, .decision(decision_b), .offset(offset_b),
      .sel(sel_b), .win(win_b), .strobe(strobe_b), .up(up_b), .dn(dn_b),
      .c0p(c0p_b), .c0n(c0n_b), .word(word_b), .word_ready(ready_b)
  );

  // output stream
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      data    <= '0;
      valid   <= 1'b0;
      channel <= 1'b0;
    end else begin
      valid <= ready_a || ready_b;
      if (ready_a) begin
        data    <= word_a;
        channel <= 1'b0;
      end else if (ready_b) begin
        data    <= word_b;
        channel <= 1'b1;
      end
    end
  end

endmodule
