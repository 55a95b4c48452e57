// Shared codes, register addresses and helper functions of the receiver logic.
package rx_pkg;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    RESET      = 4'd0,
    BIAS_WAIT  = 4'd1,
    TRIM_SUM   = 4'd2,
    TRIM_EVEN  = 4'd3,
    TRIM_ODD   = 4'd4,
    TRIM_ERROR = 4'd5,
    ADAPT      = 4'd6,
    RETRIM     = 4'd7,
    ADAPT2     = 4'd8,
    RETRIM2    = 4'd9,
    DATA       = 4'd10,
    ADAPT3     = 4'd11,
    RETRIM3    = 4'd12,
    FAIL       = 4'd15
  } state_t;

  // FAIL CAUSES
  localparam logic [3:0] CAUSE_NONE         = 4'd0;
  localparam logic [3:0] CAUSE_SUM_RANGE    = 4'd1;
  localparam logic [3:0] CAUSE_EVEN_RANGE   = 4'd2;
  localparam logic [3:0] CAUSE_ODD_RANGE    = 4'd3;
  localparam logic [3:0] CAUSE_ERROR_RANGE  = 4'd4;
  localparam logic [3:0] CAUSE_TARGET_RANGE = 4'd5;
  localparam logic [3:0] CAUSE_CURSOR_LOST  = 4'd6;
  localparam logic [3:0] CAUSE_TIMEOUT      = 4'd7;

  // REGISTER ADDRESSES
  localparam logic [5:0] ADDR_CTRL         = 6'h00;
  localparam logic [5:0] ADDR_DCODE        = 6'h01;
  localparam logic [5:0] ADDR_GCODE        = 6'h02;
  localparam logic [5:0] ADDR_DLEV         = 6'h03;
  localparam logic [5:0] ADDR_LMS_STEP     = 6'h04;
  localparam logic [5:0] ADDR_LEAK         = 6'h05;
  localparam logic [5:0] ADDR_WEIGHT0      = 6'h08;
  localparam logic [5:0] ADDR_WEIGHT4      = 6'h0C;
  localparam logic [5:0] ADDR_STRIM        = 6'h0D;
  localparam logic [5:0] ADDR_ETRIM        = 6'h0E;
  localparam logic [5:0] ADDR_OTRIM        = 6'h0F;
  localparam logic [5:0] ADDR_RTRIM        = 6'h10;
  localparam logic [5:0] ADDR_STATUS       = 6'h11;
  localparam logic [5:0] ADDR_PRBS_ERRORS  = 6'h12;
  localparam logic [5:0] ADDR_BIAS_WORDS   = 6'h13;
  localparam logic [5:0] ADDR_ADAPT_WORDS  = 6'h14;
  localparam logic [5:0] ADDR_ADAPT2_WORDS = 6'h15;
  localparam logic [5:0] ADDR_TRIM_TIMEOUT = 6'h16;
  localparam logic [5:0] ADDR_ADAPT3_WORDS = 6'h17;
  localparam logic [5:0] ADDR_DLEV_USED    = 6'h18;

  // RESET VALUES
  localparam logic [4:0]  DCODE_RESET        = 5'd15;   // tt, data/delay_codes.json
  localparam logic [2:0]  GCODE_RESET        = 3'd4;
  localparam logic [6:0]  DLEV_RESET         = 7'd20;   // about 46 mV above the null at tt
  localparam logic [9:0]  LMS_STEP_RESET     = 10'd64;
  localparam logic [7:0]  LEAK_RESET         = 8'd16;
  localparam logic [15:0] BIAS_WORDS_RESET   = 16'd3750;
  localparam logic [15:0] ADAPT_WORDS_RESET  = 16'd6000;
  localparam logic [15:0] ADAPT2_WORDS_RESET = 16'd8000;
  localparam logic [15:0] ADAPT3_WORDS_RESET = 16'd4000;
  localparam logic [15:0] TRIM_TIMEOUT_RESET = 16'd1024;

  // TRIM CODES
  localparam logic [5:0] STRIM_ZERO  = 6'd32;
  localparam logic [6:0] SLICER_ZERO = 7'd21;
  localparam logic [6:0] SLICER_MAX  = 7'd42;
  localparam logic [6:0] STRIM_MAX   = 7'd63;

  // Words from a code change to the first decision that sees it, with margin
  localparam int TRIM_SETTLE_WORDS = 8;

  // Words after the input is unmuted before its decisions are used
  localparam int PIPELINE_WORDS = 8;

  // SUMMING-NODE TRACKING IN ADAPT
  // Every TRACK_WORDS of LMS a short null of the summing node is made in a window around its
  // code, and the code moves half the change it finds, so that an offset which moves with the
  // weights cannot make the passes overshoot.
  localparam int TRACK_WORDS = 1024;
  localparam int TRACK_BELOW = 8;
  localparam int TRACK_ABOVE = 7;

  localparam logic signed [5:0] CURSOR_START = 6'sd16;
  localparam logic signed [5:0] WEIGHT_MAX   = 6'sd31;

  // LMS FREEZE AND TARGET LEVEL
  // A weight freezes at the mean of the block ends of the last AVERAGE_WORDS of its state,
  // which hold at most AVERAGE_BLOCKS of them.
  localparam int          AVERAGE_WORDS  = 2048;
  localparam logic [5:0]  AVERAGE_BLOCKS = 6'd32;
  localparam logic [4:0]  CURSOR_TARGET  = 5'd21;
  localparam logic [6:0]  DLEV_USED_MIN  = 7'd8;

  // HELPERS
  // Summed as a tree, to keep the count shallow on the slow corner's word paths
  function automatic logic [4:0] count_ones8(input logic [7:0] bits);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 2; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    return {2'd0, quads[0]} + {2'd0, quads[1]};
  endfunction

  function automatic logic [4:0] count_ones16(input logic [15:0] bits);
    return count_ones8(bits[7:0]) + count_ones8(bits[15:8]);
  endfunction

  // Bit 5 is the sign, bits 4..0 the magnitude
  function automatic logic [5:0] sign_magnitude(input logic signed [5:0] weight);
    return weight[5] ? {1'b1, 5'(-weight)} : {1'b0, weight[4:0]};
  endfunction

  // Next 16 bits of PRBS7 (x^7 + x^6 + 1), bit 0 first. The state holds the
  // last seven bits with the newest in bit 0, as the Python reference does.
  function automatic logic [15:0] prbs7_word(input logic [6:0] state);
    logic [6:0]  register;
    logic [15:0] bits;
    register = state;
    for (int i = 0; i < 16; i++) begin
      bits[i]  = register[6] ^ register[5];
      register = {register[5:0], bits[i]};
    end
    return bits;
  endfunction

  // The last seven bits of a word as a PRBS7 state
  function automatic logic [6:0] prbs7_state(input logic [15:0] bits);
    logic [6:0] state;
    for (int i = 0; i < 7; i++) state[i] = bits[15 - i];
    return state;
  endfunction

endpackage
