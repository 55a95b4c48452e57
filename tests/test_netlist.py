from pathlib import Path

import pytest

from loctapline.measure import netlist

CASE = (Path(__file__).parent / "cases/netlist_small.sp").read_text()


def test_ideal_elements_counted_through_the_hierarchy():
    assert netlist.ideal_elements(CASE, ["leafa"]) == 0
    assert netlist.ideal_elements(CASE, ["leafb"]) == 1
    assert netlist.ideal_elements(CASE, ["top"]) == 2


def test_unscaled_passives():
    assert netlist.unscaled_passives(CASE, ["leafa"]) == 0
    assert netlist.unscaled_passives(CASE, ["leafb"]) == 2
    assert netlist.unscaled_passives(CASE, ["top"]) == 4


def test_unloaded_nets_name_each_net():
    assert netlist.unloaded_nets(CASE, ["leafa"]) == ["leafa.mid"]
    assert netlist.unloaded_nets(CASE, ["leafb"]) == []
    assert netlist.unloaded_nets(CASE, ["leafb", "leafa"]) == ["leafa.mid"]


def test_wire_load_to_another_net_does_not_count():
    text = CASE.replace("Cw_out out vss '1f*cscale'\nCw_vdd", "Cw_out out vdd '1f*cscale'\nCw_vdd", 1)
    assert netlist.unloaded_nets(text, ["leafa"]) == ["leafa.mid", "leafa.out"]


def test_continuation_lines_are_joined():
    text = ".subckt s a b vss\nr1 a\n+ b '1*rscale'\nCw_a a vss '1f*cscale'\nCw_b b vss '1f*cscale'\n.ends s\n"
    assert netlist.unloaded_nets(text, ["s"]) == []
    assert netlist.unscaled_passives(text, ["s"]) == 0


@pytest.mark.parametrize("text", [
    ".subckt s a\nr1 a 0 1\n",                       # no .ends
    ".ends s\n",                                     # .ends alone
    "+ r1 a 0 1\n",                                  # continuation first
    ".subckt s a\nq1 a b c npn\n.ends s\n",          # unknown element
])
def test_garbled_netlists_raise(text):
    with pytest.raises(ValueError):
        netlist.unloaded_nets(text, ["s"])


def test_missing_cell_raises():
    with pytest.raises(ValueError):
        netlist.unloaded_nets(CASE, ["nocell"])
    with pytest.raises(ValueError):
        netlist.ideal_elements(CASE, ["nocell"])
