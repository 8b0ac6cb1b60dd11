// Both channels' real-number models around the sequencer RTL. The run's stimulus, offset
// codes, seed and record length come from plusargs, and every valid word is written to
// +out=FILE as "channel word" until +words=N words have left.
module yucta_model;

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

  int words, written, out, seed, code_a, code_b;
  string file;

  function automatic real real_argument(string name, real fallback);
    real value;
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    value = text.atoreal();
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", file)) $fatal(1, "yucta_model: no +out=FILE");
    if (!$value$plusargs("words=%d", words)) $fatal(1, "yucta_model: no +words=N");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("offset_a=%d", code_a)) code_a = 0;
    if (!$value$plusargs("offset_b=%d", code_b)) code_b = 0;
    if (code_a < -32 || code_a > 31 || code_b < -32 || code_b > 31) $fatal(1, "yucta_model: offset code outside -32 to 31");
    offset_a = 6'(code_a);
    offset_b = 6'(code_b);
    signal::dc[0] = real_argument("dc_a", 0.0);
    signal::dc[1] = real_argument("dc_b", signal::dc[0]);
    signal::amplitude = real_argument("amplitude", 0.0);
    signal::frequency = real_argument("frequency", 0.0);
    signal::phase = real_argument("phase", 0.0);
    signal::seed_streams(seed);
    out = $fopen(file, "w");
    if (out == 0) $fatal(1, "yucta_model: cannot write %s", file);
    written = 0;
    repeat (3) @(posedge clk);
    reset_n = 1'b1;
  end

  always @(posedge clk) begin
    if (valid) begin
      $fwrite(out, "%0d %0d\n", channel, data);
      written++;
      if (written == words) begin
        $fclose(out);
        $finish;
      end
    end
  end

endmodule
