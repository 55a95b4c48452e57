`timescale 1ps/1ps

module tb_lms;

  logic            clk = 1'b0, rst_n = 1'b0, load = 1'b0, enable = 1'b0;
  logic [15:0]     data = '0;
  logic [7:0]      errors = '0;
  logic [9:0]      step;
  logic [7:0]      leak;
  logic [4:0][5:0] weights;
  logic            busy;
  real             cursor, pre, post, level;
  int              words, seed = 3, step_value, leak_value, quiet;
  int              symbols [0:17];

  rx_lms lms (.clk(clk), .rst_n(rst_n), .clear(1'b0), .load(load), .resume(1'b0),
              .enable(enable), .average(1'b0), .freeze(1'b0), .rescale(1'b0), .data(data),
              .errors(errors), .step(step), .leak(leak), .dlev(7'd20), .dlev_limit(7'd127),
              .weights(weights), .dlev_used(), .cursor_lost(), .busy(busy));

  always #800 clk = ~clk;

  // PULSE RESPONSE
  // The weights under test do not act on the signal. Even bit n is sampled as
  // cursor a[n] + pre a[n+1] + post a[n-1] and compared with a level of 1.
  // symbols[i + 1] is bit i of the word, symbols[0] the last bit of the word
  // before and symbols[17] the first of the next.
  task automatic next_word();
    symbols[0] = symbols[16];
    symbols[1] = symbols[17];
    for (int i = 2; i < 18; i++) symbols[i] = ($random(seed) & 1) != 0 ? 1 : -1;
    for (int i = 0; i < 16; i++) data[i] = quiet == 0 && symbols[i + 1] > 0;
    for (int j = 0; j < 8; j++) begin
      level = cursor * symbols[2 * j + 1] + pre * symbols[2 * j + 2] + post * symbols[2 * j];
      errors[j] = level > 1.0;
    end
  endtask

  initial begin
    if (!$value$plusargs("cursor=%f", cursor)) cursor = 1.0;
    if (!$value$plusargs("pre=%f", pre)) pre = 0.0;
    if (!$value$plusargs("post=%f", post)) post = 0.0;
    if (!$value$plusargs("words=%d", words)) words = 1024;
    if (!$value$plusargs("step=%d", step_value)) step_value = 200;
    if (!$value$plusargs("leak=%d", leak_value)) leak_value = 0;
    if (!$value$plusargs("quiet=%d", quiet)) quiet = 0;
    step = 10'(step_value);
    leak = 8'(leak_value);
    symbols[16] = 1;
    symbols[17] = 1;
    next_word();

    #1000 rst_n = 1'b1;
    @(negedge clk) load = 1'b1;
    @(negedge clk) begin
      load = 1'b0;
      enable = 1'b1;
    end
    for (int i = 0; i < words; i++) begin
      @(negedge clk);
      next_word();
    end
    enable = 1'b0;
    @(negedge clk);
    while (busy) @(negedge clk);
    for (int k = 0; k < 5; k++) $display("weight%0d = %0d", k, $signed(weights[k]));
    $finish;
  end

endmodule
