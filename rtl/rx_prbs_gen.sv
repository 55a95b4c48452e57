// PRBS7 generator, 16 bits a word.
module rx_prbs_gen
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  input  logic        load,
  input  logic [6:0]  load_state,
  output logic [15:0] word          // bit 0 first
);

  logic [6:0] state;

  assign word = prbs7_word(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       state <= 7'h7F;
    else if (load)    state <= load_state;
    else if (advance) state <= prbs7_state(word);
  end

endmodule
