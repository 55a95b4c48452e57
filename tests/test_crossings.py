import math

import numpy as np
import pytest

from loctapline import crossings, spice

COLUMNS = [
    ("Rt", "ohm", ["sumnode.rt_ohm"], "{:.0f}"),
    ("trim range", "mV", ["sumnode.trim_low_mv", "sumnode.trim_high_mv"], "{:+.0f}/{:+.0f}"),
]


def figures(**rt):
    out = {}
    for name in crossings.corner_names():
        out[name] = {"sumnode.rt_ohm": rt.get(name, 1000.0), "sumnode.trim_low_mv": -79.2,
                     "sumnode.trim_high_mv": 78.6}
    return out


# CORNERS

def test_crossings_are_not_locked_corners():
    locked = spice.corner_table()
    assert not set(crossings.CROSSINGS) & set(locked)
    assert crossings.corner_names() == list(locked) + ["X1", "X2", "X3", "X4"]


def test_a_crossing_takes_its_own_row():
    corner = crossings.corner("X3")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.665, 100.0)
    assert (corner.rscale, corner.cscale, corner.wire_scale) == (0.85, 0.90, 1.0)
    assert crossings.corner("X4").process == "ff" and crossings.corner("X4").rscale == 1.15


def test_a_locked_corner_comes_from_the_limits():
    corner = crossings.corner("ss_hot")
    assert (corner.process, corner.vdd, corner.rscale) == ("ss", 0.665, 1.15)


# TABLE WRITER

def test_known_figures_give_the_expected_rows():
    names = ["tt", "X3"]
    lines = crossings.table(COLUMNS, figures(tt=1050.4, X3=575.0), names).splitlines()
    assert lines[0] == lines[3] == lines[-1] == "====== ==== =========="
    assert lines[1] == "corner Rt   trim range"
    assert lines[2] == "       ohm  mV"
    assert lines[4] == "tt     1050 -79/+79"
    assert lines[5] == "X3     575  -79/+79"
    assert len(lines) == 7


def test_rows_follow_the_order_given():
    lines = crossings.table(COLUMNS, figures(tt=1.0, X3=2.0), ["X3", "tt"]).splitlines()
    assert [line.split()[0] for line in lines[4:6]] == ["X3", "tt"]


def test_a_missing_figure_fails():
    found = figures()
    del found["X2"]["sumnode.trim_high_mv"]
    with pytest.raises(crossings.CrossingError, match="trim_high_mv at X2"):
        crossings.table(COLUMNS, found, crossings.corner_names())


def test_a_missing_corner_fails():
    found = figures()
    del found["ff_cold"]
    with pytest.raises(crossings.CrossingError, match="ff_cold"):
        crossings.table(COLUMNS, found, crossings.corner_names())


def test_a_figure_that_is_not_finite_fails():
    found = figures(X1=math.nan)
    with pytest.raises(crossings.CrossingError, match="not finite"):
        crossings.table(COLUMNS, found, crossings.corner_names())


def test_every_table_column_names_a_figure_that_a_deck_prints():
    decks = set(crossings.DECKS)
    for _, _, columns in crossings.TABLES:
        for _, _, keys, pattern in columns:
            assert pattern.count("{") == len(keys)
            assert all(key.split(".")[0] in decks for key in keys)


# TRANSRESISTANCE AT X3

@pytest.mark.parametrize("x3, within", [(936.0 * 0.80, True), (936.0 * 1.20, True),
                                        (936.0 * 0.74, False), (936.0 * 1.26, False),
                                        (575.0, False)])
def test_x3_is_judged_against_ss_hot(x3, within):
    found = figures(ss_hot=936.0, X3=x3, tt=2000.0)
    result, line = crossings.transresistance_check(found)
    assert result is within
    assert f"{x3:.0f} ohm" in line and "936 ohm at ss_hot" in line
    assert ("not within" in line) is not within


def test_the_check_is_not_against_tt():
    # tt far off and ss_hot close: within
    assert crossings.transresistance_check(figures(tt=2000.0, ss_hot=600.0, X3=575.0))[0]
    # tt close and ss_hot far off: not within
    assert not crossings.transresistance_check(figures(tt=580.0, ss_hot=936.0, X3=575.0))[0]


def test_the_check_fails_without_both_values():
    found = figures()
    del found["X3"]["sumnode.rt_ohm"]
    with pytest.raises(crossings.CrossingError, match="X3"):
        crossings.transresistance_check(found)
    found = figures()
    found["ss_hot"]["sumnode.rt_ohm"] = math.nan
    with pytest.raises(crossings.CrossingError, match="ss_hot"):
        crossings.transresistance_check(found)


# MEASUREMENTS

def test_return_loss_of_plain_resistances():
    freq = np.logspace(7, 10, 61)
    high = np.full(freq.size, 150.0 + 0j)
    low = np.full(freq.size, 50.0 + 0j)
    assert crossings.return_loss_db(freq, high, 1e9) == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    assert crossings.return_loss_db(freq, low, 5e9) == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)


def test_return_loss_of_a_shunt_capacitance():
    # 100 ohm across 100 fF: gamma = -jwRC / (2 + jwRC)
    freq = np.logspace(7, 10, 301)
    impedance = 100 / (1 + 2j * np.pi * freq * 100 * 100e-15)
    x = 2 * np.pi * 5e9 * 100 * 100e-15
    expected = 20 * np.log10(x / abs(2 + 1j * x))
    assert crossings.return_loss_db(freq, impedance, 5e9) == pytest.approx(expected, abs=0.01)
    assert crossings.return_loss_db(freq, impedance, 1e9) < expected - 10


def test_impedance_outside_the_sweep_fails():
    freq = np.logspace(7, 9, 21)
    with pytest.raises(ValueError):
        crossings.return_loss_db(freq, np.full(freq.size, 100.0 + 0j), 5e9)


def test_bandwidth_of_one_and_two_poles():
    freq = np.logspace(7, 11, 801)
    one = 1000 / (1 + 1j * freq / 20e9)
    assert crossings.bandwidth_hz(freq, one) == pytest.approx(20e9, rel=2e-3)
    two = 1000 / ((1 + 1j * freq / 20e9) * (1 + 1j * freq / 20e9))
    expected = 20e9 * np.sqrt(np.sqrt(2) - 1)
    assert crossings.bandwidth_hz(freq, two) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_beyond_the_sweep_fails():
    freq = np.logspace(7, 9, 201)
    with pytest.raises(ValueError, match="3 dB"):
        crossings.bandwidth_hz(freq, 1 / (1 + 1j * freq / 20e9))


def test_steps_of_a_table():
    table = np.arange(64) * 2e-3 - 64e-3
    assert crossings.steps_mv(table, 63) == pytest.approx((2.0, 2.0))
    table[31:] += 1e-3
    step, least = crossings.steps_mv(table, 63)
    assert step == pytest.approx(127 / 63) and least == pytest.approx(2.0)
    table[10] = table[9] + 0.5e-3
    assert crossings.steps_mv(table, 63)[1] == pytest.approx(0.5)
    assert crossings.steps_mv(table[::-1], 63)[1] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        crossings.steps_mv(table[:-1], 63)


# RUNS

def test_a_failing_deck_fails_the_run_by_name(tmp_path, monkeypatch, capsys):
    def broken(corner, folder):
        raise spice.SimulationError("ngspice failed: Timestep too small")

    monkeypatch.setattr(crossings, "bench_corner", lambda base, deck, folder: base)
    monkeypatch.setitem(crossings.MEASURES, "bias", broken)
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.rst")
    status = crossings.main(["--folder", str(tmp_path), "--deck", "bias", "--corner", "X4"])
    assert status == 1
    assert "benches/bias.sp at X4" in capsys.readouterr().err
    assert not (tmp_path / "crossings.rst").exists()


def test_the_slicer_fails_when_the_summing_node_failed(tmp_path, monkeypatch):
    def broken(corner, folder):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(crossings, "bench_corner", lambda base, deck, folder: base)
    monkeypatch.setitem(crossings.MEASURES, "sumnode", broken)
    found, failed = crossings.run_all(tmp_path, ["X1"], ["sumnode", "slicer"], 1)
    assert sorted((deck, name) for deck, name, _ in failed) == [("slicer", "X1"), ("sumnode", "X1")]
    assert found == {"X1": {}}


def test_document_states_its_generator_first():
    found = {}
    for name in crossings.corner_names():
        found[name] = {}
        for _, _, columns in crossings.TABLES:
            for _, _, keys, _ in columns:
                found[name].update({key: 1.0 for key in keys})
    found["ss_hot"]["sumnode.rt_ohm"] = 900.0
    found["X3"]["sumnode.rt_ohm"] = 600.0
    notes = {"X3": "missed: no gcode within 1.0 dB of -0.05 dB (gains -1.55, -1.89)"}
    text = crossings.document(found, "abc1234", 5400.0, 1800.0, notes=notes)
    assert text.splitlines()[0].startswith(".. ") and "make crossings" in text.splitlines()[0]
    assert "abc1234" in text and "90 CPU minutes" in text and "30 minutes of wall time" in text
    assert "600 ohm" in text and "not within 25 %" in text
    assert text.count("\nX3 ") == len(crossings.TABLES) + 1
    assert "At X3 the code sweep finds no gcode within 1.0 dB" in text
    assert text.index("At X3 the code sweep") > text.index("Delay cell at the codes")
    assert text.index("At X3 the code sweep") < text.index("Taps into the summing node")


# CODES AT THE CROSSINGS

def synthetic_cell(name, dcode, gcode):
    """Delay rising 1.5 ps a dcode; at X3 the gain falls 1.5 dB and more below tt's."""
    gain = -0.05 - (1.5 + 0.3 * gcode if name == "X3" else 0.1 * (gcode - 4))
    return {"delay_ps": 30 + 1.5 * dcode + 0.5 * gcode, "ripple_ps": 1 + abs(gcode - 2),
            "dc_gain_db": gain}


def test_codes_are_swept_and_a_missed_window_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CODES", tmp_path / "crossing_codes.json")
    monkeypatch.setattr(crossings.delay_cell, "measure",
                        lambda corner, dcode, gcode, folder: synthetic_cell(corner.name, dcode, gcode))
    assert crossings.sweep_codes(["X1", "X3"], tmp_path, 2) == []
    record = crossings.json.loads((tmp_path / "crossing_codes.json").read_text())
    assert record["generator"] == crossings.SWEEP_COMMAND
    x1, x3 = record["corners"]["X1"], record["corners"]["X3"]

    # X1 meets the window, so the least ripple wins: gcode 2, dcode nearest 50 ps
    assert (x1["gcode"], x1["dcode"]) == (2, 13) and "gain_window" not in x1

    # X3 misses it, so the gcode of the highest gain stands, at its own dcode
    assert (x3["gcode"], x3["dcode"]) == (0, 13) and x3["gain_window"].startswith("missed: no gcode")
    assert x3["delay_ps"] == pytest.approx(49.5)


def test_a_crossing_without_codes_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "CODES", tmp_path / "crossing_codes.json")
    with pytest.raises(crossings.CrossingError, match="crossing-codes"):
        crossings.delay_codes("X2")
    (tmp_path / "crossing_codes.json").write_text('{"corners": {"X1": {"dcode": 11, "gcode": 5}}}')
    assert crossings.delay_codes("X1") == (11, 5)
    with pytest.raises(crossings.blocks.MeasureError):
        crossings.delay_codes("X2")
