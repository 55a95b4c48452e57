// Channel and termination pulse as a polyphase FIR over past symbols, T-line delay kept.
module rx_channel (
  input  logic    tick,
  input  longint  sample_index,
  input  real     next_symbol,
  output real     out_v            // termination output, coupling capacitors shorted
);
  import rx_params::*;

  localparam int MAX_TAPS = 128;
  localparam int MAX_SAMPLES_PER_UI = 64;
  localparam int HISTORY = 256;    // ring of past symbols, a power of two

  int delay_ui;                    // whole UI of the T line
  int taps;                        // symbols that reach one sample
  real shifted [0:MAX_TAPS*MAX_SAMPLES_PER_UI-1];   // front_pulse moved by the rest of the delay
  real history [0:HISTORY-1];
  int newest;
  int phase;

  // FRACTIONALLY DELAYED PULSE
  function automatic real pulse_at(real index);
    int whole;
    real fraction;
    if (index < 0.0 || index > real'(front_pulse.size() - 1)) return 0.0;
    whole = int'($floor(index));
    fraction = index - whole;
    if (whole >= front_pulse.size() - 1) return front_pulse[front_pulse.size() - 1];
    return front_pulse[whole] + fraction * (front_pulse[whole + 1] - front_pulse[whole]);
  endfunction

  initial begin
    real rest;
    wait (loaded);
    delay_ui = int'($floor(channel_delay_s / UI));
    rest = channel_delay_s - delay_ui * UI;
    taps = (front_pulse.size() + int'(samples_per_ui) - 1) / int'(samples_per_ui) + 2;
    if (taps > MAX_TAPS || samples_per_ui > MAX_SAMPLES_PER_UI)
      $fatal(1, "rx_channel: front_pulse of %0d samples is longer than the FIR", front_pulse.size());
    foreach (shifted[q]) shifted[q] = pulse_at(q - rest / sample_s);
    if (delay_ui + taps > HISTORY)
      $fatal(1, "rx_channel: %0d UI of delay and pulse exceed the %0d-symbol history",
             delay_ui + taps, HISTORY);
    foreach (history[k]) history[k] = 0.0;
    newest = 0;
  end

  // FIR
  always_comb begin
    out_v = 0.0;
    phase = int'(sample_index % samples_per_ui);
    if (loaded)
      for (int j = 0; j < taps; j++)
        out_v += history[(newest - delay_ui - j) & (HISTORY - 1)] * shifted[j * int'(samples_per_ui) + phase];
  end

  always_ff @(edge tick)
    if ((sample_index + 1) % samples_per_ui == 0) begin
      history[(newest + 1) & (HISTORY - 1)] <= next_symbol;
      newest <= (newest + 1) & (HISTORY - 1);
    end

endmodule
