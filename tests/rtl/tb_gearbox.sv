`timescale 1ps/1ps

module tb_gearbox;

  localparam int FAST_PS = 800;
  localparam int LAUNCH_PS = 12;

  logic        ck1g25 = 1'b0, ck625 = 1'b0, rst_n = 1'b0;
  logic [7:0]  data_word = '0;
  logic [3:0]  error_word = '0;
  logic [15:0] data;
  logic [7:0]  errors;
  logic [6:0]  data_state = 7'h7F, error_state = 7'h15;
  int          phase, words;

  rx_gearbox gearbox (.ck1g25(ck1g25), .ck625(ck625), .rst_fast_n(rst_n), .rst_n(rst_n),
                      .data_word(data_word), .error_word(error_word),
                      .data(data), .errors(errors));

  // CLOCKS
  // ck625 toggles on every falling edge of ck1g25, and +phase=1 starts it
  // high, which moves its rising edge by one fast cycle against the words.
  always #(FAST_PS / 2) ck1g25 = ~ck1g25;
  always @(negedge ck1g25) #(LAUNCH_PS) ck625 = ~ck625;

  // WORDS FROM TWO PRBS7 STREAMS, DATA0 FIRST
  // error k of a word goes with data bit 2k.
  always @(negedge ck1g25) begin
    logic [7:0] word;
    logic [3:0] error;
    for (int i = 0; i < 8; i++) begin
      word[i]    = data_state[6] ^ data_state[5];
      data_state = {data_state[5:0], word[i]};
      if (i % 2 == 0) begin
        error[i / 2] = error_state[6] ^ error_state[5];
        error_state  = {error_state[5:0], error[i / 2]};
      end
    end
    #(LAUNCH_PS);
    data_word  = word;
    error_word = error;
  end

  initial begin
    if (!$value$plusargs("phase=%d", phase)) phase = 0;
    if (!$value$plusargs("count=%d", words)) words = 40;
    ck625 = phase[0];
    #(5 * FAST_PS) rst_n = 1'b1;
    repeat (4) @(posedge ck625);
    for (int i = 0; i < words; i++) begin
      @(posedge ck625);
      #1;
      $display("word %b %b", data, errors);
    end
    $display("words = %0d", words);
    $finish;
  end

endmodule
