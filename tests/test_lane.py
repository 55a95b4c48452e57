from pathlib import Path

import numpy as np
import pytest

from loctapline import spice
from loctapline.benches import lane

UI = lane.UI


def square_clock(t, period, high_first_at):
    phase = np.mod(t - high_first_at, period)
    return np.where((t >= high_first_at) & (phase < period / 2), 0.7, 0.0)


def test_driver_pwl_edges_at_the_bit_boundaries():
    points = lane.driver_pwl([1, 1, -1, 0], t_start=4 * UI)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (4 * UI, 0.0)
    assert points[2] == pytest.approx((4 * UI + lane.EDGE, 1))
    assert points[3] == pytest.approx((6 * UI, 1))
    assert points[4] == pytest.approx((6 * UI + lane.EDGE, -1))
    assert points[-1] == pytest.approx((7 * UI + lane.EDGE, 0))
    times = [point[0] for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def tap_bits(levels, tap):
    return [levels[f"t{tap}w{bit}"] for bit in range(5, -1, -1)]


def test_code_levels_sign_magnitude_and_binary():
    codes = {"dcode": 12, "gcode": 5, "taps": [5, -5, 0, 31, -31],
             "strim": 32, "etrim": 21, "otrim": 64, "rtrim": 127}
    levels = lane.code_levels(codes, 0.7)
    assert [levels[f"dcode{bit}"] for bit in range(4, -1, -1)] == [0, 0.7, 0.7, 0, 0]
    assert tap_bits(levels, 0) == [0, 0, 0, 0.7, 0, 0.7]
    assert tap_bits(levels, 1) == [0.7, 0, 0, 0.7, 0, 0.7]
    assert tap_bits(levels, 2) == [0] * 6
    assert tap_bits(levels, 3) == [0, 0.7, 0.7, 0.7, 0.7, 0.7]
    assert tap_bits(levels, 4) == [0.7] * 6
    assert levels["otrim6"] == 0.7 and levels["otrim5"] == 0
    assert levels["mute"] == 0
    assert set(levels) <= set(lane.subckt_ports("rx_lane"))


@pytest.mark.parametrize("name, value", [
    ("etrim", 128), ("strim", 64), ("rtrim", -1), ("dcode", 32), ("gcode", 2.0), ("otrim", None),
])
def test_code_levels_reject_codes_out_of_range(name, value):
    codes = {"dcode": 12, "gcode": 2, "taps": [0] * 5,
             "strim": 32, "etrim": 21, "otrim": 21, "rtrim": 61}
    codes[name] = value
    with pytest.raises(ValueError):
        lane.code_levels(codes, 0.7)


@pytest.mark.parametrize("taps", [[0] * 4, [0, 0, 32, 0, 0], [0, 0, -32, 0, 0]])
def test_code_levels_reject_bad_weights(taps):
    codes = {"dcode": 12, "gcode": 2, "taps": taps,
             "strim": 32, "etrim": 21, "otrim": 21, "rtrim": 61}
    with pytest.raises(ValueError):
        lane.code_levels(codes, 0.7)


# CODES FROM THE LOGIC

TRAINED = {"weight0": -12, "weight1": 8, "weight2": 29, "weight3": 3, "weight4": -22,
           "strim": 29, "etrim": 20, "otrim": 19, "rtrim": 60, "dcode": 12, "gcode": 2, "state": 10}


def test_lane_codes_keep_the_logic_codes_in_tap_order():
    codes = lane.lane_codes(TRAINED)
    assert codes["taps"] == [-12, 8, 29, 3, -22]
    assert (codes["strim"], codes["etrim"], codes["otrim"], codes["rtrim"]) == (29, 20, 19, 60)
    assert (codes["dcode"], codes["gcode"]) == (12, 2)
    levels = lane.code_levels(codes, 0.7)
    assert tap_bits(levels, 0) == [0.7, 0, 0.7, 0.7, 0, 0]
    assert tap_bits(levels, 4) == [0.7, 0.7, 0, 0.7, 0.7, 0]


@pytest.mark.parametrize("name", ["weight3", "otrim", "gcode"])
def test_lane_codes_fail_on_a_missing_code(name):
    trained = {key: value for key, value in TRAINED.items() if key != name}
    with pytest.raises(ValueError, match=name):
        lane.lane_codes(trained)


def test_clock_edge_lands_at_the_bench_clock_delay():
    delay = 3464.75e-12
    start = lane.clock_start(delay)
    assert lane.CLOCK_PERIOD <= start < 2 * lane.CLOCK_PERIOD
    assert start == pytest.approx(257.25e-12, abs=1e-16)
    # 50 % point of the edge, from the launch of the first symbol, is the delay modulo a clock period
    late = (start + lane.EDGE / 2 - lane.IDLE_UI * UI - delay) / lane.CLOCK_PERIOD
    assert late == pytest.approx(round(late), abs=1e-9)
    assert lane.clock_start(delay + 50e-12) == pytest.approx(start + 50e-12, abs=1e-16)
    with pytest.raises(ValueError):
        lane.clock_start(float("nan"))


# TAP POLARITY

def tap_pulses(signs):
    t = np.arange(0, 1e-9, 1e-12)
    pulse = np.exp(-(((t - 500e-12) / 40e-12) ** 2)) - 0.3 * np.exp(-(((t - 600e-12) / 40e-12) ** 2))
    return np.array([sign * (0.02 + 0.005 * tap) * pulse for tap, sign in enumerate(signs)])


def test_polarity_passes_taps_that_peak_positive():
    assert lane.inverted_taps(tap_pulses([1, 1, 1, 1, 1])) == []


@pytest.mark.parametrize("signs, inverted", [
    ([1, -1, 1, 1, 1], [1]),
    ([1, 1, 1, -1, 1], [3]),
    ([-1, 1, 1, 1, -1], [0, 4]),
    ([0, 1, 1, 1, 1], [0]),
])
def test_polarity_finds_inverted_and_dead_taps(signs, inverted):
    assert lane.inverted_taps(tap_pulses(signs)) == inverted


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_reads_the_main_peak_not_the_undershoot(sign):
    t = np.arange(0, 1e-9, 1e-12)
    lobes = np.exp(-(((t - 300e-12) / 30e-12) ** 2)) - 0.6 * np.exp(-(((t - 700e-12) / 30e-12) ** 2))
    responses = tap_pulses([1, 1, 1, 1, 1])
    responses[2] = sign * 0.03 * lobes
    assert lane.inverted_taps(responses) == ([] if sign > 0 else [2])


@pytest.mark.parametrize("case", ["four rows", "nan", "flat"])
def test_polarity_rejects_garbled_responses(case):
    responses = tap_pulses([1, 1, 1, 1, 1])
    if case == "four rows":
        responses = responses[:4]
    elif case == "nan":
        responses[2, 100] = np.nan
    else:
        responses = responses[:, :0]
    with pytest.raises(ValueError):
        lane.inverted_taps(responses)


# MODEL AGREEMENT

@pytest.mark.parametrize("model_mv, lane_mv, percent", [
    (90.0, 100.0, 10.0),
    (100.0, 90.0, 100.0 / 9),
    (50.0, 100.0, 50.0),
    (200.0, 100.0, 100.0),
    (120.0, 120.0, 0.0),
    (-10.0, 40.0, 125.0),
])
def test_model_agreement_known_answers(model_mv, lane_mv, percent):
    assert lane.model_agreement(model_mv * 1e-3, lane_mv * 1e-3) == pytest.approx(percent, rel=1e-12)


@pytest.mark.parametrize("model_v, lane_v", [
    (None, 0.1), (0.1, None), (float("nan"), 0.1), (0.1, float("inf")), ("tall", 0.1),
    (0.1, 0.0), (0.1, -0.02),
])
def test_model_agreement_fails_without_two_heights_and_an_open_eye(model_v, lane_v):
    with pytest.raises(ValueError):
        lane.model_agreement(model_v, lane_v)


# DESERIALISER OUTPUT

def test_received_words_sampled_on_rising_edges():
    t = np.arange(0, 8e-9, 1e-12)
    clock = square_clock(t, 800e-12, 1e-9)
    result = {"x": t, "ck1g25": clock}
    # each word launched on the falling edge: bit k of word n is (n + k) % 2
    fall_times = 1e-9 + 400e-12 + 800e-12 * np.arange(-2, 10)
    for bit, name in enumerate(lane.DATA):
        level = np.zeros_like(t)
        for index, fall in enumerate(fall_times):
            level[t >= fall] = 0.7 * ((index + bit) % 2)
        result[name] = level
    words = lane.received_words(result, t_from=0.0)
    assert len(words) == 9
    # the first rising edge at 1.0 ns sees the word launched at 0.6 ns (index 1)
    assert list(words[0]) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert list(words[1]) == [0, 1, 0, 1, 0, 1, 0, 1]


def test_received_words_needs_edges():
    t = np.arange(0, 2e-9, 1e-12)
    result = {"x": t, "ck1g25": np.zeros_like(t)}
    result.update({name: np.zeros_like(t) for name in lane.DATA})
    with pytest.raises(spice.SimulationError):
        lane.received_words(result, t_from=0.0)


def test_short_run_is_a_failure():
    result = {"x": np.linspace(0, 10e-9, 11)}
    assert lane.complete(result, 10e-9) is result
    with pytest.raises(spice.SimulationError):
        lane.complete(result, 12e-9)


def test_codes_come_from_the_corner_or_fail():
    path = Path(__file__).parent / "cases/delay_codes_tt_only.json"
    codes = lane.load_codes(spice.corner_named("tt"), path)
    assert (codes["dcode"], codes["gcode"]) == (12, 2)
    with pytest.raises(spice.SimulationError):
        lane.load_codes(spice.corner_named("ff_cold"), path)
