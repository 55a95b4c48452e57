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
  sum_t                threshold, double_threshold;
  sum_t                negative_threshold, negative_double;
  logic [4:0][5:0]     lowered, raised;  // each weight a code down and up, held at the ends
  logic signed [14:0]  leakage [TAPS];

  // PIPELINE
  logic signed [4:0]   products [TAPS];  // sign products of the word before
  logic                word_valid, word_average;
  sum_t                sums [TAPS];      // this block's words and the carry
  sum_t                next_sums [TAPS];
  sum_t                block_totals [TAPS];  // leakage joins a clock after the block end
  logic                block_valid, block_average;
  logic                leaked_valid, leaked_average;
  sum_t                carries [TAPS];   // remainder of the last step
  logic                carry_waiting;
  logic [4:0][5:0]     next_weights;
  sum_t                remainders [TAPS];
  logic                step_valid, step_average;
  logic                in_flight;
  logic                freeze_waiting, rescale_waiting;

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
  logic                divide;          // the operands of the phase are formed
  logic                dividing;        // a clock later, the level divider starts on them
  logic                means_dividing;  // and a clock after that, the mean dividers
  logic                level_set;
  logic [6:0]          level;
  logic                lost;
  numerator_t          level_numerator, level_dividend;
  denominator_t        level_denominator, level_divisor;
  numerator_t          level_quotient;
  logic                level_busy;
  numerator_t          mean_numerator [TAPS];
  numerator_t          mean_dividend [TAPS];
  denominator_t        mean_denominator, mean_divisor;
  numerator_t          mean_quotient [TAPS];
  logic [TAPS-1:0]     mean_busy;
  logic [6:0]          level_next;
  logic [9:0]          magnitudes [TAPS];
  numerator_t          scaled_magnitudes [TAPS];  // 2 |total| x level
  logic [12:0]         level_count;     // dlev x count
  logic [11:0]         target_level;    // dlev x CURSOR_TARGET
  numerator_t          target_count;    // dlev x CURSOR_TARGET x count
  logic [4:0][5:0]     frozen;

  // Sums are kept in sixteenths of a sign product so that the leakage of a
  // small weight is not lost to rounding. The thresholds are registered, so a new step
  // takes effect a clock after it is written.

  // SIGN PRODUCTS OF ONE WORD
  // bits[2j] is d[n-1], bits[2j+1] is d[n] and bits[2j+2] is d[n+1] for the
  // even bit n = 2j. Only decisions of one are compared with +dLev.
  assign bits = {data, last_bit};

  function automatic logic signed [4:0] signed_count(input logic [7:0] mask, input logic [7:0] signs);
    return 5'($signed({1'b0, count_ones8(mask & signs), 1'b0}) - $signed({1'b0, count_ones8(mask)}));
  endfunction

  // Each sum counts its products by the error signs in a tree: 2 x (ones) - (products).
  always_comb begin
    logic [7:0] previous, current, next;
    for (int j = 0; j < 8; j++) begin
      previous[j] = bits[2 * j];
      current[j]  = bits[2 * j + 1];
      next[j]     = bits[2 * j + 2];
    end
    word_sum[0] = signed_count(current & next, errors) - signed_count(current & ~next, errors);
    word_sum[1] = signed_count(current & next, errors);
    word_sum[2] = signed_count(current, errors);
    word_sum[3] = signed_count(current & previous, errors);
    word_sum[4] = signed_count(current & previous, errors) - signed_count(current & ~previous, errors);
  end

  // INTEGRATION
  // The words of a block are summed apart from the remainder of the step before, which
  // joins the sum three clocks after its block end and so always before the next one.
  always_comb begin
    for (int k = 0; k < TAPS; k++)
      next_sums[k] = sums[k] + sum_t'(products[k]) * sum_t'(16)
                   + (carry_waiting ? carries[k] : sum_t'(0));
  end

  // STEPS
  // A positive total means the weight is too high. Less than one step is carried, so a
  // saturated weight builds no backlog. The compares with one and two steps run side by
  // side with both sums, which keeps the step to one adder deep.
  always_comb begin
    for (int k = 0; k < TAPS; k++) begin
      next_weights[k] = weights[k];
      remainders[k]   = block_totals[k];
      if (block_totals[k] >= threshold) begin
        next_weights[k] = lowered[k];
        remainders[k]   = block_totals[k] >= double_threshold ? threshold - sum_t'(1)
                                                               : block_totals[k] - threshold;
      end else if (block_totals[k] <= negative_threshold) begin
        next_weights[k] = raised[k];
        remainders[k]   = block_totals[k] <= negative_double ? sum_t'(1) - threshold
                                                              : block_totals[k] + threshold;
      end
    end
  end

  // MEANS
  // Each weight freezes at round(total / count), halves away from zero. A rescale first
  // sets the level used to round(DLEV x CURSOR_TARGET x count / total of the cursor), so
  // the cursor's mean lands on CURSOR_TARGET, and then divides every total by
  // count x DLEV / level used. Every division takes a numerator of 2 |total| + divisor / 2.
  assign block_end = word_valid && block_words == 6'd63;

  assign level_numerator   = (target_count << 1) + numerator_t'(totals[2]);
  assign level_denominator = denominator_t'({totals[2], 1'b0});
  assign mean_denominator  = scaled ? denominator_t'({dlev, 1'b0}) * denominator_t'(count)
                                    : denominator_t'({count, 1'b0});

  always_comb begin
    for (int k = 0; k < TAPS; k++) begin
      if (scaled)
        mean_numerator[k] = scaled_magnitudes[k] + numerator_t'(level_count);
      else
        mean_numerator[k] = numerator_t'({magnitudes[k], 1'b0}) + numerator_t'(count);
    end
  end

  rx_divider #(.NUMERATOR_BITS(NUMERATOR_BITS), .DENOMINATOR_BITS(DENOMINATOR_BITS)) level_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (dividing && phase == LEVEL),
    .numerator   (level_dividend),
    .denominator (level_divisor),
    .quotient    (level_quotient),
    .busy        (level_busy)
  );

  for (genvar k = 0; k < TAPS; k++) begin : mean_dividers
    rx_divider #(.NUMERATOR_BITS(NUMERATOR_BITS), .DENOMINATOR_BITS(DENOMINATOR_BITS)) divider (
      .clk         (clk),
      .rst_n       (rst_n),
      .start       (means_dividing && phase == MEAN),
      .numerator   (mean_dividend[k]),
      .denominator (mean_divisor),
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
  assign in_flight   = word_valid || block_valid || leaked_valid || step_valid;
  assign busy        = freeze || rescale || freeze_waiting || rescale_waiting
                    || phase != IDLE || in_flight;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      block_words     <= '0;
      last_bit        <= 1'b0;
      weights         <= '0;
      count           <= '0;
      phase           <= IDLE;
      scaled          <= 1'b0;
      divide          <= 1'b0;
      dividing        <= 1'b0;
      means_dividing  <= 1'b0;
      level_dividend  <= '0;
      level_count     <= '0;
      target_level    <= '0;
      target_count    <= '0;
      threshold          <= '0;
      double_threshold   <= '0;
      negative_threshold <= '0;
      negative_double    <= '0;
      lowered            <= '0;
      raised             <= '0;
      level_divisor   <= '0;
      mean_divisor    <= '0;
      level_set       <= 1'b0;
      level           <= '0;
      cursor_lost     <= 1'b0;
      word_valid      <= 1'b0;
      word_average    <= 1'b0;
      block_valid     <= 1'b0;
      block_average   <= 1'b0;
      leaked_valid    <= 1'b0;
      leaked_average  <= 1'b0;
      step_valid      <= 1'b0;
      step_average    <= 1'b0;
      carry_waiting   <= 1'b0;
      freeze_waiting  <= 1'b0;
      rescale_waiting <= 1'b0;
      for (int k = 0; k < TAPS; k++) begin
        products[k]     <= '0;
        sums[k]         <= '0;
        block_totals[k] <= '0;
        carries[k]      <= '0;
        leakage[k]      <= '0;
        totals[k]       <= '0;
        mean_dividend[k] <= '0;
        magnitudes[k]    <= '0;
        scaled_magnitudes[k] <= '0;
      end
    end else begin
      last_bit <= data[15];
      divide   <= 1'b0;
      dividing       <= divide;
      means_dividing <= dividing;

      // Step thresholds
      threshold          <= sum_t'({(step == 10'd0) ? 10'd1 : step, 4'd0});
      double_threshold   <= sum_t'({(step == 10'd0) ? 10'd1 : step, 5'd0});
      negative_threshold <= -sum_t'({(step == 10'd0) ? 10'd1 : step, 4'd0});
      negative_double    <= -sum_t'({(step == 10'd0) ? 10'd1 : step, 5'd0});

      // The stepped weights are ready a clock after every change of the weights, long
      // before the next step.
      for (int k = 0; k < TAPS; k++) begin
        lowered[k] <= $signed(weights[k]) > -WEIGHT_MAX ? weights[k] - 6'd1 : weights[k];
        raised[k]  <= $signed(weights[k]) < WEIGHT_MAX ? weights[k] + 6'd1 : weights[k];
      end

      // The products of the means are registered ahead of the dividers, to keep the
      // multipliers out of the dividers' first step.
      level_count <= 13'(dlev) * 13'(count);

      // The level's product is formed in two registered steps, since dlev, the target and
      // count in one multiplier missed ck625 at the slow corner. dlev is written long before a
      // freeze, and count holds from the clock before a freeze starts, so the product has
      // caught up when the level divider takes it.
      target_level <= 12'(dlev) * 12'(CURSOR_TARGET);
      target_count <= numerator_t'(target_level) * numerator_t'(count);
      for (int k = 0; k < TAPS; k++) begin
        magnitudes[k]        <= totals[k][10] ? 10'(-totals[k]) : totals[k][9:0];
        scaled_magnitudes[k] <= numerator_t'({magnitudes[k], 1'b0}) * numerator_t'(level);
        mean_dividend[k]     <= mean_numerator[k];
      end
      level_dividend <= level_numerator;
      level_divisor  <= level_denominator;
      mean_divisor   <= mean_denominator;

      // Weights move only at a step, so the product can be registered a clock ahead to keep
      // the multiplier off the sum path.
      for (int k = 0; k < TAPS; k++)
        leakage[k] <= 15'($signed(weights[k])) * $signed({7'd0, leak});

      // SIGN PRODUCTS
      // A word counts only where the present logic would have integrated it at once.
      for (int k = 0; k < TAPS; k++) products[k] <= word_sum[k];
      word_valid   <= enable && phase == IDLE && !(clear || load || resume)
                   && !(freeze || rescale || freeze_waiting || rescale_waiting);
      word_average <= average;

      // BLOCK SUMS
      block_valid <= 1'b0;
      if (word_valid) begin
        block_words   <= block_words + 6'd1;
        carry_waiting <= 1'b0;
        for (int k = 0; k < TAPS; k++) sums[k] <= next_sums[k];
        if (block_end) begin
          block_valid   <= 1'b1;
          block_average <= word_average;
          for (int k = 0; k < TAPS; k++) begin
            block_totals[k] <= next_sums[k];
            sums[k]         <= '0;
          end
        end
      end

      // LEAKAGE
      leaked_valid <= 1'b0;
      if (block_valid) begin
        leaked_valid   <= 1'b1;
        leaked_average <= block_average;
        for (int k = 0; k < TAPS; k++) block_totals[k] <= block_totals[k] + sum_t'(leakage[k]);
      end

      // STEP
      step_valid <= 1'b0;
      if (leaked_valid) begin
        weights       <= next_weights;
        carry_waiting <= 1'b1;
        step_valid    <= 1'b1;
        step_average  <= leaked_average;
        for (int k = 0; k < TAPS; k++) carries[k] <= remainders[k];
      end

      // TOTALS FOR THE MEANS
      if (step_valid && step_average && count < AVERAGE_BLOCKS) begin
        count <= count + 6'd1;
        for (int k = 0; k < TAPS; k++)
          totals[k] <= totals[k] + 11'($signed(weights[k]));
      end

      // FREEZE
      // A freeze or rescale that comes with words in flight waits until their block ends
      // have reached the totals.
      if (clear || load || resume) begin
        block_words     <= '0;
        count           <= '0;
        phase           <= IDLE;
        word_valid      <= 1'b0;
        block_valid     <= 1'b0;
        leaked_valid    <= 1'b0;
        step_valid      <= 1'b0;
        carry_waiting   <= 1'b0;
        freeze_waiting  <= 1'b0;
        rescale_waiting <= 1'b0;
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
      end else if (phase == IDLE && (freeze || rescale || freeze_waiting || rescale_waiting)) begin
        if (in_flight) begin
          freeze_waiting  <= freeze_waiting || freeze;
          rescale_waiting <= rescale_waiting || rescale;
        end else begin
          // A cursor lost is left unscaled, so no division by its total is made.
          freeze_waiting  <= 1'b0;
          rescale_waiting <= 1'b0;
          cursor_lost     <= lost;
          scaled          <= 1'b0;
          if (count != '0) begin
            divide <= 1'b1;
            if ((rescale || rescale_waiting) && !lost && dlev != '0) phase <= LEVEL;
            else                                                      phase <= MEAN;
          end
        end
      end else if (phase == LEVEL) begin
        if (!divide && !dividing && !level_busy) begin
          level     <= level_next;
          level_set <= 1'b1;
          scaled    <= 1'b1;
          divide    <= 1'b1;
          phase     <= MEAN;
        end
      end else if (phase == MEAN) begin
        if (!divide && !dividing && !means_dividing && mean_busy == '0) begin
          weights <= frozen;
          count   <= '0;
          phase   <= IDLE;
          for (int k = 0; k < TAPS; k++) totals[k] <= '0;
        end
      end
    end
  end

endmodule
