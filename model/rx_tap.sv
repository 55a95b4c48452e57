// Gilbert tap: transconductance of its code times the measured compression.
module rx_tap (
  input  real         in_v,
  input  logic [5:0]  weight,      // sign-magnitude, bit 5 set for negative
  input  real         supply_step_v,
  output real         out_a        // differential current into the summing node
);
  import rx_params::*;

  real gm [0:62];                  // codes -31 .. +31
  real curve [0:CURVE_POINTS-1];
  real curve_low, curve_step;
  real shaped, position;
  int index;

  initial begin
    foreach (gm[k]) gm[k] = 0.0;
    wait (loaded);
    foreach (gm[k]) gm[k] = tap_gm[k];
    curve_low = tap_curve_in[0];
    curve_step = grid_step(tap_curve_in);
    foreach (curve[n]) curve[n] = interpolate(curve_low + n * curve_step, tap_curve_in, tap_curve_out);
  end

  always_comb begin
    index = 0;
    position = (in_v - curve_low) / curve_step;
    if (!loaded) shaped = 0.0;
    else if (position <= 0.0) shaped = curve[0];
    else if (position >= CURVE_POINTS - 1) shaped = curve[CURVE_POINTS - 1];
    else begin
      index = int'($floor(position));
      shaped = curve[index] + (position - index) * (curve[index + 1] - curve[index]);
    end
    out_a = gm[signed_code(weight) + 31] * shaped * (1.0 + tap_gm_per_v * supply_step_v);
  end

endmodule
