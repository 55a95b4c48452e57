// StrongARM slicer: threshold from its trim table, decision noise, jittered sampling instant.
module rx_slicer #(
  parameter int PARITY = 0,        // 0 samples even symbols (ck0), 1 odd symbols (ck180)
  parameter int STREAM = 2         // random stream of this slicer
) (
  input  logic        tick,
  input  longint      sample_index,
  input  real         in_v,        // noiseless slicer input
  input  real         noise_v,     // summing-node noise of this sample
  input  logic [6:0]  trim,
  input  real         supply_step_v,
  input  real         extra_offset_v,
  input  real         cursor_s,    // launch of a symbol to its sampling instant
  input  bit          noise_on,
  input  int          seed,
  output logic        decision,
  output longint      symbol,      // symbol of the latest decision
  output logic        strobe       // high for one sample after each decision
);
  import rx_params::*;

  real last_v;
  real instant;                    // next sampling instant
  longint next_symbol;
  longint unsigned random_state;
  bit started;
  real threshold_v [0:127];

  function automatic real draw_instant(longint index);
    real jitter = noise_on ? clock_jitter_s * gauss(random_state) : 0.0;
    return index * UI + cursor_s + jitter;
  endfunction

  initial begin
    last_v = 0.0;
    strobe = 0;
    decision = 0;
    symbol = -1;
    next_symbol = longint'(PARITY);
    started = 0;
    wait (loaded);
    random_state = seed_state(seed, STREAM);
    foreach (threshold_v[k]) threshold_v[k] = sa_threshold[k];
  end

  always_ff @(edge tick) begin
    automatic real now = sample_index * sample_s;
    strobe <= 0;
    last_v <= in_v;

    // first instant once the cursor delay is known
    if (!started) begin
      instant <= draw_instant(next_symbol);
      started <= 1;
    end

    // sample between this point and the last
    else if (now >= instant) begin
      automatic real sampled = in_v - (in_v - last_v) * (now - instant) / sample_s;
      automatic real threshold = threshold_v[trim] + sa_threshold_per_v * supply_step_v + extra_offset_v;
      automatic real noise = noise_on ? noise_v + sa_noise_v * gauss(random_state) : 0.0;
      decision <= (sampled + noise > threshold);
      symbol <= next_symbol;
      strobe <= 1;
      next_symbol <= next_symbol + 2;
      instant <= draw_instant(next_symbol + 2);
    end
  end

endmodule
