`timescale 1ps/1ps

module tb_trim_search;

  localparam int LATENCY = 3;       // words from a code to the decisions that see it

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [6:0] high, code;
  logic [7:0] votes;
  logic       busy, done, fail;
  logic [6:0] seen [LATENCY];
  real        offset, step, zero, noise, level;
  int         summing, seed = 5, words;
  logic       finished = 1'b0;

  rx_trim_search search (.clk(clk), .rst_n(rst_n), .start(start), .cancel(1'b0),
                         .low(7'd0), .high(high), .votes(votes), .code(code),
                         .busy(busy), .done(done), .fail(fail));

  always #800 clk = ~clk;

  always @(posedge clk) if (done) finished <= 1'b1;

  // COMPARATOR
  // A slicer decides one when its input offset exceeds the threshold of its
  // code. With +summing=1 the code instead adds to the input of a slicer at
  // zero threshold, as the summing-node trim does, and a one asks for less.
  always @(negedge clk) begin
    for (int i = LATENCY - 1; i > 0; i--) seen[i] = seen[i - 1];
    seen[0] = code;
    for (int j = 0; j < 8; j++) begin
      level = offset + noise * real'($dist_normal(seed, 0, 1000)) / 1000.0;
      if (summing != 0) votes[j] = !(level + (real'(seen[LATENCY - 1]) - zero) * step > 0.0);
      else              votes[j] = level > (real'(seen[LATENCY - 1]) - zero) * step;
    end
  end

  initial begin
    if (!$value$plusargs("offset=%f", offset)) $fatal(1, "no +offset=V");
    if (!$value$plusargs("summing=%d", summing)) summing = 0;
    if (!$value$plusargs("noise=%f", noise)) noise = 0.5e-3;
    step = summing != 0 ? 2.34e-3 : 1.9e-3;
    zero = summing != 0 ? 32.0 : 21.0;
    high = summing != 0 ? 7'd63 : 7'd42;
    for (int i = 0; i < LATENCY; i++) seen[i] = '0;

    #1000 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    words = 0;
    while (!finished && words < 1000) begin
      @(negedge clk);
      words++;
    end
    $display("code = %0d", code);
    $display("fail = %0d", fail);
    $display("finished = %0d", finished);
    $display("words = %0d", words);
    $finish;
  end

endmodule
