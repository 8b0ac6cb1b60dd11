// Self-checking testbench of the sequencer around both channels' real-number models.
// Each sampling edge queues the word that the model's held value, its threshold and bit
// weights, the offset code and saturation give; each valid word must match the front of its
// channel's queue, alternate channels, keep the 12-cycle grid and never come from a channel
// that has not sampled since reset. The stimulus and noise are set so that the model's own
// decisions are exact.
module sequencer_tb;

  logic       clk;
  logic       reset_n;
  logic [5:0] offset_a, offset_b;
  logic [9:0] data;
  logic       valid, channel;
  real        held_a, held_b;
  int         samples_a, samples_b;

  converter_model core (.*);

  initial begin
    clk = 1'b0;
    forever #2 clk = ~clk;
  end

  // reference conversion of a held value
  function automatic int reference_code(real held, real threshold, real weight[9]);
    automatic real residue = held - threshold;
    automatic int code = 0;
    for (int bit_index = 9; bit_index >= 1; bit_index--) begin
      automatic bit high = residue > 0.0;
      code |= int'(high) << bit_index;
      residue += high ? -weight[bit_index - 1] : weight[bit_index - 1];
    end
    return code | int'(residue > 0.0);
  endfunction

  function automatic int corrected(int code, logic [5:0] offset);
    automatic int result = code - int'($signed(offset));
    return result < 0 ? 0 : result > 1023 ? 1023 : result;
  endfunction

  // expected words
  int expected[2][$];
  int last_samples[2];

  always @(negedge clk) begin
    if (samples_a != last_samples[0]) expected[0].push_back(corrected(reference_code(held_a, core.channel_a.threshold, core.channel_a.weight), offset_a));
    if (samples_b != last_samples[1]) expected[1].push_back(corrected(reference_code(held_b, core.channel_b.threshold, core.channel_b.weight), offset_b));
    last_samples[0] = samples_a;
    last_samples[1] = samples_b;
  end

  // output checks
  int failures = 0, words_checked = 0, saturated = 0, reported = 0;
  int cycle = 0, last_valid_cycle = -1;
  logic last_channel;

  task automatic fail(string what);
    failures++;
    if (reported < 10) begin
      reported++;
      $display("failure at cycle %0d: %s", cycle, what);
    end
  endtask

  always @(posedge clk) begin
    cycle++;
    if (reset_n && valid) begin
      automatic int want;
      if (last_valid_cycle >= 0 && cycle - last_valid_cycle != 12)
        fail($sformatf("valid %0d cycles after the last one", cycle - last_valid_cycle));
      if (last_valid_cycle >= 0 && channel == last_channel)
        fail("two words of one channel in a row");
      if (last_valid_cycle < 0 && channel != 1'b0)
        fail("the first word after reset is not channel A's");
      if (expected[channel].size() == 0) begin
        fail($sformatf("a word of channel %s that has not sampled", channel ? "B" : "A"));
      end else begin
        want = expected[channel].pop_front();
        if (int'(data) != want) fail($sformatf("channel %s word %0d, expected %0d", channel ? "B" : "A", data, want));
        saturated += int'(want == 0 || want == 1023);
        words_checked++;
      end
      last_valid_cycle = cycle;
      last_channel = channel;
    end
  end

  // Segments of 600 words, each after a reset that lands in mid-conversion, with its own
  // offset codes: the extremes of the code range, and codes that saturate both ways.
  localparam int SEGMENTS = 4;
  int codes_a[SEGMENTS] = '{13, -32, 31, 0};
  int codes_b[SEGMENTS] = '{-9, 31, -32, 5};

  initial begin
    signal::dc[0] = 0.0;
    signal::dc[1] = 0.0;
    // slightly over full scale, so that both ends saturate, and not coherent with the word rate
    signal::amplitude = 0.8;
    signal::frequency = 1.37e6;
    signal::phase = 0.1;
    signal::seed_streams(1);
    reset_n = 1'b0;
    for (int segment = 0; segment < SEGMENTS; segment++) begin
      offset_a = 6'(codes_a[segment]);
      offset_b = 6'(codes_b[segment]);
      repeat (2) @(posedge clk);
      #1 reset_n = 1'b1;
      expected[0].delete();
      expected[1].delete();
      last_valid_cycle = -1;
      wait (words_checked >= 600 * (segment + 1));
      // mid-conversion: seven cycles after a word
      repeat (7) @(posedge clk);
      #1 reset_n = 1'b0;
    end
    $display("saturated words: %0d", saturated);
    $display("failures = %0d", failures);
    $display("words_checked = %0d", words_checked);
    $finish;
  end

endmodule
