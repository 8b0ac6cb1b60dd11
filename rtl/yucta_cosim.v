// Sequencer for d_cosim in ngspice. Control lines leave as the flops hold them,
// active high, as the routed block's pins do. No port is wider than 32 bits:
// ngspice's Verilator shim shifts an int by the bit index, so bit 32 and above
// land on the low bits.
module yucta_cosim (
    input  wire [15:0] in,
    output wire [20:0] control_a,
    output wire [20:0] control_b,
    output wire [11:0] stream
);

  wire       sel_a, win_a, strobe_a, c0p_a, c0n_a;
  wire       sel_b, win_b, strobe_b, c0p_b, c0n_b;
  wire [8:1] up_a, dn_a, up_b, dn_b;
  wire [9:0] data;
  wire       valid, channel;

  sequencer seq (
      .clk(in[15]), .reset_n(in[14]), .decision_a(in[13]), .decision_b(in[12]),
      .offset_a(in[11:6]), .offset_b(in[5:0]),
      .sel_a, .win_a, .strobe_a, .up_a, .dn_a, .c0p_a, .c0n_a,
      .sel_b, .win_b, .strobe_b, .up_b, .dn_b, .c0p_b, .c0n_b,
      .data, .valid, .channel
  );

  assign control_a = {sel_a, win_a, strobe_a, up_a, dn_a, c0p_a, c0n_a};
  assign control_b = {sel_b, win_b, strobe_b, up_b, dn_b, c0p_b, c0n_b};
  assign stream = {data, valid, channel};

  // Each word is printed as it leaves, so that a long run shows its progress.
  always @(posedge in[15])
    if (valid) begin
      $display("yucta word: channel %s, %0d", channel ? "B" : "A", data);
      $fflush;
    end

endmodule
