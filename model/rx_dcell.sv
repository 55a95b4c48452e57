// Delay cell: measured DC transfer curve followed by its third-order IIR.
module rx_dcell #(
  parameter int STAGE = 1           // place in the line, the first cell is 1
) (
  input  logic    tick,
  input  real     in_v,
  input  real     supply_step_v,
  output real     out_v
);
  import rx_params::*;

  real curve [0:CURVE_POINTS-1];
  real curve_low, curve_step;
  real b [0:3];
  real a [0:3];
  real driven;
  real state1, state2, state3;     // transposed direct form II
  real rest_in, rest_drive, rest_out;

  initial begin
    state1 = 0.0;
    state2 = 0.0;
    state3 = 0.0;
    wait (loaded);
    curve_low = dcell_curve_in[0];
    curve_step = grid_step(dcell_curve_in);
    foreach (curve[n]) curve[n] = interpolate(curve_low + n * curve_step, dcell_curve_in, dcell_curve_out);
    foreach (b[k]) b[k] = dcell_iir_b[k];
    foreach (a[k]) a[k] = dcell_iir_a[k];

    // The line starts at its operating point. The cells carry a few microvolts of output
    // offset, so each IIR starts in the DC state of its own input at rest, found by walking
    // the line from the termination, rather than at zero, which would ring for a nanosecond.
    rest_in = 0.0;
    repeat (STAGE - 1) rest_in = at_rest(rest_in);
    rest_drive = shaped(rest_in);
    rest_out = at_rest(rest_in);
    state3 = b[3] * rest_drive - a[3] * rest_out;
    state2 = b[2] * rest_drive - a[2] * rest_out + state3;
    state1 = b[1] * rest_drive - a[1] * rest_out + state2;
  end

  function automatic real at_rest(real in_rest);
    return shaped(in_rest) * (b[0] + b[1] + b[2] + b[3]) / (a[0] + a[1] + a[2] + a[3]);
  endfunction

  // DC CURVE
  function automatic real shaped(real x);
    real place = (x - curve_low) / curve_step;
    int low;
    if (place <= 0.0) return curve[0];
    if (place >= CURVE_POINTS - 1) return curve[CURVE_POINTS - 1];
    low = int'($floor(place));
    return curve[low] + (place - low) * (curve[low + 1] - curve[low]);
  endfunction

  always_comb begin
    driven = loaded ? shaped(in_v) : 0.0;
    driven *= 1.0 + dcell_gain_per_v * supply_step_v;
    out_v = b[0] * driven + state1;
  end

  // IIR
  always_ff @(edge tick) begin
    state1 <= b[1] * driven - a[1] * out_v + state2;
    state2 <= b[2] * driven - a[2] * out_v + state3;
    state3 <= b[3] * driven - a[3] * out_v;
  end

endmodule
