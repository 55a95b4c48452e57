`timescale 1ps/1ps

module tb_prbs_gen;

  logic       clk = 1'b0, rst_n = 1'b0, load = 1'b0, advance = 1'b0;
  logic [6:0] load_state = 7'h7F;
  logic [15:0] word;
  int words = 16;
  int state_value;

  rx_prbs_gen generator (.clk(clk), .rst_n(rst_n), .advance(advance), .load(load),
                         .load_state(load_state), .word(word));

  always #800 clk = ~clk;

  initial begin
    if (!$value$plusargs("words=%d", words)) words = 16;
    #1000 rst_n = 1'b1;

    @(negedge clk);

    // LOAD
    if ($value$plusargs("state=%d", state_value)) begin
      load_state = 7'(state_value);
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
    end

    // WORDS, BIT 0 FIRST
    advance = 1'b1;
    for (int i = 0; i < words; i++) begin
      $display("word %b", word);
      @(negedge clk);
    end
    $display("words = %0d", words);
    $finish;
  end

endmodule
