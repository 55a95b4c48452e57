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
  input  logic [6:0]       dlev,            // level in use, DLEV until ADAPT2 sets it
  input  logic [15:0]      bias_words,
  input  logic [15:0]      adapt_words,
  input  logic [15:0]      adapt2_words,
  input  logic [15:0]      adapt3_words,
  input  logic [15:0]      trim_timeout,
  input  logic             track,           // LMS runs on in DATA
  input  logic             lms_busy,
  input  logic             cursor_lost,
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
  output logic             lms_average,
  output logic             lms_freeze,
  output logic             lms_rescale,
  output logic [6:0]       error_null,      // SA_ERROR's null of the last error trim
  output logic             check_enable,
  output logic             check_clear
);

  typedef enum logic [1:0] {SLICER_EVEN, SLICER_ODD, SLICER_ERROR} slicer_t;
  typedef enum logic [1:0] {TARGET_STRIM, TARGET_ETRIM, TARGET_OTRIM, TARGET_RTRIM} target_t;

  logic [15:0] state_words;
  logic [1:0]  part;                // slicer in turn within TRIM_SUM and RETRIM
  logic        renull;              // summing-node null that opens each RETRIM
  logic        freezing;            // LMS freezes its weights at the end of an ADAPT
  logic        searching;
  logic [6:0]  nulls [3];           // summing-node null code against each slicer
  logic        tracking;            // summing-node null between passes of an ADAPT
  logic        resuming;            // pipeline words after a track
  logic [3:0]  resume_words;
  logic [5:0]  track_start;         // summing-node code as the track began

  logic        trimming, adapting, retrimming, last_word, timed_out;
  logic [15:0] state_limit;
  slicer_t     slicer;
  target_t     target;
  logic [7:0]  decisions, votes;
  slicer_t     vote_slicer;         // slicer and sense of the votes, a clock late
  logic        vote_invert;
  logic [6:0]  search_high;
  logic        search_start, search_busy, search_done, search_fail;
  logic [6:0]  search_code;
  logic [6:0]  lowest, highest;
  logic [5:0]  middle;
  logic [7:0]  error_target;
  logic        track_due;
  logic [6:0]  track_low, track_high, search_low;
  logic signed [7:0] track_change, track_half;

  // WORD LIMITS
  function automatic logic used_up(input logic [15:0] count, input logic [15:0] limit);
    return {1'b0, count} + 17'd1 >= {1'b0, limit};
  endfunction

  assign retrimming = state == RETRIM || state == RETRIM2 || state == RETRIM3;
  assign adapting   = state == ADAPT || state == ADAPT2 || state == ADAPT3;
  assign trimming   = state == TRIM_SUM || state == TRIM_EVEN || state == TRIM_ODD
                   || state == TRIM_ERROR || retrimming;
  assign timed_out  = trimming && used_up(state_words, trim_timeout);

  // TRACKS
  // A track is due at each TRACK_WORDS of LMS, outside the words that the means average.
  assign track_due = adapting && !freezing && !tracking && !resuming
                  && state_words != '0 && state_words % 16'(TRACK_WORDS) == '0
                  && {1'b0, state_words} + 17'(AVERAGE_WORDS) < {1'b0, state_limit};

  assign track_low    = {1'b0, strim} >= 7'(TRACK_BELOW) ? {1'b0, strim} - 7'(TRACK_BELOW) : 7'd0;
  assign track_high   = {1'b0, strim} + 7'(TRACK_ABOVE) > STRIM_MAX
                      ? STRIM_MAX : {1'b0, strim} + 7'(TRACK_ABOVE);
  assign track_change = $signed({1'b0, search_code}) - $signed({2'b0, track_start});
  assign track_half   = (track_change + $signed({7'd0, track_change[7]})) >>> 1;

  always_comb begin
    case (state)
      BIAS_WAIT: state_limit = bias_words;
      ADAPT:     state_limit = adapt_words;
      ADAPT2:    state_limit = adapt2_words;
      ADAPT3:    state_limit = adapt3_words;
      default:   state_limit = '0;
    endcase
    last_word = (state == BIAS_WAIT || adapting) && used_up(state_words, state_limit);
  end

  // SEARCH TARGET
  always_comb begin
    case (state)
      TRIM_EVEN:  slicer = SLICER_EVEN;
      TRIM_ODD:   slicer = SLICER_ODD;
      TRIM_ERROR: slicer = SLICER_ERROR;
      default:    slicer = slicer_t'(part);
    endcase

    if (state == TRIM_SUM || renull || tracking) target = TARGET_STRIM;
    else                             target = target_t'(slicer + 2'd1);

    case (vote_slicer)
      SLICER_EVEN: for (int j = 0; j < 8; j++) decisions[j] = data[2 * j];
      SLICER_ODD:  for (int j = 0; j < 8; j++) decisions[j] = data[2 * j + 1];
      default:     decisions = errors;
    endcase
  end

  // A higher strim code raises the slicer input, while a higher slicer code
  // raises its threshold, so a decision of one asks for a lower strim code.
  // The selection is registered to keep the state decode off the search's vote count. It
  // changes only as a search starts, and every search settles for TRIM_SETTLE_WORDS first.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote_slicer <= SLICER_EVEN;
      vote_invert <= 1'b1;
    end else begin
      vote_slicer <= slicer;
      vote_invert <= target == TARGET_STRIM;
    end
  end

  assign votes        = vote_invert ? ~decisions : decisions;
  assign search_low   = tracking ? track_low : 7'd0;
  assign search_high  = tracking ? track_high : target == TARGET_STRIM ? STRIM_MAX : SLICER_MAX;
  assign search_start = (trimming || tracking) && !searching && !timed_out;

  rx_trim_search search (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (search_start),
    .cancel (!trimming && !tracking),
    .low    (search_low),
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
  // The means take the block ends of the last AVERAGE_WORDS of each ADAPT, or of the whole
  // state when it is shorter.
  assign lms_clear    = state == RESET;
  assign lms_enable   = state_words >= 16'(PIPELINE_WORDS)
                     && ((adapting && !freezing && !tracking && !resuming) || (state == DATA && track));
  assign lms_average  = adapting && !freezing
                     && {1'b0, state_words} + 17'(AVERAGE_WORDS) >= {1'b0, state_limit};
  assign check_enable = state == DATA && state_words >= 16'(PIPELINE_WORDS);
  assign check_clear  = state != DATA;

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      state_words <= '0;
      part        <= '0;
      renull      <= 1'b0;
      freezing    <= 1'b0;
      searching   <= 1'b0;
      tracking    <= 1'b0;
      resuming    <= 1'b0;
      resume_words <= '0;
      track_start <= '0;
      for (int i = 0; i < 3; i++) nulls[i] <= '0;
      error_null  <= '0;
      fail_cause  <= CAUSE_NONE;
      fail_state  <= '0;
      mute        <= 1'b1;
      strim       <= STRIM_ZERO;
      etrim       <= SLICER_ZERO;
      otrim       <= SLICER_ZERO;
      rtrim       <= SLICER_ZERO;
      lms_load    <= 1'b0;
      lms_resume  <= 1'b0;
      lms_freeze  <= 1'b0;
      lms_rescale <= 1'b0;
    end else begin
      lms_load    <= 1'b0;
      lms_resume  <= 1'b0;
      lms_freeze  <= 1'b0;
      lms_rescale <= 1'b0;
      if (state_words != 16'hFFFF && !tracking && !resuming) state_words <= state_words + 16'd1;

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
        freezing    <= 1'b0;
        searching   <= 1'b0;
        tracking    <= 1'b0;
        resuming    <= 1'b0;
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

          // Each RETRIM opens with the summing node's null again, because the trained weights
          // move the slicer input by more than a slicer's own range. There a null at a range
          // end is kept rather than failed, since the slicers take the rest and fail at their
          // own ends.
          TRIM_SUM, TRIM_EVEN, TRIM_ODD, TRIM_ERROR, RETRIM, RETRIM2, RETRIM3:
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
              if (slicer == SLICER_ERROR) begin
                rtrim      <= error_target[6:0];
                error_null <= search_code;
              end

              if (retrimming && part != 2'd2) begin
                part <= part + 2'd1;
              end else begin
                part        <= '0;
                state_words <= '0;
                case (state)
                  TRIM_EVEN:  state <= TRIM_ODD;
                  TRIM_ODD:   state <= TRIM_ERROR;
                  TRIM_ERROR: state <= ADAPT;
                  RETRIM:     state <= ADAPT2;
                  RETRIM2:    state <= ADAPT3;
                  default:    state <= DATA;
                endcase
                if (state == TRIM_ERROR) lms_load   <= 1'b1;
                if (retrimming)          lms_resume <= 1'b1;
                mute <= state == TRIM_EVEN || state == TRIM_ODD;
              end
            end
          end

          // At its last word an ADAPT stops LMS and waits while the weights are frozen at
          // their means, which takes a few dozen words of division. ADAPT2 also sets the level
          // used from the cursor's mean and scales every weight to it.
          //
          // A track holds the state's word count and LMS, mutes the input and searches the
          // summing-node code against SA_EVEN. The code then moves half the change found,
          // rounded toward where it was, and LMS resumes after the pipeline words.
          ADAPT, ADAPT2, ADAPT3:
          if (tracking) begin
            if (search_done) begin
              tracking     <= 1'b0;
              resuming     <= 1'b1;
              resume_words <= '0;
              mute         <= 1'b0;
              strim        <= 6'($signed({2'b0, track_start}) + track_half);
            end
          end else if (resuming) begin
            resume_words <= resume_words + 4'd1;
            if (resume_words == 4'(PIPELINE_WORDS - 1)) resuming <= 1'b0;
          end else if (track_due) begin
            tracking    <= 1'b1;
            track_start <= strim;
            mute        <= 1'b1;
          end else if (!freezing) begin
            if (last_word) begin
              freezing <= 1'b1;
              if (state == ADAPT2) lms_rescale <= 1'b1;
              else                 lms_freeze  <= 1'b1;
            end
          end else if (!lms_busy) begin
            freezing <= 1'b0;
            mute     <= 1'b1;
            if (cursor_lost) begin
              state      <= FAIL;
              fail_cause <= CAUSE_CURSOR_LOST;
              fail_state <= state;
            end else begin
              case (state)
                ADAPT:   state <= RETRIM;
                ADAPT2:  state <= RETRIM2;
                default: state <= RETRIM3;
              endcase
              state_words <= '0;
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
