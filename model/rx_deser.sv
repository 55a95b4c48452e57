// Deserialiser: 1:8 data, 1:4 error, ck1g25 and ck625, words launched on the falling edge.
module rx_deser (
  input  logic        tick,
  input  longint      sample_index,
  input  real         cursor_s,
  input  logic        even_decision,
  input  longint      even_symbol,
  input  logic        even_strobe,
  input  logic        odd_decision,
  input  longint      odd_symbol,
  input  logic        odd_strobe,
  input  logic        error_decision,
  input  longint      error_symbol,
  input  logic        error_strobe,
  output logic        ck1g25,
  output logic        ck625,
  output logic [7:0]  data_word,   // data0 earliest
  output logic [3:0]  error_word   // error k taken with data 2k
);
  import rx_params::*;

  // The divider chain puts the falling edge of ck1g25 two UI after the sampling
  // instant of the last bit of a word, so every decision of the word is in.
  localparam real LATENCY_UI = 2.0;

  logic [7:0] data_next, data_done;
  logic [3:0] error_next, error_done;
  longint word;                    // word being launched
  int stage;                       // 0 before the falling edge, 1 before launch, 2 before rising

  function automatic real falling_edge(longint index);
    return (8 * index + 7 + LATENCY_UI) * UI + cursor_s;
  endfunction

  initial begin
    ck1g25 = 1;
    ck625 = 0;
    data_word = 0;
    error_word = 0;
    data_next = 0;
    error_next = 0;
    data_done = 0;
    error_done = 0;
    word = 0;
    stage = 0;
  end

  // COLLECT
  always_ff @(edge tick) begin
    if (even_strobe) data_next[3'(even_symbol % 8)] <= even_decision;
    if (odd_strobe) data_next[3'(odd_symbol % 8)] <= odd_decision;
    if (error_strobe) error_next[2'((error_symbol % 8) / 2)] <= error_decision;
    if (odd_strobe && odd_symbol % 8 == 7) begin
      data_done <= {odd_decision, data_next[6:0]};
      error_done <= error_next;
    end
  end

  // CLOCKS AND LAUNCH
  always_ff @(edge tick) begin
    automatic real now = sample_index * sample_s;
    automatic int step = stage;
    if (loaded) begin
      if (step == 0 && now >= falling_edge(word)) begin
        ck1g25 <= 0;
        step = 1;
      end
      if (step == 1 && now >= falling_edge(word) + deser_launch_s) begin
        data_word <= data_done;
        error_word <= error_done;
        ck625 <= (word % 2 == 0);
        step = 2;
      end
      if (step == 2 && now >= falling_edge(word) + 4 * UI) begin
        ck1g25 <= 1;
        word <= word + 1;
        step = 0;
      end
      stage <= step;
    end
  end

endmodule
