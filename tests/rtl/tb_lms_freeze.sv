`timescale 1ps/1ps

module tb_lms_freeze;

  logic            clk = 1'b0, rst_n = 1'b0, load = 1'b0, enable = 1'b0, average = 1'b0;
  logic            freeze = 1'b0, rescale = 1'b0;
  logic [15:0]     data = '0;
  logic [7:0]      errors = '0;
  logic [6:0]      dlev, dlev_limit;
  logic [4:0][5:0] weights;
  logic [6:0]      dlev_used;
  logic            cursor_lost, busy;
  string           moves;
  int              averaged, value, words;

  rx_lms lms (.clk(clk), .rst_n(rst_n), .clear(1'b0), .load(load), .resume(1'b0),
              .enable(enable), .average(average), .freeze(freeze), .rescale(rescale),
              .data(data), .errors(errors), .step(10'd1), .leak(8'd0), .dlev(dlev),
              .dlev_limit(dlev_limit), .weights(weights), .dlev_used(dlev_used),
              .cursor_lost(cursor_lost), .busy(busy));

  always #800 clk = ~clk;

  // BLOCKS
  // Every even decision is one and every odd one zero, so a block of error ones steps the
  // cursor down by one code and taps 0 and 4 up by one, and taps 1 and 3 hold. A block of
  // zero decisions holds every weight.
  task automatic block(input byte move);
    case (move)
      "u": begin data = 16'h5555; errors = 8'h00; end
      "d": begin data = 16'h5555; errors = 8'hFF; end
      "h": begin data = 16'h0000; errors = 8'h00; end
      default: $fatal(1, "tb_lms_freeze: unknown move %c", move);
    endcase
    repeat (64) @(negedge clk);
  endtask

  initial begin
    if (!$value$plusargs("moves=%s", moves)) $fatal(1, "tb_lms_freeze: +moves= is required");
    if (!$value$plusargs("averaged=%d", averaged)) averaged = moves.len();
    if (!$value$plusargs("dlev=%d", value)) value = 20;
    dlev = 7'(value);
    if (!$value$plusargs("limit=%d", value)) value = 127;
    dlev_limit = 7'(value);

    #1000 rst_n = 1'b1;
    @(negedge clk) load = 1'b1;
    @(negedge clk) begin
      load = 1'b0;
      enable = 1'b1;
    end
    for (int b = 0; b < moves.len(); b++) begin
      average = b >= moves.len() - averaged;
      block(moves[b]);
    end
    enable = 1'b0;
    average = 1'b0;
    @(negedge clk);
    while (busy) @(negedge clk);
    for (int k = 0; k < 5; k++) $display("held%0d = %0d", k, $signed(weights[k]));

    if ($test$plusargs("rescale")) rescale = 1'b1;
    else                            freeze = 1'b1;
    @(negedge clk) begin
      freeze = 1'b0;
      rescale = 1'b0;
    end
    words = 1;
    while (busy) begin
      @(negedge clk);
      words++;
      if (words > 200) $fatal(1, "tb_lms_freeze: still busy after %0d words", words);
    end
    for (int k = 0; k < 5; k++) $display("weight%0d = %0d", k, $signed(weights[k]));
    $display("dlev_used = %0d", dlev_used);
    $display("cursor_lost = %0d", cursor_lost);
    $display("freeze_words = %0d", words);
    $finish;
  end

endmodule
