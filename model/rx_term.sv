// Termination: coupling-capacitor high-pass and the VCM pole at power-up.
module rx_term (
  input  logic    tick,
  input  longint  sample_index,
  input  bit      settled,         // start at the operating point, VCM and capacitors charged
  input  real     in_v,
  output real     out_v
);
  import rx_params::*;

  real coupled;                    // low-pass state, what the capacitors hold
  real high_pass;
  real power_up;

  initial coupled = 0.0;

  always_comb begin
    high_pass = in_v - coupled;
    power_up = settled ? 1.0 : 1.0 - $exp(-(sample_index * sample_s) / vcm_tau_s);
    out_v = power_up * high_pass;
  end

  always_ff @(edge tick)
    coupled <= coupled + (sample_s / coupling_tau_s) * high_pass;

endmodule
