import shutil

import pytest

from loctapline import logic_lint, logic_reset, rtl

LATCH = """module latch_cell (input logic enable, input logic d, output logic q);
  always_comb if (enable) q = d;
endmodule
"""

CLEAN = """module flop_cell (input logic clk, input logic d, output logic q);
  always_ff @(posedge clk) q <= d;
endmodule
"""


# LINT

def test_lint_passes_a_clean_flop(tmp_path):
    source = tmp_path / "flop_cell.sv"
    source.write_text(CLEAN)
    result = logic_lint.lint([source], "flop_cell", tmp_path / "run")
    assert result == {"verilator_messages": [], "latches": 0, "yosys_problems": 0}


def test_lint_finds_a_latch_in_both_tools(tmp_path):
    # Yosys sees the latch as a logic loop
    source = tmp_path / "latch_cell.sv"
    source.write_text(LATCH)
    result = logic_lint.lint([source], "latch_cell", tmp_path / "run")
    assert result["yosys_problems"] >= 1
    assert any("LATCH" in message for message in result["verilator_messages"])


def test_lint_fails_on_a_missing_file(tmp_path):
    with pytest.raises(rtl.LogicError):
        logic_lint.lint([tmp_path / "none.sv"], "none", tmp_path / "run")


def test_lint_fails_on_a_syntax_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a; endmodule\n")
    with pytest.raises(rtl.LogicError):
        logic_lint.yosys_check([source], "broken", tmp_path)


# RESET TEST

def test_reset_leaves_no_output_unknown(tmp_path):
    figures = logic_reset.run(tmp_path)
    assert figures["reset_unknown_outputs"] == 0
    assert figures["power_up_unknown_outputs"] == figures["output_bits"] == 90


def test_reset_test_sees_a_register_without_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(rtl.RTL, copy)
    source = copy / "rx_regs.sv"
    text = source.read_text()
    assert text.count("if (!rst_n)    reg_rdata <= '0;") == 1
    source.write_text(text.replace("if (!rst_n)    reg_rdata <= '0;", "if (!rst_n)    ;"))
    figures = logic_reset.run(tmp_path / "run", rtl.sources(copy))
    assert figures["reset_unknown_outputs"] == 16


def test_reset_test_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.LogicError):
        logic_reset.run(tmp_path / "run")


def test_sources_need_the_package(tmp_path):
    (tmp_path / "rx_logic.sv").write_text(CLEAN)
    with pytest.raises(rtl.LogicError):
        rtl.sources(tmp_path)


# PACKAGE CONSTANTS

PACKAGE = """package rx_pkg;
  localparam logic [4:0]  CURSOR_TARGET  = 5'd21;
  localparam logic signed [5:0] CURSOR_START = 6'sd16;
  localparam int          AVERAGE_BLOCKS = 32;
  localparam logic [3:0]  FAIL_CODE = 4'hF;
endpackage
"""


@pytest.mark.parametrize("name, value", [("CURSOR_TARGET", 21), ("CURSOR_START", 16),
                                         ("AVERAGE_BLOCKS", 32)])
def test_package_constants_are_read_by_name(tmp_path, name, value):
    (tmp_path / rtl.PACKAGE).write_text(PACKAGE)
    assert rtl.package_constant(name, tmp_path) == value


def test_the_product_package_sets_the_cursor_target():
    assert rtl.package_constant("CURSOR_TARGET") == 21
    assert rtl.package_constant("CURSOR_START") == 16


@pytest.mark.parametrize("text, name", [
    (PACKAGE, "DLEV_RESET"),                                    # not defined
    (PACKAGE + PACKAGE, "CURSOR_TARGET"),                       # defined twice
    (PACKAGE, "FAIL_CODE"),                                     # not decimal
    (PACKAGE.replace("5'd21", "5'd2 + 1"), "CURSOR_TARGET"),    # an expression
])
def test_a_missing_or_garbled_constant_fails(tmp_path, text, name):
    (tmp_path / rtl.PACKAGE).write_text(text)
    with pytest.raises(rtl.LogicError):
        rtl.package_constant(name, tmp_path)


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(rtl.LogicError):
        rtl.package_constant("CURSOR_TARGET", tmp_path)
