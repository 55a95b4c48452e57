// Trim sequence of rx_sequencer, run on tables of the decisions each code gives.
module trim_sequence;
  import rx_pkg::*;

  localparam int SLICERS      = 3;
  localparam int STRIM_CODES  = 64;
  localparam int SLICER_CODES = 43;
  localparam int ENTRIES      = SLICERS * 2 * STRIM_CODES * (1 + SLICER_CODES);
  localparam int WORD_LIMIT   = 16384;
  localparam logic [15:0] BIAS_WORDS  = 16'd16;
  localparam logic [15:0] ADAPT_WORDS = 16'd64;   // each ADAPT, weights held

  // TABLES
  // Of the 64 decisions weighed at a step, the number that come out one (slicer input above
  // its threshold). A summing-node search sees sum_ones, a slicer search slicer_ones.
  int sum_ones    [SLICERS][2][STRIM_CODES];
  int slicer_ones [SLICERS][2][STRIM_CODES][SLICER_CODES];

  // SEQUENCER
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] data;
  logic [7:0]  errors;
  logic [6:0]  dlev, level_used;
  logic        level_set = 1'b0;
  state_t      state;
  logic [3:0]  fail_cause, fail_state;
  logic        mute;
  logic [5:0]  strim;
  logic [6:0]  etrim, otrim, rtrim, error_null;
  logic        lms_clear, lms_load, lms_resume, lms_enable, check_enable, check_clear;
  logic        lms_average, lms_freeze, lms_rescale;

  rx_sequencer dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (1'b1),
    .restart      (1'b0),
    .data         (data),
    .errors       (errors),
    .dlev         (level_set ? level_used : dlev),
    .bias_words   (BIAS_WORDS),
    .adapt_words  (ADAPT_WORDS),
    .adapt2_words (ADAPT_WORDS),
    .adapt3_words (ADAPT_WORDS),
    .trim_timeout (TRIM_TIMEOUT_RESET),
    .track        (1'b0),
    .lms_busy     (lms_freeze || lms_rescale),
    .cursor_lost  (1'b0),                   // the cursor holds +16
    .state        (state),
    .fail_cause   (fail_cause),
    .fail_state   (fail_state),
    .mute         (mute),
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

  always #800 clk = ~clk;

  // DECISIONS
  // Word n of every eight carries its share of the count, so any eight words in a row carry
  // the whole count, whichever word the search starts weighing on.
  int   word_phase = 0;
  logic trained = 1'b0;             // the weights are on from ADAPT onward
  logic summing;
  int   ones [SLICERS];
  logic [7:0] bits [SLICERS];

  // The level used takes over from DLEV where the logic's LMS would set it, at the end of
  // ADAPT2.
  always @(posedge clk) begin
    word_phase <= (word_phase + 1) % 8;
    if (state == ADAPT) trained <= 1'b1;
    if (lms_rescale) level_set <= 1'b1;
  end

  function automatic logic [7:0] word_bits(int count, int phase);
    int share;
    share = ((phase + 1) * count) / 8 - (phase * count) / 8;
    for (int j = 0; j < 8; j++) word_bits[j] = j < share;
  endfunction

  always_comb begin
    int codes [SLICERS];
    codes = '{int'(etrim), int'(otrim), int'(rtrim)};
    summing = dut.search_high == STRIM_MAX;
    for (int slicer = 0; slicer < SLICERS; slicer++) begin
      if (summing)
        ones[slicer] = sum_ones[slicer][trained][strim];
      else if (codes[slicer] < SLICER_CODES)
        ones[slicer] = slicer_ones[slicer][trained][strim][codes[slicer]];
      else
        ones[slicer] = 0;                 // rtrim at its target, outside any search
      bits[slicer] = word_bits(ones[slicer], word_phase);
    end
    for (int j = 0; j < 8; j++) begin
      data[2 * j]     = bits[0][j];
      data[2 * j + 1] = bits[1][j];
    end
    errors = bits[2];
  end

  // SEARCH RECORD
  string weighed = "";
  int    weighs = 0;
  int    searches = 0;

  always @(posedge clk) begin
    // last word of a step's count (phase COUNT), where total holds every vote of the step
    if (int'(dut.search.phase) == 2 && dut.search.words == 4'd7) begin
      weighed = {weighed, $sformatf(" %0d:%0d", dut.search.code, dut.search.total)};
      weighs++;
    end
    if (dut.search.done) begin
      $display("search %0d %s %0d %0d %0d %0d %0d %0d %0d %0d %0d%s", searches, state.name(),
               int'(dut.slicer), dut.search_high == STRIM_MAX, dut.search.code, dut.search.fail,
               strim, etrim, otrim, rtrim, weighs, weighed);
      searches++;
      weighed = "";
      weighs = 0;
    end
  end

  state_t last_state = RESET;

  always @(posedge clk) if (state != last_state) begin
    $display("state %s %0d %0d %0d %0d", state.name(), strim, etrim, otrim, rtrim);
    last_state = state;
  end

  // TABLE FILE
  // One entry a line: kind (0 summing node, 1 slicer), slicer, trained, strim, slicer code
  // (21 for the summing node), ones. Every entry must be given exactly once.
  task automatic read_tables(string path);
    int    handle, kind, slicer, on, code, trim, count, fields, line_number, given;
    string line;
    bit    seen [SLICERS][2][STRIM_CODES][1 + SLICER_CODES];

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "trim_sequence: cannot read %s", path);
    line_number = 0;
    given = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      // A line must read back as it was written, so trailing or partial fields fail.
      fields = $sscanf(line, "%d %d %d %d %d %d", kind, slicer, on, trim, code, count);
      if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
      if (fields != 6
          || line != $sformatf("%0d %0d %0d %0d %0d %0d", kind, slicer, on, trim, code, count))
        $fatal(1, "trim_sequence: %s:%0d is not six numbers", path, line_number);
      if (kind < 0 || kind > 1 || slicer < 0 || slicer >= SLICERS || on < 0 || on > 1
          || trim < 0 || trim >= STRIM_CODES || code < 0 || code >= SLICER_CODES
          || (kind == 0 && code != int'(SLICER_ZERO)) || count < 0 || count > 64)
        $fatal(1, "trim_sequence: %s:%0d is out of range", path, line_number);
      if (seen[slicer][on][trim][kind == 0 ? SLICER_CODES : code])
        $fatal(1, "trim_sequence: %s:%0d repeats an entry", path, line_number);
      seen[slicer][on][trim][kind == 0 ? SLICER_CODES : code] = 1'b1;
      if (kind == 0) sum_ones[slicer][on][trim] = count;
      else           slicer_ones[slicer][on][trim][code] = count;
      given++;
    end
    $fclose(handle);
    if (given != ENTRIES)
      $fatal(1, "trim_sequence: %s holds %0d entries, expected %0d", path, given, ENTRIES);
  endtask

  // RUN
  initial begin
    string  path;
    int     value, words;
    state_t failed_in;

    if (!$value$plusargs("tables=%s", path)) $fatal(1, "trim_sequence: +tables=FILE is required");
    if (!$value$plusargs("dlev=%d", value)) $fatal(1, "trim_sequence: +dlev=N is required");
    if (value < 0 || value > 127) $fatal(1, "trim_sequence: dlev %0d is not a 7-bit code", value);
    dlev = 7'(value);
    level_used = dlev;
    if ($value$plusargs("level=%d", value)) begin
      if (value < 0 || value > 127) $fatal(1, "trim_sequence: level %0d is not a 7-bit code", value);
      level_used = 7'(value);
    end
    read_tables(path);

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    words = 0;
    while (state != DATA && state != FAIL) begin
      @(negedge clk);
      words++;
      if (words > WORD_LIMIT) $fatal(1, "trim_sequence: no DATA or FAIL after %0d words", words);
    end
    failed_in = state_t'(fail_state);
    $display("result %s %s %0d %0d %0d %0d %0d %0d", state.name(), failed_in.name(),
             fail_cause, strim, etrim, otrim, rtrim, words);
    $display("end");
    $finish;
  end

endmodule
