`timescale 1ps/1ps

// Whole logic around a UI-level stand-in of the lane.
module tb_rx_logic;
  import rx_pkg::*;

  localparam int FAST_PS = 800;
  localparam int LAUNCH_PS = 10;
  localparam int PULSE_FIRST = -2;
  localparam int PULSE_LAST = 6;
  localparam int HISTORY = 6;

  // LANE SETTINGS
  real tap_gain = 2.0e-3 * 1.0e3 / 31.0;      // V/V a code, 2 mS into 1 kohm
  real strim_step = 2.34e-3;
  real slicer_step = 1.9e-3;
  real noise_rms = 0.5e-3;
  real sum_offset, even_offset, odd_offset, error_offset;
  real line_offset [1:4];
  real line_scale;
  real pulse [PULSE_FIRST:PULSE_LAST];

  logic ck1g25 = 1'b0, ck625 = 1'b0, rst_n = 1'b0;
  logic [7:0] data_word = '0;
  logic [3:0] error_word = '0;
  logic reg_sel = 1'b0, reg_enable = 1'b0, reg_write = 1'b0;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic [4:0] dcode;
  logic [2:0] gcode;
  logic mute;
  logic [5:0] weight0, weight1, weight2, weight3, weight4, strim;
  logic [6:0] etrim, otrim, rtrim;
  logic [3:0] state, fail_cause;

  rx_logic dut (.*);

  // CLOCKS
  always #(FAST_PS / 2) ck1g25 = ~ck1g25;
  always @(negedge ck1g25) #(LAUNCH_PS) ck625 = ~ck625;

  // SYMBOLS
  // history[j] holds a[n + 1 - j], so tap k sees the sum of history[j] * pulse[2j - k]
  logic [6:0] prbs = 7'h7F;
  real history [0:HISTORY-1];
  int seed = 11;

  function automatic real signed_code(input logic [5:0] code);
    return code[5] ? -real'(code[4:0]) : real'(code[4:0]);
  endfunction

  function automatic real line(input int k);
    real total = 0.0;
    for (int j = 0; j < HISTORY; j++)
      if (2 * j - k >= PULSE_FIRST && 2 * j - k <= PULSE_LAST)
        total += history[j] * pulse[2 * j - k];
    return total;
  endfunction

  // Mute shorts the line ahead of tap 0 and the delay line, whose offsets stay
  task automatic decide(input int parity, output logic data_bit, output logic error_bit);
    real y;
    y = signed_code(weight0) * (mute ? 0.0 : line(0))
      + signed_code(weight1) * ((mute ? 0.0 : line(1)) + line_offset[1])
      + signed_code(weight2) * ((mute ? 0.0 : line(2)) + line_offset[2])
      + signed_code(weight3) * ((mute ? 0.0 : line(3)) + line_offset[3])
      + signed_code(weight4) * ((mute ? 0.0 : line(4)) + line_offset[4]);
    y = tap_gain * y + sum_offset + (real'(strim) - 32.0) * strim_step;
    y += noise_rms * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    if (parity == 0) data_bit = y > even_offset + (real'(etrim) - 21.0) * slicer_step;
    else             data_bit = y > odd_offset + (real'(otrim) - 21.0) * slicer_step;
    error_bit = y > error_offset + (real'(rtrim) - 21.0) * slicer_step;
  endtask

  always @(negedge ck1g25) begin
    logic [7:0] word;
    logic [3:0] error;
    logic data_bit, error_bit;
    for (int i = 0; i < 8; i++) begin
      for (int j = HISTORY - 1; j > 0; j--) history[j] = history[j - 1];
      history[0] = (prbs[6] ^ prbs[5]) ? 1.0 : -1.0;
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
      decide(i % 2, data_bit, error_bit);
      word[i] = data_bit;
      if (i % 2 == 0) error[i / 2] = error_bit;
    end
    #(LAUNCH_PS);
    data_word  = word;
    error_word = error;
  end

  // REGISTER PORT
  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(posedge ck625) #100;
    reg_sel = 1'b1; reg_write = 1'b1; reg_addr = address; reg_wdata = value;
    @(posedge ck625) #100;
    reg_enable = 1'b1;
    @(posedge ck625) #100;
    reg_sel = 1'b0; reg_enable = 1'b0; reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(posedge ck625) #100;
    reg_sel = 1'b1; reg_write = 1'b0; reg_addr = address;
    @(posedge ck625) #100;
    reg_enable = 1'b1;
    @(posedge ck625) #100;
    value = reg_rdata;
    reg_sel = 1'b0; reg_enable = 1'b0;
  endtask

  // RUN
  int words, bias_words, adapt_words, adapt2_words, adapt3_words, track, limit, trace;
  int data_changes;
  logic [15:0] value, control, level;
  logic [29:0] data_weights;
  logic [6:0] first_trims [4];
  logic first_seen = 1'b0;

  // TRACKS IN ADAPT
  // A track's move must be half the change its search found, truncated toward the start, and
  // its search must stay inside the window around the start.
  int tracks = 0, track_words = 0, longest_track = 0, track_faults = 0, track_moves = 0;
  int found, expected;
  logic [6:0] window_low, window_high;
  logic [5:0] start_code;

  always @(posedge ck625) begin
    if (dut.sequencer.tracking) begin
      if (track_words == 0) begin
        tracks++;
        start_code  = dut.sequencer.track_start;
        window_low  = start_code >= 6'd8 ? 7'(start_code) - 7'd8 : 7'd0;
        window_high = start_code <= 6'd56 ? 7'(start_code) + 7'd7 : 7'd63;
      end
      track_words++;
      if (dut.sequencer.search_busy
          && (7'(strim) < window_low || 7'(strim) > window_high)) track_faults++;
      if (dut.sequencer.search_done) begin
        found = int'(dut.sequencer.search_code);
        expected = int'(start_code) + (found - int'(start_code)) / 2;
        @(posedge ck625);
        if (int'(strim) != expected) track_faults++;
        if (int'(strim) != int'(start_code)) track_moves++;
      end
    end else if (track_words != 0) begin
      if (track_words > longest_track) longest_track = track_words;
      track_words = 0;
    end
  end

  // Trims as ADAPT starts, before any weight acts on the line offsets
  always @(posedge ck625)
    if (state == ADAPT && !first_seen) begin
      first_seen = 1'b1;
      first_trims[0] = 7'(strim);
      first_trims[1] = etrim;
      first_trims[2] = otrim;
      first_trims[3] = rtrim;
    end

  initial begin
    for (int j = 0; j < HISTORY; j++) history[j] = 0.0;
    pulse[-2] = 0.010; pulse[-1] = 0.035; pulse[0] = 0.060; pulse[1] = 0.050;
    pulse[2] = 0.030; pulse[3] = 0.018; pulse[4] = 0.010; pulse[5] = 0.005; pulse[6] = 0.002;
    if (!$value$plusargs("line_scale=%f", line_scale)) line_scale = 1.0;
    line_offset[1] = 3.0e-3 * line_scale; line_offset[2] = -2.0e-3 * line_scale;
    line_offset[3] = 4.0e-3 * line_scale; line_offset[4] = -1.0e-3 * line_scale;
    if (!$value$plusargs("sum_offset=%f", sum_offset)) sum_offset = 20.0e-3;
    if (!$value$plusargs("even_offset=%f", even_offset)) even_offset = 8.0e-3;
    if (!$value$plusargs("odd_offset=%f", odd_offset)) odd_offset = -12.0e-3;
    if (!$value$plusargs("error_offset=%f", error_offset)) error_offset = 5.0e-3;
    if (!$value$plusargs("bias_words=%d", bias_words)) bias_words = 200;
    if (!$value$plusargs("adapt_words=%d", adapt_words)) adapt_words = 6000;
    if (!$value$plusargs("adapt2_words=%d", adapt2_words)) adapt2_words = 2000;
    if (!$value$plusargs("adapt3_words=%d", adapt3_words)) adapt3_words = 2000;
    if (!$value$plusargs("track=%d", track)) track = 0;
    if (!$value$plusargs("trace=%d", trace)) trace = 0;
    limit = bias_words + adapt_words + adapt2_words + adapt3_words + 4000;

    #(3 * FAST_PS + 123) rst_n = 1'b1;
    write_register(ADDR_BIAS_WORDS, 16'(bias_words));
    write_register(ADDR_ADAPT_WORDS, 16'(adapt_words));
    write_register(ADDR_ADAPT2_WORDS, 16'(adapt2_words));
    write_register(ADDR_ADAPT3_WORDS, 16'(adapt3_words));
    write_register(ADDR_CTRL, track != 0 ? 16'h0007 : 16'h0003);

    words = 0;
    while (state != DATA && state != FAIL && words < limit) begin
      @(posedge ck625);
      words++;
      if (trace != 0 && words % 500 == 0)
        $display("word %0d state %0d weights %0d %0d %0d %0d %0d trims %0d %0d %0d %0d", words, state,
                 signed_code(weight0), signed_code(weight1), signed_code(weight2),
                 signed_code(weight3), signed_code(weight4), strim, etrim, otrim, rtrim);
    end

    // Weight changes in DATA, which only tracking allows
    data_weights = {weight0, weight1, weight2, weight3, weight4};
    data_changes = 0;
    repeat (2000) begin
      @(posedge ck625);
      if ({weight0, weight1, weight2, weight3, weight4} != data_weights) data_changes++;
      data_weights = {weight0, weight1, weight2, weight3, weight4};
    end

    read_register(ADDR_PRBS_ERRORS, value);
    read_register(ADDR_CTRL, control);
    read_register(ADDR_DLEV_USED, level);
    $display("final_state = %0d", state);
    $display("fail_cause = %0d", fail_cause);
    $display("words_to_data = %0d", words);
    $display("prbs_errors = %0d", value);
    $display("control = %0d", control);
    $display("dlev_used = %0d", level);
    $display("data_weight_changes = %0d", data_changes);
    $display("weight0 = %0d", int'(signed_code(weight0)));
    $display("weight1 = %0d", int'(signed_code(weight1)));
    $display("weight2 = %0d", int'(signed_code(weight2)));
    $display("weight3 = %0d", int'(signed_code(weight3)));
    $display("weight4 = %0d", int'(signed_code(weight4)));
    $display("strim = %0d", strim);
    $display("etrim = %0d", etrim);
    $display("otrim = %0d", otrim);
    $display("rtrim = %0d", rtrim);
    $display("first_strim = %0d", first_seen ? first_trims[0] : -1);
    $display("first_etrim = %0d", first_seen ? first_trims[1] : -1);
    $display("first_otrim = %0d", first_seen ? first_trims[2] : -1);
    $display("first_rtrim = %0d", first_seen ? first_trims[3] : -1);
    $display("tracks = %0d", tracks);
    $display("longest_track = %0d", longest_track);
    $display("track_faults = %0d", track_faults);
    $display("track_moves = %0d", track_moves);
    $finish;
  end

endmodule
