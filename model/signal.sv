// Input tone, time base and seeded Gaussian draws shared by the channel models
package signal;

  localparam real PI = 3.14159265358979323846;
  localparam real CLOCK_PERIOD = 1.0 / 240.0e6;

  // differential input: dc[channel] + amplitude * sin(2 pi frequency t + phase)
  real dc[2];
  real amplitude;
  real frequency;
  real phase;

  function automatic real input_at(int channel, real time_s);
    return dc[channel] + amplitude * $sin(2.0 * PI * frequency * time_s + phase);
  endfunction

  // xorshift64* streams, one per channel, seeded from the run's seed
  longint unsigned state[2];

  function automatic void seed_streams(int seed);
    longint unsigned first = longint'(seed) * 2 + 1;
    state[0] = 64'h9E3779B97F4A7C15 * first;
    state[1] = 64'h9E3779B97F4A7C15 * (first + 1);
  endfunction

  function automatic real uniform(int channel);
    longint unsigned x = state[channel];
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    state[channel] = x;
    // 53 bits into (0, 1)
    return (real'((x * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, one draw per call
  function automatic real gaussian(int channel);
    real first = uniform(channel);
    real second = uniform(channel);
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

endpackage
