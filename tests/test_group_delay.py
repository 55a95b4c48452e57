import numpy as np
import pytest

from loctapline.measure.group_delay import delay_at, group_delay, group_delay_from_phase, ripple

FREQ = np.logspace(7, 10, 2001)


def test_pure_delay_is_recovered():
    tau = 50e-12
    response = np.exp(-2j * np.pi * FREQ * tau)
    delay = group_delay(FREQ, response)
    assert np.max(np.abs(delay - tau)) < 0.05e-12


def test_advance_gives_negative_delay():
    response = np.exp(+2j * np.pi * FREQ * 50e-12)
    assert delay_at(FREQ, group_delay(FREQ, response), 1e9) == pytest.approx(-50e-12, abs=0.05e-12)


def test_first_order_pole_matches_analytic():
    pole = 2e9
    response = 1 / (1 + 1j * FREQ / pole)
    expected = 1 / (2 * np.pi * pole) / (1 + (FREQ / pole) ** 2)
    delay = group_delay(FREQ, response)
    for at in (1e8, 1e9, 2e9, 5e9):
        assert delay_at(FREQ, delay, at) == pytest.approx(np.interp(at, FREQ, expected), rel=2e-3)


def test_unwrapped_and_wrapped_phase_agree():
    phase = -2 * np.pi * FREQ * 200e-12
    wrapped = np.angle(np.exp(1j * phase))
    assert np.allclose(group_delay_from_phase(FREQ, phase), group_delay_from_phase(FREQ, wrapped))


def test_ripple_with_peak_before_dip():
    freq = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert ripple(freq, np.array([50.0, 53.0, 49.0, 47.0, 50.0]), 1.0, 5.0) == pytest.approx(6.0)


def test_ripple_with_dip_before_peak():
    freq = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert ripple(freq, np.array([50.0, 47.0, 49.0, 53.0, 50.0]), 1.0, 5.0) == pytest.approx(6.0)


def test_ripple_keeps_to_its_band():
    freq = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    delay = np.array([90.0, 50.0, 52.0, 51.0, 10.0])
    assert ripple(freq, delay, 2.0, 4.0) == pytest.approx(2.0)
    assert ripple(freq, delay, 1.5, 4.0) == pytest.approx(20.0)


def test_delay_at_interpolates():
    assert delay_at([1.0, 2.0, 3.0], [10.0, 20.0, 40.0], 2.5) == pytest.approx(30.0)


@pytest.mark.parametrize("freq, values", [
    ([], []),
    ([1.0, 2.0, np.nan, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, np.nan, 3.0, 4.0]),
    ([1.0, 3.0, 2.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 2.0, 4.0], [1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([-1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
])
def test_garbled_input_raises(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    with pytest.raises(ValueError):
        group_delay_from_phase(freq, values)
    with pytest.raises(ValueError):
        ripple(freq, values, 1.5, 2.5)
    with pytest.raises(ValueError):
        group_delay(freq, values + 0j)


def test_band_and_point_outside_the_sweep_raise():
    freq = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        ripple(freq, np.array([1.0, 2.0, 3.0]), 0.5, 2.0)
    with pytest.raises(ValueError):
        ripple(freq, np.array([1.0, 2.0, 3.0]), 2.5, 2.0)
    with pytest.raises(ValueError):
        delay_at(freq, np.array([1.0, 2.0, 3.0]), 4.0)


def test_sparse_sweep_raises():
    freq = np.linspace(1e9, 1e10, 5)
    with pytest.raises(ValueError):
        group_delay(freq, np.exp(-2j * np.pi * freq * 1e-9))


def test_real_response_and_zero_response_raise():
    with pytest.raises(ValueError):
        group_delay(FREQ, np.ones(FREQ.size))
    with pytest.raises(ValueError):
        group_delay(FREQ, np.zeros(FREQ.size, dtype=complex))
