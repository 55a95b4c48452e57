import math

import numpy as np
import pytest

from loctapline import spice
from loctapline.benches import term

BAND = term.BAND_HZ
PAD_OHM = 37.5                  # the L-pad's differential output impedance on the line


# FIGURES

def test_return_loss_of_known_impedances():
    assert term.return_loss_db(50) == pytest.approx(20 * math.log10(1 / 3))
    assert term.return_loss_db(200) == pytest.approx(20 * math.log10(1 / 3))
    assert term.return_loss_db(25) == pytest.approx(20 * math.log10(0.6))
    # 100 - 50j against 100 ohm: |-50j / (200 - 50j)| = 50 / sqrt(42500)
    assert term.return_loss_db(100 - 50j) == pytest.approx(20 * math.log10(50 / math.sqrt(42500)))
    assert term.return_loss_db(100 + 50j) == term.return_loss_db(100 - 50j)


@pytest.mark.parametrize("impedance", [100.0, -100.0, complex(np.nan, 0), complex(np.inf, 1)])
def test_return_loss_without_a_finite_value_fails(impedance):
    with pytest.raises(term.TermError):
        term.return_loss_db(impedance)


def test_leak_of_a_known_divider():
    on_ohm = 1.0
    ratio = on_ohm / (on_ohm + PAD_OHM)
    assert term.leak_ratio(0.5 - 0.1j, (0.5 - 0.1j) * ratio) == pytest.approx(ratio)
    assert term.leak_ratio(-2.0, 2.0 * ratio) == pytest.approx(ratio)
    assert term.leak_ratio(1.0, 0.05) != pytest.approx(term.leak_ratio(0.05, 1.0))
    with pytest.raises(term.TermError):
        term.leak_ratio(0.0, 0.01)
    with pytest.raises(term.TermError):
        term.leak_ratio(1.0, complex(np.nan, 0))


def test_added_loss_has_the_sign_of_a_loss():
    assert term.added_loss_db(1.0, 0.5) == pytest.approx(20 * math.log10(2))
    assert term.added_loss_db(0.5, 1.0) == pytest.approx(-20 * math.log10(2))
    assert term.added_loss_db(1j, 0.9) == pytest.approx(-20 * math.log10(0.9))


def test_off_conductance_is_the_difference_of_the_outputs_admittance():
    bare = 0.02
    assert term.off_conductance(1 / (bare + 1e-5), 1 / bare) == pytest.approx(1e-5, rel=1e-6)
    # a capacitance on the switch alone adds no conductance
    assert term.off_conductance(1 / (bare + 2e-7 + 1e-4j), 1 / bare) == pytest.approx(2e-7, rel=1e-4)
    with pytest.raises(term.TermError):
        term.off_conductance(1 / bare, 1 / (bare + 1e-5))
    with pytest.raises(term.TermError):
        term.off_conductance(0.0, 1 / bare)


# CLOSING

STEP = 10e-12
EDGE_AT = 1e-9
EDGE = 15e-12
HALF_EDGE = EDGE_AT + EDGE / 2


def closing(open_level=0.1, closed=0.002, start=1.1e-9, tau=0.3e-9, ring=None, stop=21e-9,
            vdd=0.7):
    time = np.arange(0, stop + STEP / 2, STEP)
    mute = np.interp(time, [0, EDGE_AT, EDGE_AT + EDGE, stop], [0, 0, vdd, vdd])
    decay = np.exp(-np.clip(time - start, 0, None) / tau)
    level = closed + (open_level - closed) * decay
    if ring is not None:
        at, size = ring
        level = level + size * np.exp(-((time - at) / 50e-12) ** 2)
    return time, mute, level


def test_close_time_of_an_exponential():
    expected = 1.1e-9 + 0.3e-9 * math.log(0.098 / 0.001) - HALF_EDGE
    time, mute, level = closing()
    assert term.close_time(time, mute, level) == pytest.approx(expected, abs=2e-12)
    time, mute, level = closing(open_level=-0.1, closed=-0.002)
    assert term.close_time(time, mute, level) == pytest.approx(expected, abs=2e-12)
    time, mute, level = closing(tau=0.6e-9)
    assert term.close_time(time, mute, level) == pytest.approx(
        1.1e-9 + 0.6e-9 * math.log(98) - HALF_EDGE, abs=2e-12)


@pytest.mark.parametrize("size", [3e-3, -3e-3])
def test_close_time_takes_the_last_excursion_on_either_side(size):
    time, mute, level = closing(ring=(6e-9, size))
    found = term.close_time(time, mute, level)
    assert 6e-9 - HALF_EDGE < found < 6.1e-9 - HALF_EDGE
    early = term.close_time(*closing(ring=(3e-9, size)))
    assert 3e-9 - HALF_EDGE < early < 3.1e-9 - HALF_EDGE < found


def test_close_time_counts_from_the_mute_edge():
    time, mute, level = closing()
    later = np.interp(time - 2e-9, time, mute, left=0.0)
    delayed = np.interp(time - 2e-9, time, level, left=level[0])
    assert term.close_time(time, later, delayed) == pytest.approx(term.close_time(time, mute, level),
                                                                  abs=1e-15)
    # an output that the edge leaves where it was closes at once
    assert term.close_time(time, later, np.full_like(time, 0.05)) == 0.0


@pytest.mark.parametrize("damage", ["no edge", "unsettled", "moving before", "nan", "length",
                                    "short", "no input"])
def test_close_time_fails_on_a_bad_transient(damage):
    time, mute, level = closing()
    if damage == "no edge":
        mute = np.zeros_like(time)
    elif damage == "unsettled":
        time, mute, level = closing(tau=4e-9)
    elif damage == "moving before":
        level = level + 1e-3 * (time < EDGE_AT) * time / EDGE_AT
    elif damage == "nan":
        level[40] = np.nan
    elif damage == "length":
        level = level[:-1]
    elif damage == "short":
        time, mute, level = time[:4], mute[:4], level[:4]
    else:
        level = np.zeros_like(time)
    with pytest.raises(term.TermError):
        term.close_time(time, mute, level)


# DECK OUTPUT

def write_complex(path, frequencies, *columns):
    rows = [[f] + [part for value in values for part in (value.real, value.imag)]
            for f, *values in zip(frequencies, *columns)]
    np.savetxt(path, np.array(rows))


def write_run(folder, leak=0.026, bare_ohm=97.0 - 12j, switched_ohm=95.0 - 16j, drive=25.0):
    ones = np.ones(len(BAND))
    write_complex(folder / "pads.txt", BAND, switched_ohm * ones, bare_ohm * ones)
    write_complex(folder / "slow.txt", [term.SLOW_HZ], [1 / (0.02 + 3e-6)], [1 / 0.02 + 0j])
    opened = drive * np.array([1.0, 0.98, 0.95]) + 0j
    bare = drive * ones + 0j
    write_complex(folder / "open.txt", BAND, opened, bare)
    write_complex(folder / "muted.txt", BAND, leak * opened, bare)
    time, mute, level = closing()
    np.savetxt(folder / "close.txt", np.column_stack([time, mute, level]))
    (folder / "impedance.txt").write_text("")


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    found = term.figures(tmp_path)
    assert found["mute_leak"] == pytest.approx(0.026)
    assert found["return_loss_2g5_db"] == pytest.approx(term.return_loss_db(95.0 - 16j))
    assert found["bare_return_loss_5g_db"] == pytest.approx(term.return_loss_db(97.0 - 12j))
    assert found["added_loss_5g_db"] == pytest.approx(-20 * math.log10(0.95))
    assert found["off_conductance"] == pytest.approx(3e-6, rel=1e-6)
    assert found["mute_close_s"] == pytest.approx(1.1e-9 + 0.3e-9 * math.log(98) - HALF_EDGE,
                                                  abs=2e-12)


@pytest.mark.parametrize("damage", ["missing", "garbled", "frequencies", "drive", "columns"])
def test_a_damaged_run_fails(tmp_path, damage):
    write_run(tmp_path)
    if damage == "missing":
        (tmp_path / "muted.txt").unlink()
    elif damage == "garbled":
        (tmp_path / "pads.txt").write_text("2.5e9 97.0 -12.0 nonsense\n")
    elif damage == "frequencies":
        write_complex(tmp_path / "open.txt", [1e9, 2e9, 3e9], np.ones(3) + 0j, np.ones(3) + 0j)
    elif damage == "drive":
        write_complex(tmp_path / "muted.txt", BAND, 0.026 * np.ones(3) + 0j, 2 * np.ones(3) + 0j)
    else:
        write_complex(tmp_path / "slow.txt", [term.SLOW_HZ], [1 + 0j])
    with pytest.raises((term.TermError, spice.SimulationError, ValueError)):
        term.figures(tmp_path)


# DECK AND NETLIST

def test_deck_closes_the_switch_only_in_the_muted_runs():
    deck = (spice.ROOT / "benches/term.sp").read_text()
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.split()}
    assert lines["xterm"][6] == "mute"
    assert lines["xdcell1"][6] == lines["xdcell1_bare"][6] == "0"
    control = deck.split(".control")[1]
    muted = control.index("alterparam mute_level=1")
    assert control.index("wrdata open.txt") < muted < control.index("wrdata muted.txt")
    assert control.index("wrdata pads.txt") < control.index("alterparam source_ohm=100")


def test_fringe_lands_on_the_switch_alone(tmp_path):
    text = (".subckt term rxp rxn outp outn vcm mute vdd vss\n"
            "Nswn outn gaten outp vss nmos_slvt l=20n nfin=12 nf=10\n"
            "Nswp outp gatep outn vdd pmos_slvt l=20n nfin=12 nf=30\n"
            "Nbuf1n muteb mute vss vss nmos_lvt l=20n nfin=2 nf=1\n"
            ".ends term\n")
    corner = spice.Corner(netlist=tmp_path / "cells.spice")
    corner.netlist.write_text(text)
    fringe = term.fringe_corner(corner, tmp_path / "fringe")
    lines = fringe.netlist.read_text().splitlines()
    assert "Cfd_Nswp outp vss '5.76e-15*cscale'" in lines
    assert "Cfs_Nswn outp vss '1.92e-15*cscale'" in lines
    assert not any(line.startswith(("Cfd_Nbuf", "Cfs_Nbuf")) for line in lines)
