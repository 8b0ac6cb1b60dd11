// Both channels' real-number models around the sequencer RTL
module converter_model (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [5:0] offset_a,
    input  logic [5:0] offset_b,
    output logic [9:0] data,
    output logic       valid,
    output logic       channel,
    output real        held_a,
    output real        held_b,
    output int         samples_a,
    output int         samples_b
);

  logic       decision_a, decision_b;
  logic       sel_a, win_a, strobe_a, c0p_a, c0n_a;
  logic       sel_b, win_b, strobe_b, c0p_b, c0n_b;
  logic [8:1] up_a, dn_a, up_b, dn_b;

  sequencer logic_core (
      .clk, .reset_n, .decision_a, .decision_b, .offset_a, .offset_b,
      .sel_a, .win_a, .strobe_a, .up_a, .dn_a, .c0p_a, .c0n_a,
      .sel_b, .win_b, .strobe_b, .up_b, .dn_b, .c0p_b, .c0n_b,
      .data, .valid, .channel
  );

  channel_model #(.CHANNEL(0)) channel_a (
      .clk, .sel(sel_a), .strobe(strobe_a), .up(up_a), .dn(dn_a), .c0p(c0p_a), .c0n(c0n_a),
      .decision(decision_a), .held(held_a), .samples(samples_a)
  );

  channel_model #(.CHANNEL(1)) channel_b (
      .clk, .sel(sel_b), .strobe(strobe_b), .up(up_b), .dn(dn_b), .c0p(c0p_b), .c0n(c0n_b),
      .decision(decision_b), .held(held_b), .samples(samples_b)
  );

endmodule
