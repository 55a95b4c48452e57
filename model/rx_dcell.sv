// Delay cell: measured DC transfer curve followed by its third-order IIR.
module rx_dcell (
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
  real driven, position;
  int index;
  real state1, state2, state3;     // transposed direct form II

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
  end

  // DC CURVE
  always_comb begin
    index = 0;
    position = (in_v - curve_low) / curve_step;
    if (!loaded) driven = 0.0;
    else if (position <= 0.0) driven = curve[0];
    else if (position >= CURVE_POINTS - 1) driven = curve[CURVE_POINTS - 1];
    else begin
      index = int'($floor(position));
      driven = curve[index] + (position - index) * (curve[index + 1] - curve[index]);
    end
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
