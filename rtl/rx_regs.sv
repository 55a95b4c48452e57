// Register block on an APB-like port.
module rx_regs
  import rx_pkg::*;
(
  input  logic            clk,
  input  logic            rst_n,
  input  logic            reg_sel,
  input  logic            reg_enable,
  input  logic            reg_write,
  input  logic [5:0]      reg_addr,
  input  logic [15:0]     reg_wdata,
  output logic [15:0]     reg_rdata,

  // SETTINGS
  output logic            enable,
  output logic            restart,     // one cycle
  output logic            track,
  output logic [4:0]      dcode,
  output logic [2:0]      gcode,
  output logic [6:0]      dlev,
  output logic [9:0]      lms_step,
  output logic [7:0]      leak,
  output logic [15:0]     bias_words,
  output logic [15:0]     adapt_words,
  output logic [15:0]     adapt2_words,
  output logic [15:0]     adapt3_words,
  output logic [15:0]     trim_timeout,

  // STATUS
  input  logic [4:0][5:0] weights,     // sign-magnitude
  input  logic [5:0]      strim,
  input  logic [6:0]      etrim,
  input  logic [6:0]      otrim,
  input  logic [6:0]      rtrim,
  input  logic [3:0]      state,
  input  logic [3:0]      fail_cause,
  input  logic [3:0]      fail_state,
  input  logic [15:0]     prbs_errors,
  input  logic [6:0]      dlev_used
);

  logic        write, read;
  logic [15:0] read_value;

  // Writes take effect in the access phase, and read data is registered in
  // the setup phase so that it is valid throughout the access phase.
  assign write = reg_sel && reg_enable && reg_write;
  assign read  = reg_sel && !reg_enable && !reg_write;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b1;
      restart      <= 1'b0;
      track        <= 1'b0;
      dcode        <= DCODE_RESET;
      gcode        <= GCODE_RESET;
      dlev         <= DLEV_RESET;
      lms_step     <= LMS_STEP_RESET;
      leak         <= LEAK_RESET;
      bias_words   <= BIAS_WORDS_RESET;
      adapt_words  <= ADAPT_WORDS_RESET;
      adapt2_words <= ADAPT2_WORDS_RESET;
      adapt3_words <= ADAPT3_WORDS_RESET;
      trim_timeout <= TRIM_TIMEOUT_RESET;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable  <= reg_wdata[0];
            restart <= reg_wdata[1];
            track   <= reg_wdata[2];
          end
          ADDR_DCODE:        dcode        <= reg_wdata[4:0];
          ADDR_GCODE:        gcode        <= reg_wdata[2:0];
          ADDR_DLEV:         dlev         <= reg_wdata[6:0];
          ADDR_LMS_STEP:     lms_step     <= reg_wdata[9:0];
          ADDR_LEAK:         leak         <= reg_wdata[7:0];
          ADDR_BIAS_WORDS:   bias_words   <= reg_wdata;
          ADDR_ADAPT_WORDS:  adapt_words  <= reg_wdata;
          ADDR_ADAPT2_WORDS: adapt2_words <= reg_wdata;
          ADDR_ADAPT3_WORDS: adapt3_words <= reg_wdata;
          ADDR_TRIM_TIMEOUT: trim_timeout <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    read_value = '0;
    case (reg_addr)
      ADDR_CTRL:         read_value = {13'd0, track, 1'b0, enable};
      ADDR_DCODE:        read_value = {11'd0, dcode};
      ADDR_GCODE:        read_value = {13'd0, gcode};
      ADDR_DLEV:         read_value = {9'd0, dlev};
      ADDR_LMS_STEP:     read_value = {6'd0, lms_step};
      ADDR_LEAK:         read_value = {8'd0, leak};
      ADDR_STRIM:        read_value = {10'd0, strim};
      ADDR_ETRIM:        read_value = {9'd0, etrim};
      ADDR_OTRIM:        read_value = {9'd0, otrim};
      ADDR_RTRIM:        read_value = {9'd0, rtrim};
      ADDR_STATUS:       read_value = {4'd0, fail_state, fail_cause, state};
      ADDR_PRBS_ERRORS:  read_value = prbs_errors;
      ADDR_BIAS_WORDS:   read_value = bias_words;
      ADDR_ADAPT_WORDS:  read_value = adapt_words;
      ADDR_ADAPT2_WORDS: read_value = adapt2_words;
      ADDR_ADAPT3_WORDS: read_value = adapt3_words;
      ADDR_TRIM_TIMEOUT: read_value = trim_timeout;
      ADDR_DLEV_USED:    read_value = {9'd0, dlev_used};
      default:
        if (reg_addr >= ADDR_WEIGHT0 && reg_addr <= ADDR_WEIGHT4)
          read_value = {10'd0, weights[3'(reg_addr - ADDR_WEIGHT0)]};
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    reg_rdata <= '0;
    else if (read) reg_rdata <= read_value;
  end

endmodule
