// Binary search of one trim code, weighing 64 decisions a step.
module rx_trim_search
  import rx_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cancel,
  input  logic [6:0] low,
  input  logic [6:0] high,
  input  logic [7:0] votes,       // a decision each, 1 asks for a higher code
  output logic [6:0] code,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  localparam logic [6:0] HALF            = 7'd32;
  localparam logic [6:0] UNBALANCED_UP   = 7'd48;
  localparam logic [6:0] UNBALANCED_DOWN = 7'd16;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t     phase;
  logic [6:0] range_low, range_high;
  logic [6:0] bottom, top;
  logic       checking;
  logic [3:0] words;
  logic [6:0] up_votes;

  logic [6:0] total;
  logic [4:0] word_votes;
  logic       higher;
  logic [6:0] next_bottom, next_top;
  logic [6:0] middle, middle_up, middle_down;

  assign busy = phase != IDLE;

  // STEP DECISION
  // The word's votes are weighed against what the count still needs, and both next middles
  // are formed from the registers alone, so that the vote count only selects at the end of
  // the slow-corner path.
  assign word_votes = count_ones8(votes);
  assign total      = up_votes + {2'd0, word_votes};
  assign higher     = $signed({4'd0, word_votes}) > $signed({1'b0, HALF}) - $signed({1'b0, up_votes});

  assign middle_up   = 7'(({1'b0, code} + 8'd1 + {1'b0, top}) >> 1);
  assign middle_down = 7'(({1'b0, bottom} + {1'b0, code}) >> 1);
  assign next_bottom = higher ? code + 7'd1 : bottom;
  assign next_top    = higher ? top : code;
  assign middle      = higher ? middle_up : middle_down;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      range_low  <= '0;
      range_high <= '0;
      bottom     <= '0;
      top        <= '0;
      code       <= '0;
      checking   <= 1'b0;
      words      <= '0;
      up_votes   <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (cancel) begin
        phase <= IDLE;
        fail  <= 1'b0;
      end else begin
        case (phase)
          IDLE: if (start) begin
            range_low  <= low;
            range_high <= high;
            bottom     <= low;
            top        <= high;
            code       <= 7'(({1'b0, low} + {1'b0, high}) >> 1);
            checking   <= low == high;
            words      <= '0;
            fail       <= 1'b0;
            phase      <= SETTLE;
          end

          SETTLE: begin
            words <= words + 4'd1;
            if (words == 4'(TRIM_SETTLE_WORDS - 1)) begin
              words    <= '0;
              up_votes <= '0;
              phase    <= COUNT;
            end
          end

          COUNT: begin
            words    <= words + 4'd1;
            up_votes <= total;
            if (words == 4'd7) begin
              words <= '0;
              phase <= SETTLE;

              // The final code is weighed once more. Only a code at an end of the
              // range with the decisions still well to one side fails.
              if (checking) begin
                phase <= IDLE;
                done  <= 1'b1;
                fail  <= (code == range_high && total > UNBALANCED_UP)
                      || (code == range_low && total < UNBALANCED_DOWN);
              end else if (next_bottom < next_top) begin
                bottom <= next_bottom;
                top    <= next_top;
                code   <= middle;
              end else begin
                bottom   <= next_bottom;
                top      <= next_top;
                code     <= next_bottom;
                checking <= 1'b1;
              end
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
