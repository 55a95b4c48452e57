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


def test_code_levels_sign_magnitude_and_binary():
    codes = {"dcode": 12, "gcode": 5, "taps": [-5, 31, 0, 1, -31],
             "strim": 32, "etrim": 21, "otrim": 64, "rtrim": 127}
    levels = lane.code_levels(codes, 0.7)
    assert [levels[f"dcode{bit}"] for bit in range(4, -1, -1)] == [0, 0.7, 0.7, 0, 0]
    assert [levels[f"t0w{bit}"] for bit in range(5, -1, -1)] == [0.7, 0, 0, 0.7, 0, 0.7]
    assert [levels[f"t1w{bit}"] for bit in range(5, -1, -1)] == [0, 0.7, 0.7, 0.7, 0.7, 0.7]
    assert [levels[f"t4w{bit}"] for bit in range(5, -1, -1)] == [0.7] * 6
    assert levels["otrim6"] == 0.7 and levels["otrim5"] == 0
    assert levels["mute"] == 0
    assert set(levels) <= set(lane.subckt_ports("rx_lane"))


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
