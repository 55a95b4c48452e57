import argparse
import sys
from pathlib import Path

from loctapline import rtl

WORDS_AFTER_RESET = 400

BENCH = """`timescale 1ps/1ps
module tb_reset;
  localparam int FAST_PS = 800;
  localparam int LAUNCH_PS = 12;

  logic ck1g25 = 1'b0, ck625 = 1'b0, rst_n = 1'b1;
  logic [7:0] data_word = '0;
  logic [3:0] error_word = '0;
  logic reg_sel = 1'b0, reg_enable = 1'b0, reg_write = 1'b0;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [4:0] dcode;
  logic [2:0] gcode;
  logic mute;
  logic [5:0] weight0, weight1, weight2, weight3, weight4, strim;
  logic [6:0] etrim, otrim, rtrim;
  logic [3:0] state, fail_cause;

  rx_logic dut (.*);

  // OUTPUTS
  localparam int BITS = 16 + 5 + 3 + 1 + 5 * 6 + 6 + 3 * 7 + 4 + 4;
  wire [BITS-1:0] outputs = {reg_rdata, dcode, gcode, mute, weight0, weight1, weight2,
                             weight3, weight4, strim, etrim, otrim, rtrim, state, fail_cause};
  logic [BITS-1:0] unknown = '0;
  logic watching = 1'b0;
  int power_up = 0, count = 0, words;

  task automatic look();
    for (int i = 0; i < BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  always @(ck1g25) if (watching) #(FAST_PS / 4) look();

  // CLOCKS AND WORDS
  logic [6:0] prbs = 7'h7F;
  always #(FAST_PS / 2) ck1g25 = ~ck1g25;
  always @(negedge ck1g25) begin
    logic [7:0] word;
    for (int i = 0; i < 8; i++) begin
      word[i] = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], word[i]};
    end
    #(LAUNCH_PS) ck625 = ~ck625;
    data_word = word;
    error_word = {word[6], word[4], word[2], word[0]};
  end

  // POWER-UP, RESET, RUN
  initial begin
    if (!$value$plusargs("words=%d", words)) $fatal(1, "no +words=N");
    #(3 * FAST_PS + 100);
    for (int i = 0; i < BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) power_up++;
    rst_n = 1'b0;
    #(FAST_PS / 8) watching = 1'b1;
    #(20 * FAST_PS + 333) rst_n = 1'b1;
    repeat (words) @(posedge ck625);
    for (int i = 0; i < BITS; i++) count += unknown[i];
    $display("output_bits = %0d", BITS);
    $display("power_up_unknown_outputs = %0d", power_up);
    $display("reset_words = %0d", words);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end
endmodule
"""


def run(folder, sources=None, words=WORDS_AFTER_RESET):
    """Power up with every register unknown, reset, run; the figures of the test."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tb_reset.sv"
    bench.write_text(BENCH)
    files = list(sources) if sources is not None else rtl.sources()
    output = rtl.icarus("tb_reset", files + [bench], folder, [f"+words={words}"])
    figures = rtl.figures(output, ["output_bits", "power_up_unknown_outputs", "reset_words",
                                   "reset_unknown_outputs"])
    # A simulator that starts registers at zero would prove nothing here
    if figures["power_up_unknown_outputs"] == 0:
        raise rtl.LogicError("no output was unknown at power-up, so the test proves nothing")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of the receiver logic")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR or build/runs/logic_reset)")
    args = parser.parse_args()
    folder = Path(args.folder) if args.folder else rtl.run_folder("logic_reset")
    try:
        figures = run(folder)
    except rtl.LogicError as error:
        print(f"Error: logic reset test: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
