// Receiver logic: gearbox, sequencer, offset trims, LMS, PRBS checker and registers.
module rx_logic
  import rx_pkg::*;
(
  input  logic        ck1g25,
  input  logic        ck625,
  input  logic        rst_n,
  input  logic [7:0]  data_word,
  input  logic [3:0]  error_word,

  input  logic        reg_sel,
  input  logic        reg_enable,
  input  logic        reg_write,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  output logic [4:0]  dcode,
  output logic [2:0]  gcode,
  output logic        mute,
  output logic [5:0]  weight0,
  output logic [5:0]  weight1,
  output logic [5:0]  weight2,
  output logic [5:0]  weight3,
  output logic [5:0]  weight4,
  output logic [5:0]  strim,
  output logic [6:0]  etrim,
  output logic [6:0]  otrim,
  output logic [6:0]  rtrim,
  output logic [3:0]  state,
  output logic [3:0]  fail_cause
);

  logic            rst_fast_n, rst_word_n;
  logic [15:0]     data;
  logic [7:0]      errors;

  logic            enable, restart, track;
  logic [6:0]      dlev, dlev_used, error_null;
  logic [9:0]      lms_step;
  logic [7:0]      leak;
  logic [15:0]     bias_words, adapt_words, adapt2_words, adapt3_words, trim_timeout;

  state_t          sequencer_state;
  logic [3:0]      fail_state;
  logic            sequencer_mute;
  logic            lms_clear, lms_load, lms_resume, lms_enable;
  logic            lms_average, lms_freeze, lms_rescale, lms_busy, cursor_lost;
  logic            check_enable, check_clear;
  logic [4:0][5:0] weights, weight_codes;
  logic [15:0]     prbs_errors;

  // RESETS
  rx_reset_sync fast_reset (.clk(ck1g25), .rst_n(rst_n), .sync_rst_n(rst_fast_n));
  rx_reset_sync word_reset (.clk(ck625),  .rst_n(rst_n), .sync_rst_n(rst_word_n));

  // DATA PATH
  rx_gearbox gearbox (
    .ck1g25     (ck1g25),
    .ck625      (ck625),
    .rst_fast_n (rst_fast_n),
    .rst_n      (rst_word_n),
    .data_word  (data_word),
    .error_word (error_word),
    .data       (data),
    .errors     (errors)
  );

  rx_prbs_check prbs_checker (
    .clk          (ck625),
    .rst_n        (rst_word_n),
    .data         (data),
    .count_enable (check_enable),
    .clear        (check_clear),
    .error_count  (prbs_errors)
  );

  // TRAINING
  rx_sequencer sequencer (
    .clk          (ck625),
    .rst_n        (rst_word_n),
    .enable       (enable),
    .restart      (restart),
    .data         (data),
    .errors       (errors),
    .dlev         (dlev_used),
    .bias_words   (bias_words),
    .adapt_words  (adapt_words),
    .adapt2_words (adapt2_words),
    .adapt3_words (adapt3_words),
    .trim_timeout (trim_timeout),
    .track        (track),
    .lms_busy     (lms_busy),
    .cursor_lost  (cursor_lost),
    .state        (sequencer_state),
    .fail_cause   (fail_cause),
    .fail_state   (fail_state),
    .mute         (sequencer_mute),
    .strim        (strim),
    .etrim        (etrim),
    .otrim        (otrim),
    .rtrim        (rtrim),
    .lms_clear    (lms_clear),
    .lms_load     (lms_load),
    .lms_resume   (lms_resume),
    .lms_enable   (lms_enable),
    .lms_average  (lms_average),
    .lms_freeze   (lms_freeze),
    .lms_rescale  (lms_rescale),
    .error_null   (error_null),
    .check_enable (check_enable),
    .check_clear  (check_clear)
  );

  rx_lms lms (
    .clk         (ck625),
    .rst_n       (rst_word_n),
    .clear       (lms_clear),
    .load        (lms_load),
    .resume      (lms_resume),
    .enable      (lms_enable),
    .average     (lms_average),
    .freeze      (lms_freeze),
    .rescale     (lms_rescale),
    .data        (data),
    .errors      (errors),
    .step        (lms_step),
    .leak        (leak),
    .dlev        (dlev),
    .dlev_limit  (7'd127 - error_null),
    .weights     (weights),
    .dlev_used   (dlev_used),
    .cursor_lost (cursor_lost),
    .busy        (lms_busy)
  );

  assign state = sequencer_state;

  // WEIGHT OUTPUTS
  // Every tap runs at its code while muted, because the mute switch shorts the line ahead
  // of DCELL1 and tap 0. Mute and the weights leave through one register stage to stay
  // aligned.
  always_comb
    for (int k = 0; k < 5; k++) weight_codes[k] = sign_magnitude(weights[k]);

  always_ff @(posedge ck625 or negedge rst_word_n) begin
    if (!rst_word_n) begin
      mute    <= 1'b1;
      weight0 <= '0;
      weight1 <= '0;
      weight2 <= '0;
      weight3 <= '0;
      weight4 <= '0;
    end else begin
      mute    <= sequencer_mute;
      weight0 <= weight_codes[0];
      weight1 <= weight_codes[1];
      weight2 <= weight_codes[2];
      weight3 <= weight_codes[3];
      weight4 <= weight_codes[4];
    end
  end

  // REGISTERS
  rx_regs registers (
    .clk          (ck625),
    .rst_n        (rst_word_n),
    .reg_sel      (reg_sel),
    .reg_enable   (reg_enable),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .enable       (enable),
    .restart      (restart),
    .track        (track),
    .dcode        (dcode),
    .gcode        (gcode),
    .dlev         (dlev),
    .lms_step     (lms_step),
    .leak         (leak),
    .bias_words   (bias_words),
    .adapt_words  (adapt_words),
    .adapt2_words (adapt2_words),
    .adapt3_words (adapt3_words),
    .trim_timeout (trim_timeout),
    .weights      ({weight4, weight3, weight2, weight1, weight0}),
    .strim        (strim),
    .etrim        (etrim),
    .otrim        (otrim),
    .rtrim        (rtrim),
    .state        (sequencer_state),
    .fail_cause   (fail_cause),
    .fail_state   (fail_state),
    .prbs_errors  (prbs_errors),
    .dlev_used    (dlev_used)
  );

endmodule
