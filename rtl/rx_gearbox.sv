// 8:16 gearbox from the deserialiser's 1.25 GHz words to 625 MHz words.
module rx_gearbox (
  input  logic        ck1g25,
  input  logic        ck625,
  input  logic        rst_fast_n,
  input  logic        rst_n,
  input  logic [7:0]  data_word,
  input  logic [3:0]  error_word,
  output logic [15:0] data,         // bit 0 earliest
  output logic [7:0]  errors        // error k taken with data bit 2k
);

  logic [7:0] data_late, data_early;
  logic [3:0] error_late, error_early;

  // FAST CAPTURE
  // The deserialiser launches on the falling edge of ck1g25, so the rising
  // edge samples in the middle of the word.
  always_ff @(posedge ck1g25 or negedge rst_fast_n) begin
    if (!rst_fast_n) begin
      data_late   <= '0;
      data_early  <= '0;
      error_late  <= '0;
      error_early <= '0;
    end else begin
      data_late   <= data_word;
      data_early  <= data_late;
      error_late  <= error_word;
      error_early <= error_late;
    end
  end

  // WORD REGISTER
  // ck625 rises with a falling edge of ck1g25, half a fast cycle after the
  // capture above, and the pair it takes is whichever two words are held.
  always_ff @(posedge ck625 or negedge rst_n) begin
    if (!rst_n) begin
      data   <= '0;
      errors <= '0;
    end else begin
      data   <= {data_late, data_early};
      errors <= {error_late, error_early};
    end
  end

endmodule
