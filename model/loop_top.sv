// Harness of the model, trained by the receiver logic or held at fixed codes.
module loop_top;
  timeunit 1ps;
  timeprecision 1fs;

  localparam logic [5:0] ADDR_CTRL = 6'h00;
  localparam logic [5:0] ADDR_DCODE = 6'h01;
  localparam logic [5:0] ADDR_GCODE = 6'h02;
  localparam logic [5:0] ADDR_DLEV = 6'h03;
  localparam logic [5:0] ADDR_PRBS_ERRORS = 6'h12;
  localparam logic [5:0] ADDR_ADAPT_WORDS = 6'h14;
  localparam logic [5:0] ADDR_ADAPT2_WORDS = 6'h15;
  localparam logic [5:0] ADDR_ADAPT3_WORDS = 6'h17;
  localparam logic [5:0] ADDR_DLEV_USED = 6'h18;
  localparam logic [15:0] CTRL_TRACK = 16'h0005;   // enable, LMS left running in DATA
  localparam logic [3:0] DATA = 4'd10;
  localparam logic [3:0] FAIL = 4'd15;
  localparam int SETTLE_LIMIT_WORDS = 31250;
  localparam int RAIL_WORDS = 1024;   // words a weight may sit at a range end in DATA

  // PLUSARGS
  string mode = "loop";               // loop, or open at the codes given as plusargs
  int total_words = 40000;
  int open_ui = 210;
  int dcode_arg = -1;
  int gcode_arg = -1;
  int dlev_arg = -1;
  int track_arg = 0;
  int adapt_args [3] = '{-1, -1, -1};   // words of ADAPT, ADAPT2 and ADAPT3 to write
  string trace_file, wave_file;
  int trace, wave;

  // NETS
  logic rst_n = 0;
  logic ck1g25, ck625;
  logic [7:0] data_word;
  logic [3:0] error_word;
  real slicer_v;
  logic reg_sel = 0, reg_enable = 0, reg_write = 0;
  logic [5:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic [15:0] reg_rdata;
  logic [4:0] dcode;
  logic [2:0] gcode;
  logic mute;
  logic [5:0] weight0, weight1, weight2, weight3, weight4;
  logic [5:0] strim;
  logic [6:0] etrim, otrim, rtrim;
  logic [3:0] state, fail_cause;

  bit open_loop = 0;
  logic [5:0] fixed_weights [0:4];
  logic [5:0] fixed_strim = 32;
  logic [6:0] fixed_etrim = 21, fixed_otrim = 21, fixed_rtrim = 21;

  rx_model model (
    .dcode, .gcode,
    .mute(open_loop ? 1'b0 : mute),
    .weight0(open_loop ? fixed_weights[0] : weight0),
    .weight1(open_loop ? fixed_weights[1] : weight1),
    .weight2(open_loop ? fixed_weights[2] : weight2),
    .weight3(open_loop ? fixed_weights[3] : weight3),
    .weight4(open_loop ? fixed_weights[4] : weight4),
    .strim(open_loop ? fixed_strim : strim),
    .etrim(open_loop ? fixed_etrim : etrim),
    .otrim(open_loop ? fixed_otrim : otrim),
    .rtrim(open_loop ? fixed_rtrim : rtrim),
    .ck1g25, .ck625, .data_word, .error_word, .slicer_v);

  rx_logic logic_block (
    .ck1g25, .ck625, .rst_n, .data_word, .error_word,
    .reg_sel, .reg_enable, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .dcode, .gcode, .mute, .weight0, .weight1, .weight2, .weight3, .weight4,
    .strim, .etrim, .otrim, .rtrim, .state, .fail_cause);

  function automatic int signed_code(logic [5:0] weight);
    return weight[5] ? -int'(weight[4:0]) : int'(weight[4:0]);
  endfunction

  function automatic logic [5:0] sign_magnitude(int code);
    if (code < -31 || code > 31) $fatal(1, "loop_top: weight %0d out of range", code);
    return code < 0 ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};
  endfunction

  // REGISTER PORT
  // Setup and access phases are driven on the falling edge of ck625.
  task automatic register_write(logic [5:0] address, logic [15:0] value);
    @(negedge ck625);
    reg_sel = 1;
    reg_enable = 0;
    reg_write = 1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge ck625) reg_enable = 1;
    @(negedge ck625);
    reg_sel = 0;
    reg_enable = 0;
    reg_write = 0;
  endtask

  task automatic register_read(logic [5:0] address, output logic [15:0] value);
    @(negedge ck625);
    reg_sel = 1;
    reg_enable = 0;
    reg_write = 0;
    reg_addr = address;
    @(negedge ck625);
    reg_enable = 1;
    value = reg_rdata;
    @(negedge ck625);
    reg_sel = 0;
    reg_enable = 0;
  endtask

  // SET-UP
  logic [15:0] prbs_errors = 0;
  logic [15:0] dlev_used = 0;

  initial begin
    void'($value$plusargs("mode=%s", mode));
    if (mode != "loop" && mode != "open") $fatal(1, "loop_top: unknown +mode=%s", mode);
    open_loop = (mode == "open");

    if (open_loop) begin
      int value;
      for (int k = 0; k < 5; k++) begin
        string name;
        value = 0;
        $sformat(name, "w%0d=%%d", k);
        void'($value$plusargs(name, value));
        fixed_weights[k] = sign_magnitude(value);
      end
      if ($value$plusargs("strim=%d", value)) fixed_strim = 6'(value);
      if ($value$plusargs("etrim=%d", value)) fixed_etrim = 7'(value);
      if ($value$plusargs("otrim=%d", value)) fixed_otrim = 7'(value);
      if ($value$plusargs("rtrim=%d", value)) fixed_rtrim = 7'(value);
      void'($value$plusargs("ui=%d", open_ui));
      if (!$value$plusargs("wave=%s", wave_file)) $fatal(1, "loop_top: +wave=FILE is required");
      wave = $fopen(wave_file, "w");
      if (wave == 0) $fatal(1, "loop_top: cannot write %s", wave_file);
    end

    else begin
      void'($value$plusargs("words=%d", total_words));
      void'($value$plusargs("dcode=%d", dcode_arg));
      void'($value$plusargs("gcode=%d", gcode_arg));
      void'($value$plusargs("dlev=%d", dlev_arg));
      void'($value$plusargs("track=%d", track_arg));
      void'($value$plusargs("adapt_words=%d", adapt_args[0]));
      void'($value$plusargs("adapt2_words=%d", adapt_args[1]));
      void'($value$plusargs("adapt3_words=%d", adapt_args[2]));
      if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "loop_top: +trace=FILE is required");
      if (dcode_arg < 0 || gcode_arg < 0) $fatal(1, "loop_top: +dcode and +gcode are required");
      trace = $fopen(trace_file, "w");
      if (trace == 0) $fatal(1, "loop_top: cannot write %s", trace_file);
      $fwrite(trace, "word state cause w0 w1 w2 w3 w4 strim etrim otrim rtrim prbs_errors mute level\n");

      // Reset is released before the first word clock, so word 1 is the first after release.
      #1000 rst_n = 1;

      repeat (4) @(posedge ck625);
      register_write(ADDR_DCODE, 16'(dcode_arg));
      register_write(ADDR_GCODE, 16'(gcode_arg));
      if (dlev_arg >= 0) register_write(ADDR_DLEV, 16'(dlev_arg));
      if (track_arg != 0) register_write(ADDR_CTRL, CTRL_TRACK);
      if (adapt_args[0] >= 0) register_write(ADDR_ADAPT_WORDS, 16'(adapt_args[0]));
      if (adapt_args[1] >= 0) register_write(ADDR_ADAPT2_WORDS, 16'(adapt_args[1]));
      if (adapt_args[2] >= 0) register_write(ADDR_ADAPT3_WORDS, 16'(adapt_args[2]));

      forever begin
        register_read(ADDR_PRBS_ERRORS, prbs_errors);
        register_read(ADDR_DLEV_USED, dlev_used);
      end
    end
  end

  // WAVEFORM IN OPEN LOOP
  always @(edge model.tick) if (open_loop) begin
    $fwrite(wave, "%.6e %.9e\n", model.sample_index * rx_params::sample_s, slicer_v);
    if (model.sample_index >= longint'(open_ui) * rx_params::samples_per_ui) begin
      $fclose(wave);
      $finish;
    end
  end

  // TRACE AND LOOP CHECKS
  int word = 0;
  int railed_words = 0;
  bit reached_data = 0;

  always @(negedge ck625) if (rst_n && !open_loop) begin
    word++;
    $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", word, state,
            fail_cause, signed_code(weight0), signed_code(weight1), signed_code(weight2),
            signed_code(weight3), signed_code(weight4), strim, etrim, otrim, rtrim,
            prbs_errors, mute, dlev_used);

    if (word == 64)
      assert (dcode == 5'(dcode_arg) && gcode == 3'(gcode_arg))
        else $error("loop_top: dcode %0d gcode %0d after writing %0d and %0d", dcode, gcode,
                    dcode_arg, gcode_arg);

    if (state == DATA) reached_data = 1;
    assert (state != FAIL) else $error("loop_top: FAIL with cause %0d at word %0d", fail_cause, word);
    if (word == SETTLE_LIMIT_WORDS)
      assert (reached_data) else $error("loop_top: no DATA by word %0d", word);

    if (state == DATA && (weight0[4:0] == 31 || weight1[4:0] == 31 || weight2[4:0] == 31
                          || weight3[4:0] == 31 || weight4[4:0] == 31))
      railed_words++;
    else
      railed_words = 0;
    assert (railed_words != RAIL_WORDS)
      else $error("loop_top: a weight has sat at a range end for %0d words in DATA", RAIL_WORDS);

    if (word == total_words) begin
      $fclose(trace);
      $finish;
    end
  end

endmodule
