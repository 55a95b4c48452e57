// Sign-sign LMS of the five tap weights with leakage proportional to each weight.
module rx_lms
  import rx_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,       // weights and sums to zero
  input  logic             load,        // cursor start, sums cleared
  input  logic             resume,      // sums cleared, weights kept
  input  logic             enable,
  input  logic [15:0]      data,        // bit 0 earliest
  input  logic [7:0]       errors,      // error k taken with data bit 2k
  input  logic [9:0]       step,        // sign products for one weight step
  input  logic [7:0]       leak,        // sixteenths of a sign product a block per code
  output logic [4:0][5:0]  weights      // two's complement, -31 to +31
);

  localparam int TAPS = 5;
  localparam int SUM_BITS = 18;

  typedef logic signed [SUM_BITS-1:0] sum_t;

  logic [5:0]          block_words;
  logic                last_bit;
  logic [16:0]         bits;
  logic signed [4:0]   word_sum [TAPS];
  sum_t                sums [TAPS];
  sum_t                next_sums [TAPS];
  logic [4:0][5:0]     next_weights;
  sum_t                threshold;
  logic signed [14:0]  leakage [TAPS];

  // Sums are kept in sixteenths of a sign product so that the leakage of a
  // small weight is not lost to rounding.
  assign threshold = sum_t'({(step == 10'd0) ? 10'd1 : step, 4'd0});

  // SIGN PRODUCTS OF ONE WORD
  // bits[2j] is d[n-1], bits[2j+1] is d[n] and bits[2j+2] is d[n+1] for the
  // even bit n = 2j. Only decisions of one are compared with +dLev.
  assign bits = {data, last_bit};

  always_comb begin
    logic signed [4:0] sign;
    logic previous, current, next;
    for (int k = 0; k < TAPS; k++) word_sum[k] = '0;
    for (int j = 0; j < 8; j++) begin
      previous = bits[2 * j];
      current  = bits[2 * j + 1];
      next     = bits[2 * j + 2];
      sign     = errors[j] ? 5'sd1 : -5'sd1;
      if (current) begin
        word_sum[0] = word_sum[0] + (next ? sign : -sign);
        if (next)     word_sum[1] = word_sum[1] + sign;
        word_sum[2] = word_sum[2] + sign;
        if (previous) word_sum[3] = word_sum[3] + sign;
        word_sum[4] = word_sum[4] + (previous ? sign : -sign);
      end
    end
  end

  // INTEGRATION AND STEPS
  // A positive sum means the weight is too high.
  always_comb begin
    sum_t              total;
    logic signed [5:0] weight;
    for (int k = 0; k < TAPS; k++) begin
      weight          = $signed(weights[k]);
      next_weights[k] = weights[k];
      total           = sums[k] + sum_t'(word_sum[k]) * sum_t'(16);

      if (block_words == 6'd63) begin
        total = total + sum_t'(leakage[k]);
        if (total >= threshold) begin
          total = total - threshold;
          if (weight > -WEIGHT_MAX) next_weights[k] = weight - 6'sd1;
        end else if (total <= -threshold) begin
          total = total + threshold;
          if (weight < WEIGHT_MAX) next_weights[k] = weight + 6'sd1;
        end

        // Carry less than one step, so a saturated weight builds no backlog
        if (total >= threshold)       total = threshold - sum_t'(1);
        else if (total <= -threshold) total = sum_t'(1) - threshold;
      end

      next_sums[k] = total;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_words <= '0;
      last_bit    <= 1'b0;
      weights     <= '0;
      for (int k = 0; k < TAPS; k++) begin
        sums[k]    <= '0;
        leakage[k] <= '0;
      end
    end else begin
      last_bit <= data[15];

      // Weights move only at the end of a block, so the product can be
      // registered a cycle ahead to keep the multiplier off the sum path.
      for (int k = 0; k < TAPS; k++)
        leakage[k] <= 15'($signed(weights[k])) * $signed({7'd0, leak});

      if (clear || load || resume) begin
        block_words <= '0;
        for (int k = 0; k < TAPS; k++) sums[k] <= '0;
        if (clear) weights <= '0;
        if (load)  weights <= {6'd0, 6'd0, CURSOR_START, 6'd0, 6'd0};
      end else if (enable) begin
        block_words <= block_words + 6'd1;
        weights     <= next_weights;
        for (int k = 0; k < TAPS; k++) sums[k] <= next_sums[k];
      end
    end
  end

endmodule
