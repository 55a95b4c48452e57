// Restoring divider of unsigned numbers, one quotient bit a clock.
module rx_divider #(
  parameter int NUMERATOR_BITS   = 18,
  parameter int DENOMINATOR_BITS = 13
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic [NUMERATOR_BITS-1:0]   numerator,
  input  logic [DENOMINATOR_BITS-1:0] denominator,   // not zero
  output logic [NUMERATOR_BITS-1:0]   quotient,      // valid once busy falls
  output logic                        busy
);

  localparam int COUNT_BITS = $clog2(NUMERATOR_BITS + 1);

  logic [DENOMINATOR_BITS-1:0] divisor, remainder;
  logic [DENOMINATOR_BITS:0]   trial;
  logic [COUNT_BITS-1:0]       bits_left;

  // The numerator shifts out of the top of the quotient register as the quotient bits
  // shift in at the bottom.
  assign trial = {remainder, quotient[NUMERATOR_BITS-1]};
  assign busy  = bits_left != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor   <= '0;
      remainder <= '0;
      quotient  <= '0;
      bits_left <= '0;
    end else if (start) begin
      divisor   <= denominator;
      remainder <= '0;
      quotient  <= numerator;
      bits_left <= COUNT_BITS'(NUMERATOR_BITS);
    end else if (busy) begin
      bits_left <= bits_left - 1'b1;
      if (trial >= {1'b0, divisor}) begin
        remainder <= DENOMINATOR_BITS'(trial - {1'b0, divisor});
        quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
      end else begin
        remainder <= trial[DENOMINATOR_BITS-1:0];
        quotient  <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
      end
    end
  end

endmodule
