// Sign-sign LMS of the five tap weights, with leakage and a freeze at their means.
module rx_lms
  import rx_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,       // weights and sums to zero
  input  logic             load,        // cursor start, sums cleared
  input  logic             resume,      // sums cleared, weights kept
  input  logic             enable,
  input  logic             average,     // block ends count toward the means
  input  logic             freeze,      // weights to their means
  input  logic             rescale,     // as freeze, scaled to the level set from the cursor
  input  logic [15:0]      data,        // bit 0 earliest
  input  logic [7:0]       errors,      // error k taken with data bit 2k
  input  logic [9:0]       step,        // sign products for one weight step
  input  logic [7:0]       leak,        // sixteenths of a sign product a block per code
  input  logic [6:0]       dlev,        // target level of the register
  input  logic [6:0]       dlev_limit,  // highest level the error trim can reach
  output logic [4:0][5:0]  weights,     // two's complement, -31 to +31
  output logic [6:0]       dlev_used,   // dlev until a rescale sets it
  output logic             cursor_lost, // cursor mean at zero or below at the last freeze
  output logic             busy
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

  // FREEZE ARITHMETIC
  localparam int NUMERATOR_BITS   = 18;
  localparam int DENOMINATOR_BITS = 13;

  typedef enum logic [1:0] {IDLE, LEVEL, MEAN} phase_t;
  typedef logic [NUMERATOR_BITS-1:0]   numerator_t;
  typedef logic [DENOMINATOR_BITS-1:0] denominator_t;

  logic signed [10:0]  totals [TAPS];   // at most 32 block ends of +-31
  logic [5:0]          count;
  logic                block_end;
  phase_t              phase;
  logic                scaled;          // MEAN divides by the level ratio as well
  logic                divide;          // starts the dividers of the phase
  logic                level_set;
  logic [6:0]          level;
  logic                lost;
  numerator_t          level_numerator;
  denominator_t        level_denominator;
  numerator_t          level_quotient;
  logic                level_busy;
  numerator_t          mean_numerator [TAPS];
  denominator_t        mean_denominator;
  numerator_t          mean_quotient [TAPS];
  logic [TAPS-1:0]     mean_busy;
  logic [6:0]          level_next;
  logic [4:0][5:0]     frozen;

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

  // MEANS
  // Each weight freezes at round(total / count), halves away from zero. A rescale first
  // sets the level used to round(DLEV x CURSOR_TARGET x count / total of the cursor), so
  // the cursor's mean lands on CURSOR_TARGET, and then divides every total by
  // count x DLEV / level used. Every division takes a numerator of 2 |total| + divisor / 2.
  assign block_end = enable && block_words == 6'd63;

  assign level_numerator   = (numerator_t'(dlev) * numerator_t'(CURSOR_TARGET) * numerator_t'(count) << 1)
                           + numerator_t'(totals[2]);
  assign level_denominator = denominator_t'({totals[2], 1'b0});
  assign mean_denominator  = scaled ? denominator_t'({dlev, 1'b0}) * denominator_t'(count)
                                    : denominator_t'({count, 1'b0});

  always_comb begin
    logic [9:0] magnitude;
    for (int k = 0; k < TAPS; k++) begin
      magnitude = totals[k][10] ? 10'(-totals[k]) : totals[k][9:0];
      if (scaled)
        mean_numerator[k] = numerator_t'({magnitude, 1'b0}) * numerator_t'(level)
                          + numerator_t'(dlev) * numerator_t'(count);
      else
        mean_numerator[k] = numerator_t'({magnitude, 1'b0}) + numerator_t'(count);
    end
  end

  rx_divider #(.NUMERATOR_BITS(NUMERATOR_BITS), .DENOMINATOR_BITS(DENOMINATOR_BITS)) level_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide && phase == LEVEL),
    .numerator   (level_numerator),
    .denominator (level_denominator),
    .quotient    (level_quotient),
    .busy        (level_busy)
  );

  for (genvar k = 0; k < TAPS; k++) begin : mean_dividers
    rx_divider #(.NUMERATOR_BITS(NUMERATOR_BITS), .DENOMINATOR_BITS(DENOMINATOR_BITS)) divider (
      .clk         (clk),
      .rst_n       (rst_n),
      .start       (divide && phase == MEAN),
      .numerator   (mean_numerator[k]),
      .denominator (mean_denominator),
      .quotient    (mean_quotient[k]),
      .busy        (mean_busy[k])
    );
  end

  always_comb begin
    if (level_quotient < numerator_t'(DLEV_USED_MIN)) level_next = DLEV_USED_MIN;
    else if (level_quotient > numerator_t'(dlev_limit)) level_next = dlev_limit;
    else level_next = level_quotient[6:0];

    for (int k = 0; k < TAPS; k++) begin
      frozen[k] = mean_quotient[k] > numerator_t'(WEIGHT_MAX) ? WEIGHT_MAX : mean_quotient[k][5:0];
      if (totals[k][10]) frozen[k] = -frozen[k];
    end
  end

  assign lost        = count == '0 ? $signed(weights[2]) <= 6'sd0
                                   : $signed({totals[2], 1'b0}) < $signed({6'd0, count});
  assign dlev_used   = level_set ? level : dlev;
  assign busy        = freeze || rescale || phase != IDLE;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_words <= '0;
      last_bit    <= 1'b0;
      weights     <= '0;
      count       <= '0;
      phase       <= IDLE;
      scaled      <= 1'b0;
      divide      <= 1'b0;
      level_set   <= 1'b0;
      level       <= '0;
      cursor_lost <= 1'b0;
      for (int k = 0; k < TAPS; k++) begin
        sums[k]    <= '0;
        leakage[k] <= '0;
        totals[k]  <= '0;
      end
    end else begin
      last_bit <= data[15];
      divide   <= 1'b0;

      // Weights move only at the end of a block, so the product can be
      // registered a cycle ahead to keep the multiplier off the sum path.
      for (int k = 0; k < TAPS; k++)
        leakage[k] <= 15'($signed(weights[k])) * $signed({7'd0, leak});

      if (clear || load || resume) begin
        block_words <= '0;
        count       <= '0;
        phase       <= IDLE;
        for (int k = 0; k < TAPS; k++) begin
          sums[k]   <= '0;
          totals[k] <= '0;
        end
        if (clear) begin
          weights     <= '0;
          level_set   <= 1'b0;
          cursor_lost <= 1'b0;
        end
        if (load) weights <= {6'd0, 6'd0, CURSOR_START, 6'd0, 6'd0};
      end else if (phase == IDLE && (freeze || rescale)) begin
        // A cursor lost is left unscaled, so no division by its total is made.
        cursor_lost <= lost;
        scaled      <= 1'b0;
        if (count != '0) begin
          divide <= 1'b1;
          if (rescale && !lost && dlev != '0) phase <= LEVEL;
          else                                phase <= MEAN;
        end
      end else if (phase == LEVEL) begin
        if (!divide && !level_busy) begin
          level     <= level_next;
          level_set <= 1'b1;
          scaled    <= 1'b1;
          divide    <= 1'b1;
          phase     <= MEAN;
        end
      end else if (phase == MEAN) begin
        if (!divide && mean_busy == '0) begin
          weights <= frozen;
          count   <= '0;
          phase   <= IDLE;
          for (int k = 0; k < TAPS; k++) totals[k] <= '0;
        end
      end else if (enable) begin
        block_words <= block_words + 6'd1;
        weights     <= next_weights;
        for (int k = 0; k < TAPS; k++) sums[k] <= next_sums[k];
        if (block_end && average && count < AVERAGE_BLOCKS) begin
          count <= count + 6'd1;
          for (int k = 0; k < TAPS; k++)
            totals[k] <= totals[k] + 11'($signed(next_weights[k]));
        end
      end
    end
  end

endmodule
