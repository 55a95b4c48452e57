// Bring-up sequencer: bias wait, offset trims, adaptation and data.
module rx_sequencer
  import rx_pkg::*;
(
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             restart,
  input  logic [15:0]      data,
  input  logic [7:0]       errors,
  input  logic [6:0]       dlev,
  input  logic [15:0]      bias_words,
  input  logic [15:0]      adapt_words,
  input  logic [15:0]      adapt2_words,
  input  logic [15:0]      trim_timeout,
  input  logic [5:0]       cursor,          // weight of tap 2, two's complement
  output state_t           state,
  output logic [3:0]       fail_cause,
  output logic [3:0]       fail_state,
  output logic             mute,
  output logic [5:0]       strim,
  output logic [6:0]       etrim,
  output logic [6:0]       otrim,
  output logic [6:0]       rtrim,
  output logic             lms_clear,
  output logic             lms_load,
  output logic             lms_resume,
  output logic             lms_enable,
  output logic             check_enable,
  output logic             check_clear
);

  typedef enum logic [1:0] {SLICER_EVEN, SLICER_ODD, SLICER_ERROR} slicer_t;
  typedef enum logic [1:0] {TARGET_STRIM, TARGET_ETRIM, TARGET_OTRIM, TARGET_RTRIM} target_t;

  logic [15:0] state_words;
  logic [1:0]  part;                // slicer in turn within TRIM_SUM and RETRIM
  logic        renull;              // summing-node null that opens RETRIM and RETRIM2
  logic        searching;
  logic [6:0]  nulls [3];           // summing-node null code against each slicer

  logic        trimming, last_word, timed_out;
  slicer_t     slicer;
  target_t     target;
  logic [7:0]  decisions, votes;
  logic [6:0]  search_high;
  logic        search_start, search_busy, search_done, search_fail;
  logic [6:0]  search_code;
  logic [6:0]  lowest, highest;
  logic [5:0]  middle;
  logic [7:0]  error_target;

  // WORD LIMITS
  function automatic logic used_up(input logic [15:0] count, input logic [15:0] limit);
    return {1'b0, count} + 17'd1 >= {1'b0, limit};
  endfunction

  assign trimming  = state == TRIM_SUM || state == TRIM_EVEN || state == TRIM_ODD
                  || state == TRIM_ERROR || state == RETRIM || state == RETRIM2;
  assign timed_out = trimming && used_up(state_words, trim_timeout);

  always_comb begin
    case (state)
      BIAS_WAIT: last_word = used_up(state_words, bias_words);
      ADAPT:     last_word = used_up(state_words, adapt_words);
      ADAPT2:    last_word = used_up(state_words, adapt2_words);
      default:   last_word = 1'b0;
    endcase
  end

  // SEARCH TARGET
  always_comb begin
    case (state)
      TRIM_EVEN:  slicer = SLICER_EVEN;
      TRIM_ODD:   slicer = SLICER_ODD;
      TRIM_ERROR: slicer = SLICER_ERROR;
      default:    slicer = slicer_t'(part);
    endcase

    if (state == TRIM_SUM || renull) target = TARGET_STRIM;
    else                             target = target_t'(slicer + 2'd1);

    case (slicer)
      SLICER_EVEN: for (int j = 0; j < 8; j++) decisions[j] = data[2 * j];
      SLICER_ODD:  for (int j = 0; j < 8; j++) decisions[j] = data[2 * j + 1];
      default:     decisions = errors;
    endcase
  end

  // A higher strim code raises the slicer input, while a higher slicer code
  // raises its threshold, so a decision of one asks for a lower strim code.
  assign votes        = target == TARGET_STRIM ? ~decisions : decisions;
  assign search_high  = target == TARGET_STRIM ? STRIM_MAX : SLICER_MAX;
  assign search_start = trimming && !searching && !timed_out;

  rx_trim_search search (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (search_start),
    .cancel (!trimming),
    .low    (7'd0),
    .high   (search_high),
    .votes  (votes),
    .code   (search_code),
    .busy   (search_busy),
    .done   (search_done),
    .fail   (search_fail)
  );

  // RESULTS
  always_comb begin
    lowest  = nulls[0] < nulls[1] ? nulls[0] : nulls[1];
    highest = nulls[0] < nulls[1] ? nulls[1] : nulls[0];
    if (search_code < lowest)  lowest  = search_code;
    if (search_code > highest) highest = search_code;
  end

  assign middle       = 6'(({1'b0, lowest} + {1'b0, highest}) >> 1);
  assign error_target = {1'b0, search_code} + {1'b0, dlev};

  // CONTROLS
  assign lms_clear    = state == RESET;
  assign lms_enable   = (state == ADAPT || state == ADAPT2) && state_words >= 16'(PIPELINE_WORDS);
  assign check_enable = state == DATA && state_words >= 16'(PIPELINE_WORDS);
  assign check_clear  = state != DATA;

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      state_words <= '0;
      part        <= '0;
      renull      <= 1'b0;
      searching   <= 1'b0;
      for (int i = 0; i < 3; i++) nulls[i] <= '0;
      fail_cause  <= CAUSE_NONE;
      fail_state  <= '0;
      mute        <= 1'b1;
      strim       <= STRIM_ZERO;
      etrim       <= SLICER_ZERO;
      otrim       <= SLICER_ZERO;
      rtrim       <= SLICER_ZERO;
      lms_load    <= 1'b0;
      lms_resume  <= 1'b0;
    end else begin
      lms_load   <= 1'b0;
      lms_resume <= 1'b0;
      if (state_words != 16'hFFFF) state_words <= state_words + 16'd1;

      if (search_start)     searching <= 1'b1;
      else if (search_done) searching <= 1'b0;

      // Code under search
      if (search_busy) begin
        case (target)
          TARGET_STRIM: strim <= search_code[5:0];
          TARGET_ETRIM: etrim <= search_code;
          TARGET_OTRIM: otrim <= search_code;
          default:      rtrim <= search_code;
        endcase
      end

      if (restart || !enable || state == RESET) begin
        if (restart || !enable) state <= RESET;
        else                    state <= BIAS_WAIT;
        state_words <= '0;
        part        <= '0;
        renull      <= 1'b0;
        searching   <= 1'b0;
        fail_cause  <= CAUSE_NONE;
        fail_state  <= '0;
        mute        <= 1'b1;
        strim       <= STRIM_ZERO;
        etrim       <= SLICER_ZERO;
        otrim       <= SLICER_ZERO;
        rtrim       <= SLICER_ZERO;
      end else if (timed_out) begin
        state       <= FAIL;
        state_words <= '0;
        fail_cause  <= CAUSE_TIMEOUT;
        fail_state  <= state;
        mute        <= 1'b1;
      end else begin
        case (state)
          BIAS_WAIT: if (last_word) begin
            state       <= TRIM_SUM;
            state_words <= '0;
          end

          // RETRIM and RETRIM2 open with the summing node's null again, because the trained
          // weights move the slicer input by more than a slicer's own range. There a null at
          // a range end is kept rather than failed, since the slicers take the rest and fail
          // at their own ends.
          TRIM_SUM, TRIM_EVEN, TRIM_ODD, TRIM_ERROR, RETRIM, RETRIM2:
          if (search_done && target == TARGET_STRIM) begin
            nulls[part] <= search_code;
            if (search_fail && state == TRIM_SUM) begin
              state      <= FAIL;
              fail_cause <= CAUSE_SUM_RANGE;
              fail_state <= state;
            end else if (part == 2'd2) begin
              strim       <= middle;
              part        <= '0;
              renull      <= 1'b0;
              state_words <= '0;
              if (state == TRIM_SUM) state <= TRIM_EVEN;
            end else begin
              part <= part + 2'd1;
            end
          end else if (search_done) begin
            if (search_fail) begin
              state      <= FAIL;
              fail_cause <= slicer == SLICER_EVEN ? CAUSE_EVEN_RANGE
                          : slicer == SLICER_ODD  ? CAUSE_ODD_RANGE : CAUSE_ERROR_RANGE;
              fail_state <= state;
            end else if (slicer == SLICER_ERROR && error_target[7]) begin
              state      <= FAIL;
              fail_cause <= CAUSE_TARGET_RANGE;
              fail_state <= state;
            end else begin
              if (slicer == SLICER_ERROR) rtrim <= error_target[6:0];

              if ((state == RETRIM || state == RETRIM2) && part != 2'd2) begin
                part <= part + 2'd1;
              end else begin
                part        <= '0;
                state_words <= '0;
                case (state)
                  TRIM_EVEN:  state <= TRIM_ODD;
                  TRIM_ODD:   state <= TRIM_ERROR;
                  TRIM_ERROR: state <= ADAPT;
                  RETRIM:     state <= ADAPT2;
                  default:    state <= DATA;
                endcase
                if (state == TRIM_ERROR) lms_load   <= 1'b1;
                if (state == RETRIM)     lms_resume <= 1'b1;
                mute <= state == TRIM_EVEN || state == TRIM_ODD;
              end
            end
          end

          ADAPT, ADAPT2: if (last_word) begin
            if ($signed(cursor) <= 6'sd0) begin
              state      <= FAIL;
              fail_cause <= CAUSE_CURSOR_LOST;
              fail_state <= state;
              mute       <= 1'b1;
            end else begin
              if (state == ADAPT) state <= RETRIM;
              else                state <= RETRIM2;
              state_words <= '0;
              mute        <= 1'b1;
              renull      <= 1'b1;
              etrim       <= SLICER_ZERO;
              otrim       <= SLICER_ZERO;
              rtrim       <= SLICER_ZERO;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
