// Real-number model of one channel's analog blocks, driven by the sequencer's own lines.
// On the sampling edge the switches hold the input at an instant that moves with the input
// level, through the switch's bandwidth and its held value's shape, plus kT/C noise. On each strobe
// the comparator decides on the top plates' differential voltage, which the DAC lines move
// by the array's bit weights; every term takes its value from a block run (channel.params).
module channel_model #(
    parameter int CHANNEL = 0
) (
    input  logic       clk,
    input  logic       sel,
    input  logic       strobe,
    input  logic [8:1] up,
    input  logic [8:1] dn,
    input  logic       c0p,
    input  logic       c0n,
    output logic       decision,
    output real        held,
    output int         samples
);

  localparam int LEVELS = 6;

  real held_shape[4];
  real threshold, charge, charge_range, feedthrough;
  real comparator_noise, ktc_noise, bandwidth;
  real delay_level[LEVELS], delay[LEVELS];
  real weight[9];

  longint edges;
  real sample_time, sample_input;

  // parameters
  real given[string];

  function automatic real parameter_value(string name);
    if (!given.exists(name)) $fatal(1, "channel model: parameter %s is missing", name);
    return given[name];
  endfunction

  initial begin
    string file, name, prefix;
    int fd, count;
    real value;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "channel model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "channel model: cannot open %s", file);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) given[name] = value;
      else if (count > 0) $fatal(1, "channel model: unreadable line after %s in %s", name, file);
    end
    $fclose(fd);

    prefix = CHANNEL == 0 ? "a_" : "b_";
    for (int k = 0; k < 4; k++) held_shape[k] = parameter_value({prefix, $sformatf("held_%0d_v", k)});
    threshold        = parameter_value({prefix, "threshold_v"});
    charge           = parameter_value({prefix, "charge_v"});
    comparator_noise = parameter_value({prefix, "comparator_noise_v"});
    ktc_noise        = parameter_value({prefix, "ktc_noise_v"});
    bandwidth        = parameter_value({prefix, "bandwidth_hz"});
    for (int k = 0; k < LEVELS; k++) begin
      delay_level[k] = parameter_value({prefix, $sformatf("delay_level_v_%0d", k)});
      delay[k]       = parameter_value({prefix, $sformatf("delay_s_%0d", k)});
    end
    for (int k = 0; k <= 8; k++) weight[k] = parameter_value({prefix, $sformatf("weight_v_%0d", k)});
    charge_range = parameter_value("charge_range_v");
    feedthrough  = parameter_value("feedthrough");
    for (int k = 1; k < LEVELS; k++)
      if (delay_level[k] <= delay_level[k-1]) $fatal(1, "channel model: delay levels must rise");
  end

  // sampling delay against input level, linear between the measured levels
  function automatic real delay_at(real level);
    if (level <= delay_level[0]) return delay[0];
    for (int k = 1; k < LEVELS; k++)
      if (level <= delay_level[k])
        return delay[k-1] + (delay[k] - delay[k-1]) * (level - delay_level[k-1]) / (delay_level[k] - delay_level[k-1]);
    return delay[LEVELS-1];
  endfunction

  // held value against the input: gain, pedestal and the switches' nonlinearity
  function automatic real held_value(real level);
    return held_shape[0] + level * (held_shape[1] + level * (held_shape[2] + level * held_shape[3]));
  endfunction

  // The measured delay already holds the track RC's phase lag, so the bandwidth
  // contributes only its amplitude at the tone's frequency.
  function automatic real tracked_input(real time_s);
    automatic real attenuation = 1.0 / $sqrt(1.0 + (signal::frequency / bandwidth) ** 2);
    return signal::dc[CHANNEL] + attenuation * (signal::input_at(CHANNEL, time_s) - signal::dc[CHANNEL]);
  endfunction

  // sampling edge
  always @(posedge clk) begin
    edges <= edges + 1;
    if (sel) begin
      automatic real edge_time = real'(edges) * signal::CLOCK_PERIOD;
      automatic real level = signal::input_at(CHANNEL, edge_time);
      // the instant depends on the level it samples: two passes settle it to well under 1 fs
      sample_time = edge_time + delay_at(level);
      sample_time = edge_time + delay_at(signal::input_at(CHANNEL, sample_time));
      sample_input = signal::input_at(CHANNEL, sample_time);
      held = held_value(tracked_input(sample_time)) + ktc_noise * signal::gaussian(CHANNEL);
      samples <= samples + 1;
    end
  end

  // comparator
  always @(posedge strobe) begin
    automatic real plates = held;
    automatic real strobe_time = (real'(edges) - 0.5) * signal::CLOCK_PERIOD;
    for (int k = 1; k <= 8; k++) plates += (real'(up[k]) - real'(dn[k])) * weight[k];
    plates += (real'(c0n) - real'(c0p)) * weight[0];
    // input reaching the held plates through the off switches
    plates += feedthrough * (signal::input_at(CHANNEL, strobe_time) - sample_input);
    plates -= threshold;
    // the preamplifier's input pair pulls charge from the plates as the residue drives it
    plates += charge * $tanh(plates / charge_range);
    decision = plates + comparator_noise * signal::gaussian(CHANNEL) > 0.0;
  end

  initial begin
    edges = 0;
    samples = 0;
    held = 0.0;
    decision = 1'b0;
  end

endmodule
