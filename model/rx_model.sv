// Real-number model of the receiver lane from the bench driver to the deserialiser.
module rx_model (
  input  logic [4:0]  dcode,
  input  logic [2:0]  gcode,
  input  logic        mute,
  input  logic [5:0]  weight0,
  input  logic [5:0]  weight1,
  input  logic [5:0]  weight2,
  input  logic [5:0]  weight3,
  input  logic [5:0]  weight4,
  input  logic [5:0]  strim,
  input  logic [6:0]  etrim,
  input  logic [6:0]  otrim,
  input  logic [6:0]  rtrim,
  output logic        ck1g25,
  output logic        ck625,
  output logic [7:0]  data_word,
  output logic [3:0]  error_word,
  output real         slicer_v
);
  timeunit 1ps;
  timeprecision 1fs;
  import rx_params::*;

  localparam int START_CODE = 16;  // ADAPT starts with this code on tap 2
  localparam int CURSOR_TAP = 2;

  // PLUSARGS
  string params_file;
  int seed = 1;
  int noise_arg = 1;
  int settled_arg = 0;
  string pattern = "prbs";
  longint supply_step_word = -1;
  real supply_step_v = 0.0;
  real clock_offset_s = 0.0;
  real offset_sum_v = 0.0;
  real offset_even_v = 0.0;
  real offset_odd_v = 0.0;
  real offset_error_v = 0.0;
  real weight_offset_v [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};   // summing-node offset a code of each tap
  bit noise_on;
  bit settled;
  bit pulse_only;

  logic tick = 0;
  longint sample_index = 0;
  real cursor_s;                   // symbol launch to sampling instant, T line included
  real start_cursor_s;             // the same from the pulse with the starting weights
  real supply_v;                   // step away from the corner supply
  longint words;                   // rising edges of ck625

  // CURSOR FROM THE STARTING PULSE
  // The linear path (small-signal slopes of the curves, tap 2 at the starting code) is run
  // over the front pulse, and the peak is refined by a parabola through its neighbours.
  function automatic real pulse_peak_s();
    real cell_gain = slope_at_zero(dcell_curve_in, dcell_curve_out);
    real tap_gain = tap_gm[START_CODE + 31] * slope_at_zero(tap_curve_in, tap_curve_out);
    real stages[2][3];      // IIR state of DCELL1 and DCELL2
    real x, y, drive, drive_last = 0.0, pole1 = 0.0, pole1_last = 0.0, pole2 = 0.0;
    real half1 = 0.5 * TWO_PI * sum_poles_hz[0] * sample_s;
    real half2 = 0.5 * TWO_PI * sum_poles_hz[1] * sample_s;
    real trace[];
    int peak = 0;
    real left, right, bend, offset = 0.0;

    trace = new[front_pulse.size() + 16 * int'(samples_per_ui)];
    foreach (stages[c, k]) stages[c][k] = 0.0;
    foreach (trace[n]) begin
      x = (n < front_pulse.size()) ? front_pulse[n] : 0.0;
      for (int c = 0; c < CURSOR_TAP; c++) begin
        real u = cell_gain * x;
        y = dcell_iir_b[0] * u + stages[c][0];
        stages[c][0] = dcell_iir_b[1] * u - dcell_iir_a[1] * y + stages[c][1];
        stages[c][1] = dcell_iir_b[2] * u - dcell_iir_a[2] * y + stages[c][2];
        stages[c][2] = dcell_iir_b[3] * u - dcell_iir_a[3] * y;
        x = y;
      end
      drive = sum_rt_ohm * tap_gain * x;
      pole1 = ((1.0 - half1) * pole1_last + half1 * (drive + drive_last)) / (1.0 + half1);
      pole2 = ((1.0 - half2) * pole2 + half2 * (pole1 + pole1_last)) / (1.0 + half2);
      drive_last = drive;
      pole1_last = pole1;
      trace[n] = pole2;
      if (trace[n] > trace[peak]) peak = n;
    end

    if (peak > 0 && peak < trace.size() - 1) begin
      left = trace[peak - 1];
      right = trace[peak + 1];
      bend = left - 2.0 * trace[peak] + right;
      if (bend < 0.0) offset = 0.5 * (left - right) / bend;
    end
    return (peak + offset) * sample_s;
  endfunction

  // SET-UP
  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "rx_model: +params=FILE is required");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise_arg));
    void'($value$plusargs("settled=%d", settled_arg));
    void'($value$plusargs("pattern=%s", pattern));
    void'($value$plusargs("supply_step_word=%d", supply_step_word));
    void'($value$plusargs("supply_step_v=%f", supply_step_v));
    void'($value$plusargs("clock_offset_s=%f", clock_offset_s));
    void'($value$plusargs("offset_sum_v=%f", offset_sum_v));
    void'($value$plusargs("offset_even_v=%f", offset_even_v));
    void'($value$plusargs("offset_odd_v=%f", offset_odd_v));
    void'($value$plusargs("offset_error_v=%f", offset_error_v));
    foreach (weight_offset_v[k]) begin
      string name;
      $sformat(name, "weight_offset%0d_v=%%f", k);
      void'($value$plusargs(name, weight_offset_v[k]));
    end
    if (pattern != "prbs" && pattern != "pulse") $fatal(1, "rx_model: unknown +pattern=%s", pattern);
    noise_on = (noise_arg != 0);
    settled = (settled_arg != 0);
    pulse_only = (pattern == "pulse");
    supply_v = (supply_step_word == 0) ? supply_step_v : 0.0;
    words = 0;

    load(params_file);
    start_cursor_s = pulse_peak_s() + channel_delay_s;
    cursor_s = start_cursor_s + clock_offset_s;
    $display("rx_model: corner %s cursor_delay_s %.6e clock_path_s %.6e bench_clock_s %.6e",
             corner, start_cursor_s, sa_clock_path_s, cursor_s - sa_clock_path_s);

    // Every edge of tick is a sample, which halves the scheduler's work against a clock
    // with two edges a sample. It starts only once every table is in place.
    forever #(1e12 * sample_s) tick = ~tick;
  end

  always_ff @(edge tick) sample_index <= sample_index + 1;

  // SUPPLY STEP
  always_ff @(posedge ck625) begin
    words <= words + 1;
    if (words + 1 == supply_step_word) supply_v <= supply_step_v;
  end

  // SIGNAL PATH
  real next_symbol, channel_v, front_v;
  real line0_v, line1_v, line2_v, line3_v, line4_v;   // tap inputs, termination output first
  real tap0_a, tap1_a, tap2_a, tap3_a, tap4_a;
  real sum_a, summed_v, noise_v;
  real weight_shift_v;

  rx_driver driver (.tick, .sample_index, .pulse_only, .next_symbol);

  rx_channel channel (.tick, .sample_index, .next_symbol, .out_v(channel_v));

  rx_term term (.tick, .sample_index, .settled, .in_v(channel_v), .out_v(front_v));

  // Mute closes the switch across the termination's output, which leaves mute_leak of the live
  // input on the line. DCELL1's gm0 and tap 0 keep running at their codes.
  assign line0_v = mute ? mute_leak * front_v : front_v;

  rx_dcell #(.STAGE(1)) dcell1 (.tick, .in_v(line0_v), .supply_step_v(supply_v), .out_v(line1_v));
  rx_dcell #(.STAGE(2)) dcell2 (.tick, .in_v(line1_v), .supply_step_v(supply_v), .out_v(line2_v));
  rx_dcell #(.STAGE(3)) dcell3 (.tick, .in_v(line2_v), .supply_step_v(supply_v), .out_v(line3_v));
  rx_dcell #(.STAGE(4)) dcell4 (.tick, .in_v(line3_v), .supply_step_v(supply_v), .out_v(line4_v));

  rx_tap tap0 (.in_v(line0_v), .weight(weight0), .supply_step_v(supply_v), .out_a(tap0_a));
  rx_tap tap1 (.in_v(line1_v), .weight(weight1), .supply_step_v(supply_v), .out_a(tap1_a));
  rx_tap tap2 (.in_v(line2_v), .weight(weight2), .supply_step_v(supply_v), .out_a(tap2_a));
  rx_tap tap3 (.in_v(line3_v), .weight(weight3), .supply_step_v(supply_v), .out_a(tap3_a));
  rx_tap tap4 (.in_v(line4_v), .weight(weight4), .supply_step_v(supply_v), .out_a(tap4_a));

  assign sum_a = tap0_a + tap1_a + tap2_a + tap3_a + tap4_a;

  // Offset of the taps' and delay line's mismatch, which the weights carry to the slicer
  assign weight_shift_v = signed_code(weight0) * weight_offset_v[0] + signed_code(weight1) * weight_offset_v[1]
                        + signed_code(weight2) * weight_offset_v[2] + signed_code(weight3) * weight_offset_v[3]
                        + signed_code(weight4) * weight_offset_v[4];

  rx_sumnode sumnode (.tick, .in_a(sum_a), .strim, .supply_step_v(supply_v),
                      .extra_offset_v(offset_sum_v + weight_shift_v), .noise_on, .seed,
                      .out_v(summed_v), .noise_v);

  assign slicer_v = summed_v + noise_v;

  // SLICERS
  logic even_decision, odd_decision, error_decision;
  longint even_symbol, odd_symbol, error_symbol;
  logic even_strobe, odd_strobe, error_strobe;

  rx_slicer #(.PARITY(0), .STREAM(2)) sa_even (
    .tick, .sample_index, .in_v(summed_v), .noise_v, .trim(etrim), .supply_step_v(supply_v),
    .extra_offset_v(offset_even_v), .cursor_s, .noise_on, .seed,
    .decision(even_decision), .symbol(even_symbol), .strobe(even_strobe));

  rx_slicer #(.PARITY(1), .STREAM(3)) sa_odd (
    .tick, .sample_index, .in_v(summed_v), .noise_v, .trim(otrim), .supply_step_v(supply_v),
    .extra_offset_v(offset_odd_v), .cursor_s, .noise_on, .seed,
    .decision(odd_decision), .symbol(odd_symbol), .strobe(odd_strobe));

  rx_slicer #(.PARITY(0), .STREAM(4)) sa_error (
    .tick, .sample_index, .in_v(summed_v), .noise_v, .trim(rtrim), .supply_step_v(supply_v),
    .extra_offset_v(offset_error_v), .cursor_s, .noise_on, .seed,
    .decision(error_decision), .symbol(error_symbol), .strobe(error_strobe));

  // DESERIALISER
  rx_deser deser (
    .tick, .sample_index, .cursor_s,
    .even_decision, .even_symbol, .even_strobe,
    .odd_decision, .odd_symbol, .odd_strobe,
    .error_decision, .error_symbol, .error_strobe,
    .ck1g25, .ck625, .data_word, .error_word);

  // CHECKS
  always @(posedge ck625) begin
    assert (!$isunknown({dcode, gcode, mute, weight0, weight1, weight2, weight3, weight4,
                         strim, etrim, otrim, rtrim}))
      else $error("rx_model: unknown bit on a code input at word %0d", words);
    assert (slicer_v == slicer_v && slicer_v > -10.0 && slicer_v < 10.0)
      else $fatal(1, "rx_model: slicer input %g V at word %0d", slicer_v, words);
  end

endmodule
