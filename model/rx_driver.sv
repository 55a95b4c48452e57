// Bench driver: PRBS7 symbols after four idle UI, or a single pulse.
module rx_driver (
  input  logic    tick,
  input  longint  sample_index,
  input  bit      pulse_only,
  output real     next_symbol      // symbol launched at the start of the next UI
);
  import rx_params::*;

  localparam longint IDLE_UI = 4;

  logic [6:0] state = 7'h7f;
  longint next_ui;

  // PRBS7, x^7 + x^6 + 1, newest bit in bit 0
  function automatic logic prbs_bit(logic [6:0] register);
    return register[6] ^ register[5];
  endfunction

  always_comb begin
    next_ui = sample_index / samples_per_ui + 1;
    if (next_ui < IDLE_UI) next_symbol = 0.0;
    else if (pulse_only) next_symbol = (next_ui == IDLE_UI) ? 1.0 : 0.0;
    else next_symbol = prbs_bit(state) ? 1.0 : -1.0;
  end

  always_ff @(edge tick)
    if ((sample_index + 1) % samples_per_ui == 0 && next_ui >= IDLE_UI)
      state <= {state[5:0], prbs_bit(state)};

endmodule
