// Summing node: transresistance, two poles, offset trim and output noise.
module rx_sumnode (
  input  logic        tick,
  input  real         in_a,
  input  logic [5:0]  strim,
  input  real         supply_step_v,
  input  real         extra_offset_v,
  input  bit          noise_on,
  input  int          seed,
  output real         out_v,       // noiseless, offset included
  output real         noise_v      // output noise of this sample
);
  import rx_params::*;

  real ratio1, ratio2;             // bilinear pole coefficients
  real gain1, gain2;
  real drive, drive_last;
  real pole1, pole1_last;
  real pole2, pole2_last;
  longint unsigned random_state;
  real trim_v [0:63];

  function automatic real pole_ratio(real hz);
    real half = 0.5 * TWO_PI * hz * sample_s;
    return (1.0 - half) / (1.0 + half);
  endfunction

  initial begin
    drive_last = 0.0;
    pole1_last = 0.0;
    pole2_last = 0.0;
    noise_v = 0.0;
    foreach (trim_v[k]) trim_v[k] = 0.0;
    wait (loaded);
    ratio1 = pole_ratio(sum_poles_hz[0]);
    ratio2 = pole_ratio(sum_poles_hz[1]);
    gain1 = 0.5 * (1.0 - ratio1);
    gain2 = 0.5 * (1.0 - ratio2);
    random_state = seed_state(seed, 1);
    foreach (trim_v[k]) trim_v[k] = sum_trim[k];
  end

  always_comb begin
    drive = sum_rt_ohm * in_a;
    pole1 = ratio1 * pole1_last + gain1 * (drive + drive_last);
    pole2 = ratio2 * pole2_last + gain2 * (pole1 + pole1_last);
    out_v = !loaded ? 0.0 : pole2 + trim_v[strim] + sum_supply_v_per_v * supply_step_v + extra_offset_v;
  end

  always_ff @(edge tick) begin
    drive_last <= drive;
    pole1_last <= pole1;
    pole2_last <= pole2;
    noise_v <= noise_on ? sum_noise_v * gauss(random_state) : 0.0;
  end

endmodule
