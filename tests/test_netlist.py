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


def test_transistors_without_junctions_through_the_hierarchy():
    assert netlist.devices_without_junctions(CASE, ["leafa"]) == 1      # N2 has none
    assert netlist.devices_without_junctions(CASE, ["leafb"]) == 1      # N4 has all four at zero
    assert netlist.devices_without_junctions(CASE, ["top"]) == 3


def test_gates_other_than_20_nm_through_the_hierarchy():
    assert netlist.illegal_gates(CASE, ["leafa"]) == 0
    assert netlist.illegal_gates(CASE, ["leafb"]) == 2                   # l=80n, and no l at all
    assert netlist.illegal_gates(CASE, ["top"]) == 4


@pytest.mark.parametrize("word, value", [("20n", 20e-9), ("0.02u", 20e-9), ("2e-8", 20e-9),
                                         ("1.5meg", 1.5e6), ("3M", 3e-3), ("80nm", 80e-9)])
def test_spice_numbers(word, value):
    assert netlist.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("gate", ["{lg}", "'2*10n'", "twenty"])
def test_a_gate_that_cannot_be_read_raises(gate):
    text = CASE.replace("N1 out in vss vss nmos_lvt l=20n", f"N1 out in vss vss nmos_lvt l={gate}", 1)
    with pytest.raises(ValueError):
        netlist.illegal_gates(text, ["leafa"])


def test_a_garbled_junction_area_raises():
    text = CASE.replace("asej=1.836e-15", "asej=abc", 1)
    with pytest.raises(ValueError):
        netlist.devices_without_junctions(text, ["leafa"])


# LAYOUT FRINGE

def test_fringe_on_every_source_and_drain_by_fins_and_fingers():
    text = netlist.add_fringe(CASE + ".subckt leafc a vss\nN5 a a vss vss nmos_lvt l=20n nfin=4 nf=6\n"
                              "Cw_a a vss '0.15f*cscale'\n.ends leafc\n", ["leafa", "leafc"], 16e-18)
    lines = text.splitlines()
    assert "Cfd_N1 out vss '3.2e-17*cscale'" in lines
    assert "Cfs_N1 vss vss '3.2e-17*cscale'" in lines
    assert "Cfs_N2 vdd vss '3.2e-17*cscale'" in lines
    assert "Cfd_N5 a vss '3.84e-16*cscale'" in lines
    # leafb is left alone, and the caps sit inside their own subcircuits
    assert not any(line.startswith(("Cfd_N3", "Cfd_N4")) for line in lines)
    assert lines.index("Cfd_N5 a vss '3.84e-16*cscale'") < lines.index(".ends leafc")
    assert netlist.subcircuits(text)["leafa"][1][-1].startswith("Cfs_N2")


def test_fringe_on_named_devices_only():
    text = netlist.add_fringe(CASE, ["leafa"], 16e-18, devices=["n2"])
    lines = text.splitlines()
    assert "Cfs_N2 vdd vss '3.2e-17*cscale'" in lines
    assert "Cfd_N2 out vss '3.2e-17*cscale'" in lines
    assert not any(line.startswith(("Cfd_N1", "Cfs_N1")) for line in lines)
    with pytest.raises(ValueError, match="n9"):
        netlist.add_fringe(CASE, ["leafa"], 16e-18, devices=["n2", "n9"])


@pytest.mark.parametrize("text, cells", [
    (CASE, ["nocell"]),
    (CASE.replace("N2 out in vdd vdd pmos_lvt l=20n nfin=2", "N2 out in vdd vdd pmos_lvt l=20n"), ["leafa"]),
    (CASE.replace("nfin=2 nf=1", "nfin=two nf=1"), ["leafa"]),
    (CASE.replace(".subckt leafa in out vdd vss", ".subckt leafa in out vdd gnd"), ["leafa"]),
    (CASE.replace(".ends leafa", ""), ["leafa"]),
])
def test_fringe_refuses_what_it_cannot_read(text, cells):
    with pytest.raises(ValueError):
        netlist.add_fringe(text, cells, 16e-18)
