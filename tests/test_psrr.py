import math

import numpy as np
import pytest

from loctapline import spice
from loctapline.benches import psrr
from loctapline.measure import netlist

SUPPLY_OF = {"dcell": "vdd_line", "dload": "vdd_line", "gilbert": "vdd_taps", "sumnode": "vdd_sum"}


# FIGURES

def test_rejection_is_ripple_over_response():
    assert psrr.rejection_db(1.0, 0.1) == pytest.approx(20.0)
    assert psrr.rejection_db(1.0, 0.05j) == pytest.approx(26.0206, abs=1e-3)
    assert psrr.rejection_db(2.0, -0.1) == pytest.approx(26.0206, abs=1e-3)
    assert psrr.rejection_db(0.1, 1.0) == pytest.approx(-20.0)


def test_input_referred_is_signal_gain_over_supply_gain():
    assert psrr.input_referred_db(0.5 - 0.5j, 0.05 - 0.05j) == pytest.approx(20.0)
    assert psrr.input_referred_db(0.05, 0.5) == pytest.approx(-20.0)
    assert psrr.input_referred_db(0.8, 0.1) - psrr.input_referred_db(0.4, 0.1) == pytest.approx(
        20 * math.log10(2))


def test_zero_or_nan_response_fails():
    with pytest.raises(psrr.PsrrError):
        psrr.rejection_db(1.0, 0.0)
    with pytest.raises(psrr.PsrrError):
        psrr.rejection_db(1.0, complex(np.nan, 0))


def test_worst_is_the_least_in_either_order():
    assert psrr.worst({3: 25.0, 7: 18.0}) == (7, 18.0)
    assert psrr.worst({3: 18.0, 7: 25.0}) == (3, 18.0)
    assert psrr.worst({1: -4.0, 2: 3.0}) == (1, -4.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(psrr.PsrrError):
        psrr.worst({})
    with pytest.raises(psrr.PsrrError):
        psrr.worst({1: 25.0, 2: float("nan")})


# AC OUTPUT

def test_point_is_read_as_complex(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" 2.5000000000e+09  1.0e+00  0.0e+00 -3.0e-02  4.0e-02 \n")
    point = psrr.read_point(path, ["ripple", "slicer"])
    assert point["ripple"] == 1.0
    assert point["slicer"] == complex(-0.03, 0.04)
    assert psrr.rejection_db(point["ripple"], point["slicer"]) == pytest.approx(26.0206, abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "2.5e9 1.0 0.0 -0.03\n",
    "2.5e9 1.0 0.0 -0.03 nan\n",
    "2.5e9 1.0 0.0 -0.03 garbled\n",
    "1.0e9 1.0 0.0 -0.03 0.04\n",
    "2.0e9 1.0 0.0 -0.03 0.04\n2.5e9 1.0 0.0 -0.03 0.04\n",
])
def test_bad_output_fails(tmp_path, text):
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises((psrr.PsrrError, spice.SimulationError)):
        psrr.read_point(path, ["ripple", "slicer"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        psrr.read_point(tmp_path / "input.txt", ["slicer", "termination"])


# DECK

def test_deck_connects_the_ffe_as_the_lane_does():
    ffe_ports, ffe_lines = netlist.subcircuits((spice.ROOT / "spice/ffe.sp").read_text())["ffe"]
    deck = {line.split()[0].lower(): line.split()
            for line in psrr.DECK.read_text().splitlines() if line[:1] in ("x", "X")}
    nets = {"outp": "slp", "outn": "sln", "vss": "0"}
    for line in ffe_lines:
        words = line.split()
        cell = words[-1]
        expected = [nets.get(word, SUPPLY_OF[cell] if word == "vdd" else word)
                    for word in words[1:-1]]
        assert deck[words[0].lower()][1:] == expected + [cell]
    assert {"xterm", "xbias", "xsa_even", "xsa_odd", "xsa_error"} <= set(deck)


def test_deck_connects_the_termination_as_the_lane_does():
    lane = netlist.subcircuits((spice.ROOT / "spice/rx_lane.sp").read_text())["rx_front"][1]
    lane_term = [line.split() for line in lane if line.split()[0] == "xterm"][0]
    deck_term = [line.split() for line in psrr.DECK.read_text().splitlines()
                 if line.split()[:1] == ["xterm"]][0]
    nets = {"vdd": "vdd_term", "vss": "0"}
    assert deck_term == [nets.get(word, word) for word in lane_term]
    assert deck_term[6] == "mute"


def test_trimmed_state_holds_tap_0_at_its_code_with_the_switch_open(monkeypatch):
    monkeypatch.setattr(psrr.weights, "weights", lambda corner: [-7, 4, 15, 2, -11])
    levels = {}
    for line in psrr.codes_include(spice.corner_named("tt"), 40).splitlines():
        name, node, ground, level = line.split()
        assert (name, ground) == (f"v{node}", "0")
        levels[node] = level
    assert levels["mute"] == "0"
    # -7: sign bit set, magnitude 00111
    assert [levels[f"t0w{bit}"] for bit in range(5, -1, -1)] == ["{vdd}", "0", "0", "{vdd}",
                                                                    "{vdd}", "{vdd}"]
    assert [levels[f"strim{bit}"] for bit in range(5, -1, -1)] == ["{vdd}", "0", "{vdd}", "0",
                                                                      "0", "0"]


def test_each_block_is_rippled_alone():
    runs = psrr.blocks_control().split("ac lin")[:-1]
    assert len(runs) == len(psrr.BLOCKS)
    for block, text in zip(psrr.BLOCKS, runs):
        rippled = [line.split("[")[0].split("_", 1)[1] for line in text.splitlines()
                   if line.startswith("alter") and line.endswith("= 1")]
        assert rippled == [block]


# SUMMING-NODE TRIM

STEP = 2e-3


def linear(crossing):
    """A slicer input that rises by STEP a code and crosses zero at a code plus a half."""
    return lambda code: STEP * (code - crossing)


def binary_prediction(rest_level, unit):
    """A prediction whose trim DAC is exactly binary weighted, unit volts a code."""
    rest = {"slp": 0.4 + rest_level, "sln": 0.4, "vbf": 0.3}
    moved = []
    for bit in range(psrr.STRIM_BITS):
        sign = -1 if psrr.SUMMING_TRIM >> bit & 1 else 1
        moved.append({"slp": rest["slp"] + sign * unit * 2 ** bit, "sln": 0.4,
                      "vbf": 0.3 + 1e-4 * bit})
    return psrr.Prediction(rest, tuple(moved))


def point(code, level):
    return psrr.Point(code, level, {}, 0.1, 1.0)


def test_votes_ask_for_a_higher_code_below_zero():
    assert psrr.votes(-5e-3) == 64
    assert psrr.votes(5e-3) == 0
    assert psrr.votes(-1e-3) > 32 > psrr.votes(1e-3)


@pytest.mark.parametrize("crossing, code", [(20.5, 21), (44.5, 45), (31.5, 32)])
def test_null_stops_where_a_rising_level_crosses_zero(crossing, code):
    assert psrr.null_code(linear(crossing)) == code


def test_null_of_an_offset_of_the_other_sign_is_mirrored():
    offset = 7.5 * STEP
    assert psrr.null_code(lambda code: offset + STEP * (code - 32)) == 25
    assert psrr.null_code(lambda code: -offset + STEP * (code - 32)) == 40


def test_null_that_never_crosses_ends_at_the_range_end():
    assert psrr.null_code(lambda code: 0.2 + STEP * (code - 32)) == 0
    assert psrr.null_code(lambda code: -0.2 + STEP * (code - 32)) == 63


def test_null_of_a_level_that_is_not_finite_fails():
    with pytest.raises(psrr.PsrrError):
        psrr.null_code(lambda code: float("nan"))


def test_prediction_adds_the_moved_bits():
    prediction = binary_prediction(5e-3, 2.2e-3)
    for code in [0, 1, 24, 31, 32, 33, 48, 63]:
        assert prediction.level(code) == pytest.approx(5e-3 + 2.2e-3 * (code - 32), abs=1e-12)
    assert prediction.nodes(32) == prediction.rest
    assert prediction.nodes(0)["vbf"] == pytest.approx(0.3 + 5e-4)
    assert prediction.nodes(35)["vbf"] == pytest.approx(0.3 + 1e-4)
    assert prediction.step() == pytest.approx(2.2e-3)
    with pytest.raises(psrr.PsrrError):
        prediction.nodes(64)


def test_trim_takes_a_confirmed_prediction():
    prediction = binary_prediction(15.5 * STEP, STEP)
    measured = []

    def measure(code):
        measured.append(code)
        return point(code, prediction.level(code) + 0.3 * STEP)

    def exact(code):
        raise AssertionError("no exact level is needed")

    found, again = psrr.trim(prediction, measure, exact)
    assert (found.strim, again, measured) == (17, False, [17])


def test_trim_searches_again_when_the_level_misses_its_prediction():
    prediction = binary_prediction(15.5 * STEP, STEP)
    actual = linear(40.5)
    exact_codes = []

    def exact(code):
        exact_codes.append(code)
        return actual(code)

    found, again = psrr.trim(prediction, lambda code: point(code, actual(code)), exact)
    assert (found.strim, again) == (41, True)
    assert found.level == pytest.approx(actual(41))
    assert 17 not in exact_codes and len(set(exact_codes)) == len(exact_codes) > 3


def test_trim_fails_when_the_point_disagrees_with_its_exact_level():
    prediction = binary_prediction(15.5 * STEP, STEP)
    with pytest.raises(psrr.PsrrError):
        psrr.trim(prediction, lambda code: point(code, 0.1), linear(40.5))


def test_trim_without_a_working_dac_fails():
    prediction = binary_prediction(5e-3, 0.0)
    with pytest.raises(psrr.PsrrError):
        psrr.trim(prediction, lambda code: point(code, 5e-3), linear(20.5))


# HELD TRIM

def held_point(gains):
    return lambda code: psrr.Point(code, 0.0, {}, gains[code], 1.0)


@pytest.mark.parametrize("gains, worst", [
    ({16: 0.1, 48: 0.05j}, (16, 20.0)),
    ({16: -0.05, 48: 0.1}, (48, 20.0)),
])
def test_held_trims_are_measured_at_their_codes_and_the_least_is_worst(gains, worst):
    figures = psrr.held_trims(held_point(gains))
    assert sorted(figures) == [16, 48]
    assert min(figures.values()) == pytest.approx(20.0)
    assert max(figures.values()) == pytest.approx(26.0206, abs=1e-3)
    code, value = psrr.worst(figures)
    assert (code, value) == (worst[0], pytest.approx(worst[1]))


def test_held_trim_at_the_wrong_code_or_with_no_response_fails():
    with pytest.raises(psrr.PsrrError):
        psrr.held_trims(lambda code: psrr.Point(32, 0.0, {}, 0.1, 1.0))
    with pytest.raises(psrr.PsrrError):
        psrr.held_trims(held_point({16: 0.1, 48: complex(np.nan, 0)}))


def test_largest_offset_in_either_order_and_sign():
    assert psrr.largest_offset({3: -2e-3, 7: 1e-3}) == (3, -2e-3)
    assert psrr.largest_offset({3: 1e-3, 7: -2e-3}) == (7, -2e-3)
    assert psrr.largest_offset({3: 0.5e-3, 7: 1.5e-3}) == (7, 1.5e-3)
    with pytest.raises(psrr.PsrrError):
        psrr.largest_offset({})
    with pytest.raises(psrr.PsrrError):
        psrr.largest_offset({3: 1e-3, 7: float("nan")})


# OPERATING-POINT OUTPUT

NAMES = ["v(slp)", "v(sln)", "v(xsum.tail)", "i(vsup_sum)", "v(strim0)"]


def test_operating_point_is_read(tmp_path, raw_text):
    path = tmp_path / "point.raw"
    path.write_text(raw_text(NAMES, [[0.41, 0.4, 0.2, -1e-3, 0.0]]))
    nodes = psrr.read_operating_point(path)
    assert psrr.level_of(nodes) == pytest.approx(0.01)
    assert set(nodes) == {"slp", "sln", "xsum.tail", "strim0"}


@pytest.mark.parametrize("names, rows", [
    (NAMES, [[0.41, 0.4, 0.2, -1e-3, "garbled"]]),
    (NAMES, [[0.41, 0.4, 0.2, -1e-3, "nan"]]),
    (NAMES, [[0.41, 0.4, 0.2, -1e-3]]),
    (NAMES, [[0.41, 0.4, 0.2, -1e-3, 0.0], [0.41, 0.4, 0.2, -1e-3, 0.0]]),
    (NAMES, []),
    (["v(slp)", "v(xsum.tail)"], [[0.41, 0.2]]),
])
def test_bad_operating_point_fails(tmp_path, names, rows, raw_text):
    path = tmp_path / "point.raw"
    path.write_text(raw_text(names, rows))
    with pytest.raises(psrr.PsrrError):
        psrr.read_operating_point(path)


def test_missing_or_cut_operating_point_fails(tmp_path, raw_text):
    with pytest.raises(psrr.PsrrError):
        psrr.read_operating_point(tmp_path / "point.raw")
    path = tmp_path / "point.raw"
    path.write_text(raw_text(NAMES, [[0.41, 0.4, 0.2, -1e-3, 0.0]]).split("Values:")[0])
    with pytest.raises(psrr.PsrrError):
        psrr.read_operating_point(path)


def test_moved_point_is_read_at_the_moved_gate(tmp_path, raw_text):
    path = tmp_path / "point.raw"
    path.write_text(raw_text(NAMES, [[0.412, 0.4, 0.22, 0.0, 0.7]]))
    rest = {"slp": 0.41, "sln": 0.4, "xsum.tail": 0.2}
    assert psrr.moved_point(path, 0, 0.7, rest) == {"slp": 0.412, "sln": 0.4,
                                                    "xsum.tail": 0.22}
    with pytest.raises(psrr.PsrrError):
        psrr.moved_point(path, 0, 0.735, rest)
    with pytest.raises(psrr.PsrrError):
        psrr.moved_point(path, 5, 0.7, rest)
    with pytest.raises(psrr.PsrrError):
        psrr.moved_point(path, 0, 0.7, {**rest, "xsum.other": 0.1})


# DECKS FOR THE TRIM

def rest_nodes():
    nodes = {"slp": 0.41, "sln": 0.4}
    for bit in range(psrr.STRIM_BITS):
        level = 0.7 * (psrr.SUMMING_TRIM >> bit & 1)
        nodes.update({f"strim{bit}": level, f"xsum.trim{bit}b": 0.7 - level,
                      f"xsum.trim{bit}d": level})
    return nodes


def test_a_moved_bit_starts_with_its_gate_and_drivers_at_their_moved_levels():
    rest = rest_nodes()
    for bit, moved in [(0, 0.7), (4, 0.7), (5, 0.0)]:
        start = psrr.moved_start(rest, bit, 0.7)
        assert start[f"strim{bit}"] == moved
        assert start[f"xsum.trim{bit}d"] == moved
        assert start[f"xsum.trim{bit}b"] == pytest.approx(0.7 - moved)
        changed = {node for node in rest if start[node] != rest[node]}
        assert changed == {f"strim{bit}", f"xsum.trim{bit}b", f"xsum.trim{bit}d"}


def test_a_moved_bit_without_its_drivers_fails():
    rest = rest_nodes()
    del rest["xsum.trim3d"]
    with pytest.raises(psrr.PsrrError):
        psrr.moved_start(rest, 3, 0.7)
    assert psrr.moved_start(rest, 2, 0.7)["xsum.trim2d"] == 0.7


def strim_levels(text):
    levels = {line.split()[1]: line.split()[3] for line in text.splitlines()}
    return [levels[f"strim{bit}"] for bit in range(5, -1, -1)]


def test_codes_put_the_trim_on_its_bits():
    corner = spice.Corner()
    high = "{vdd}"
    assert strim_levels(psrr.codes_include(corner, 24)) == ["0", high, high, "0", "0", "0"]
    assert strim_levels(psrr.codes_include(corner)) == [high, "0", "0", "0", "0", "0"]


def test_start_sets_and_saves_the_nodes():
    text = psrr.start_include({"slp": 0.41, "xsum.tail": 0.2}, ["slp"])
    assert text.splitlines() == [".nodeset v(slp)=0.41", ".nodeset v(xsum.tail)=0.2",
                                 ".save v(slp)"]
    assert psrr.start_include() == ""
