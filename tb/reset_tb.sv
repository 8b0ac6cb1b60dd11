`timescale 1ns / 1fs

// Reset test of the sequencer for Icarus Verilog
module reset_tb;

  localparam realtime PERIOD = 1000.0 / 240;
  localparam realtime SETTLE = 0.2;
  localparam int FIRST_RESET_CYCLES = 10;
  localparam int SECOND_RESET_CYCLES = 5;
  localparam int RUN_CYCLES = 300;
  // The second reset is asserted at A's count 11, mid-conversion, while B holds a
  // finished word that must not come out.
  localparam int RESET_AT_COUNT = 11;

  logic       clk = 1'b0;
  logic       reset_n;
  logic       decision_a, decision_b;
  logic [5:0] offset_a = 6'd5;
  logic [5:0] offset_b = -6'sd3;

  logic       sel_a, win_a, strobe_a, c0p_a, c0n_a;
  logic       sel_b, win_b, strobe_b, c0p_b, c0n_b;
  logic [8:1] up_a, dn_a, up_b, dn_b;
  logic [9:0] data;
  logic       valid, channel;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator decisions
  logic [15:0] pattern = 16'hace1;
  always @(negedge clk) pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
  assign decision_a = pattern[0];
  assign decision_b = pattern[7];

  wire [53:0] outputs = {sel_a, win_a, strobe_a, up_a, dn_a, c0p_a, c0n_a,
                         sel_b, win_b, strobe_b, up_b, dn_b, c0p_b, c0n_b,
                         data, valid, channel};

  // unknown outputs
  // Outputs are read a short time after every edge, once that edge's updates have landed.
  int samples = 0;
  int unknown_outputs = 0;
  always @(clk) begin
    int unknown;
    #SETTLE;
    samples++;
    unknown = $countbits(outputs, 1'bx, 1'bz);
    if (unknown != 0 && unknown_outputs == 0)
      $display("first unknown output at %.3f ns: %b", $realtime, outputs);
    unknown_outputs += unknown;
  end

  // sampling edges since the last reset
  // A channel samples on the rising edge that ends its track, where its select and
  // window lines are both high.
  logic sampled_a, sampled_b;
  always @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sampled_a <= 1'b0;
      sampled_b <= 1'b0;
    end else begin
      if (sel_a === 1'b1 && win_a === 1'b1) sampled_a <= 1'b1;
      if (sel_b === 1'b1 && win_b === 1'b1) sampled_b <= 1'b1;
    end
  end

  // valid words
  int      words = 0;
  int      early_valid = 0;
  int      releases = 0;
  realtime released;
  realtime first_a[1:2];
  realtime first_b[1:2];
  logic    seen_a[1:2];
  logic    seen_b[1:2];
  always @(posedge clk) begin
    realtime rising;
    rising = $realtime;
    #SETTLE;
    if (valid === 1'b1) begin
      words++;
      if (reset_n !== 1'b1 || channel !== 1'b0 && channel !== 1'b1
          || channel === 1'b0 && !sampled_a || channel === 1'b1 && !sampled_b) begin
        early_valid++;
        $display("early valid word at %.3f ns: channel %b data %0d", $realtime, channel, data);
      end else if (channel === 1'b0 && !seen_a[releases]) begin
        seen_a[releases] = 1'b1;
        first_a[releases] = rising - released;
      end else if (channel === 1'b1 && !seen_b[releases]) begin
        seen_b[releases] = 1'b1;
        first_b[releases] = rising - released;
      end
    end
  end

  // Release 1 ns after a falling edge, clear of both clock edges.
  task automatic release_reset();
    @(negedge clk);
    #1 reset_n = 1'b1;
    released = $realtime;
    releases++;
    seen_a[releases] = 1'b0;
    seen_b[releases] = 1'b0;
  endtask

  // reset sequence
  int missing = 0;
  initial begin
    // Asserted with a nonblocking assignment, so that every asynchronous reset sees the
    // falling edge at time zero.
    reset_n <= 1'b0;
    repeat (FIRST_RESET_CYCLES) @(posedge clk);
    release_reset();

    repeat (12 * 24 + RESET_AT_COUNT) @(posedge clk);
    #1 reset_n = 1'b0;
    repeat (SECOND_RESET_CYCLES) @(posedge clk);
    release_reset();
    repeat (RUN_CYCLES) @(posedge clk);
    #1;

    // report
    for (int index = 1; index <= 2; index++) begin
      if (seen_a[index]) $display("first_word_a_ns_%0d = %.3f", index, first_a[index]);
      else missing++;
      if (seen_b[index]) $display("first_word_b_ns_%0d = %.3f", index, first_b[index]);
      else missing++;
    end
    $display("samples = %0d", samples);
    $display("words = %0d", words);
    $display("missing_first_words = %0d", missing);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("early_valid = %0d", early_valid);
    $finish;
  end

endmodule
