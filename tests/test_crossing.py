import math

import numpy as np
import pytest

from loctapline.measure.crossing import bisect_switch, crossing, crossings, steps_for, worst


def ramp_wave():
    # 0 V until 10 ps, up to 0.7 V at 20 ps, flat, down to 0 V from 60 to 80 ps
    t = np.array([0, 10, 20, 60, 80, 100]) * 1e-12
    v = np.array([0, 0, 0.7, 0.7, 0.0, 0.0])
    return t, v


# LEVEL CROSSINGS

def test_rising_crossing_is_interpolated():
    t, v = ramp_wave()
    assert crossing(t, v, 0.35, "rising") == pytest.approx(15e-12, abs=1e-18)
    assert crossing(t, v, 0.175, "rising") == pytest.approx(12.5e-12, abs=1e-18)


def test_falling_crossing_is_not_the_rising_one():
    t, v = ramp_wave()
    assert crossing(t, v, 0.35, "falling") == pytest.approx(70e-12, abs=1e-18)
    assert crossing(t, v, 0.525, "falling") == pytest.approx(65e-12, abs=1e-18)


def test_sine_crossings_have_the_known_period():
    t = np.linspace(0, 1e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * t - 0.3)
    rising = crossings(t, v, 0.35, "rising")
    expected = (0.3 / (2 * np.pi) + np.arange(5)) * 200e-12
    assert np.allclose(rising, expected, atol=1e-15)
    falling = crossing(t, v, 0.35, "falling")
    assert falling == pytest.approx(expected[0] + 100e-12, abs=1e-15)
    assert len(crossings(t, v, 0.35, "either")) == 10


def test_first_and_last_in_either_order():
    t = np.arange(6) * 1e-12
    early_high = np.array([0, 1, 0, 0, 0.5, 0])
    late_high = np.array([0, 0.5, 0, 0, 1, 0])
    assert crossing(t, early_high, 0.25, which="first") == pytest.approx(0.25e-12)
    assert crossing(t, late_high, 0.25, which="first") == pytest.approx(0.5e-12)
    assert crossing(t, early_high, 0.25, which="last") == pytest.approx(3.5e-12)
    assert crossing(t, late_high, 0.25, which="last") == pytest.approx(3.25e-12)


def test_after_skips_earlier_edges():
    t, v = ramp_wave()
    assert crossing(t, v, 0.35, "either", after=30e-12) == pytest.approx(70e-12)
    with pytest.raises(ValueError):
        crossing(t, v, 0.35, "rising", after=30e-12)


def test_sample_on_the_level_counts_once():
    t = np.arange(5) * 1.0
    v = np.array([0.0, 0.5, 0.5, 1.0, 1.0])
    assert crossings(t, v, 0.5, "either") == [1.0]


# BAD INPUT

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        crossing(t, v, 0.5)


def test_no_crossing_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        crossing(t, 0.2 * t, 0.5)
    with pytest.raises(ValueError):
        crossing(t, t, 0.5, "falling")


def test_bad_arguments_raise():
    t, v = ramp_wave()
    with pytest.raises(ValueError):
        crossing(t, v, 0.35, "up")
    with pytest.raises(ValueError):
        crossing(t, v, math.nan)
    with pytest.raises(ValueError):
        crossing(t, v, 0.35, which="best")


# WORST OF SEVERAL

def test_worst_in_both_orders():
    assert worst([31.5, 48.0]) == 48.0
    assert worst([48.0, 31.5]) == 48.0
    assert worst([-3.0, 2.0], key=min) == -3.0
    assert worst([2.0, -3.0], key=min) == -3.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_rejects_missing_values(values):
    with pytest.raises(ValueError):
        worst(values)


# BISECTION

def test_bisection_finds_a_switch_to_the_resolution():
    switch = 41.3e-12
    calls = []

    def decide(x):
        calls.append(x)
        return x < switch

    steps = steps_for(150e-12, 0.5e-12)
    found = bisect_switch(decide, -30e-12, 120e-12, steps)
    assert abs(found - switch) <= 0.5e-12
    assert len(calls) == steps + 2


def test_bisection_works_with_either_polarity():
    assert bisect_switch(lambda x: x > 3.0, 0.0, 8.0, 12) == pytest.approx(3.0, abs=8 / 2 ** 13)
    assert bisect_switch(lambda x: x < 3.0, 0.0, 8.0, 12) == pytest.approx(3.0, abs=8 / 2 ** 13)


def test_bisection_needs_a_switch_inside():
    with pytest.raises(ValueError):
        bisect_switch(lambda x: True, 0.0, 1.0, 5)
    with pytest.raises(ValueError):
        bisect_switch(lambda x: x > 0.5, 1.0, 0.0, 5)
    with pytest.raises(ValueError):
        bisect_switch(lambda x: x > 0.5, 0.0, math.nan, 5)
    with pytest.raises(ValueError):
        bisect_switch(lambda x: x > 0.5, 0.0, 1.0, 0)


def test_steps_for_resolution():
    assert steps_for(150e-12, 0.5e-12) == 8
    assert 150e-12 / 2 ** (steps_for(150e-12, 0.5e-12) + 1) <= 0.5e-12
    with pytest.raises(ValueError):
        steps_for(0.0, 1.0)
