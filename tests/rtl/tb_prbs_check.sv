`timescale 1ps/1ps

module tb_prbs_check;

  logic        clk = 1'b0, rst_n = 1'b0, count_enable = 1'b0, clear = 1'b0;
  logic [15:0] data = '0, error_count;
  logic [15:0] stimulus [0:65535];
  string       path;
  int          words, first_counted;

  rx_prbs_check checker_under_test (.clk(clk), .rst_n(rst_n), .data(data),
                                    .count_enable(count_enable), .clear(clear),
                                    .error_count(error_count));

  always #800 clk = ~clk;

  initial begin
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words=FILE");
    if (!$value$plusargs("count=%d", words)) $fatal(1, "no +count=N");
    if (!$value$plusargs("first_counted=%d", first_counted)) first_counted = 2;
    $readmemh(path, stimulus, 0, words - 1);
    #1000 rst_n = 1'b1;

    for (int i = 0; i < words; i++) begin
      @(negedge clk);
      data = stimulus[i];
      count_enable = i >= first_counted;
    end
    @(negedge clk);
    count_enable = 1'b0;
    @(negedge clk);
    $display("error_count = %0d", error_count);

    // CLEAR
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    @(negedge clk);
    $display("cleared_count = %0d", error_count);
    $finish;
  end

endmodule
