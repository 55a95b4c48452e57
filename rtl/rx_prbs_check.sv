// Self-synchronising PRBS7 checker with a saturating error count.
module rx_prbs_check
  import rx_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,
  input  logic        count_enable,
  input  logic        clear,
  output logic [15:0] error_count
);

  // A word with this many mismatches means the checker has lost the sequence
  localparam logic [4:0] RESYNC_ERRORS = 5'd4;

  logic [15:0] expected, mismatch;
  logic [4:0]  mismatches, word_errors;
  logic        resync, stuck;
  logic [4:0]  counted;              // errors of the word before
  logic        counting;
  logic [16:0] total;

  rx_prbs_gen generator (
    .clk        (clk),
    .rst_n      (rst_n),
    .advance    (1'b1),
    .load       (resync),
    .load_state (prbs7_state(data)),
    .word       (expected)
  );

  // COMPARE
  assign mismatch   = data ^ expected;
  assign mismatches = count_ones16(mismatch);
  assign resync     = mismatches >= RESYNC_ERRORS;

  // Seven zeros never occur in PRBS7, but a stream of zeros matches the
  // all-zero state of the checker. Such a word counts as 16 errors to avoid
  // reading a dead lane as error free.
  assign stuck       = prbs7_state(data) == 7'd0;
  assign word_errors = stuck ? 5'd16 : mismatches;

  // COUNT
  // A word's errors are registered before they are added, to keep the popcount and the
  // 17-bit add in separate clocks.
  assign total = {1'b0, error_count} + {12'd0, counted};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted     <= '0;
      counting    <= 1'b0;
      error_count <= '0;
    end else begin
      counted  <= word_errors;
      counting <= count_enable && !clear;
      if (clear)         error_count <= '0;
      else if (counting) error_count <= total[16] ? 16'hFFFF : total[15:0];
    end
  end

endmodule
