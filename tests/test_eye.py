import numpy as np
import pytest

from loctapline.measure import eye
from loctapline.measure.eye import eye_metrics, sample
from loctapline.measure.prbs import prbs7

UI = 100e-12
T_FIRST = 200e-12
STEP = 0.5e-12
AMPLITUDE = 0.1


def nrz(levels, edge=10e-12, shifts=None):
    """Piecewise-linear NRZ: level k is held around T_FIRST + k * UI, and each
    edge is linear over `edge`, centred on the bit boundary plus its shift."""
    levels = np.asarray(levels, dtype=float)
    if shifts is None:
        shifts = np.zeros(levels.size - 1)
    corners_t = [T_FIRST - UI]
    corners_v = [levels[0]]
    for k in range(levels.size - 1):
        boundary = T_FIRST + (k + 0.5) * UI + shifts[k]
        corners_t += [boundary - edge / 2, boundary + edge / 2]
        corners_v += [levels[k], levels[k + 1]]
    corners_t.append(T_FIRST + levels.size * UI)
    corners_v.append(levels[-1])
    t = T_FIRST - UI + STEP * np.arange(round((levels.size + 1) * UI / STEP) + 1)
    return t, np.interp(t, corners_t, corners_v)


def jittered_prbs(isi=0.0):
    # Boundaries alternate between 5 ps early and 5 ps late. Without ISI the
    # eye closes where early edges cross (+45 ps) and where late edges cross
    # (-45 ps), so it is 0.9 UI wide.
    bits = prbs7(254)
    previous = np.concatenate([[0], bits[:-1]])
    levels = AMPLITUDE * (2 * bits - 1) + isi * (2 * previous - 1)
    shifts = np.where(np.arange(bits.size - 1) % 2 == 0, -5e-12, 5e-12)
    t, v = nrz(levels, shifts=shifts)
    return t, v, bits


# SAMPLING

def test_sample_interpolates_linearly():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, -2.0, 1.0])
    result = sample(t, v, [0.0, 0.5, 2.0, 2.5, 3.5, 4.0])
    assert result == pytest.approx([0.0, 1.0, 0.0, -1.0, -0.5, 1.0], abs=1e-12)


@pytest.mark.parametrize("t, v, times", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [-0.1]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [np.nan]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], []),
])
def test_sample_rejects_bad_input(t, v, times):
    with pytest.raises(ValueError):
        sample(t, v, times)


# EYE OF A SINE

def test_sine_eye_with_shifted_centre():
    # v = A cos(pi (t - T_FIRST - d) / UI) carries 1010..., so h(p) = 2A cos(pi (p - d) / UI)
    delay = 20e-12
    t = np.arange(0, 4000e-12, STEP)
    v = AMPLITUDE * np.cos(np.pi * (t - T_FIRST - delay) / UI)
    bits = np.arange(32) % 2 == 0
    result = eye_metrics(t, v, bits.astype(int), T_FIRST, UI)
    assert result.height_v == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    assert result.best_phase_s == pytest.approx(delay, abs=1e-15)
    assert result.height_at_zero_v == pytest.approx(2 * AMPLITUDE * np.cos(0.2 * np.pi), rel=1e-4)
    # Open from -30 ps up to the end of the sweep at +50 ps
    assert result.width_ui == pytest.approx(0.8, abs=2e-3)


@pytest.mark.parametrize("offset", [AMPLITUDE / 2, -AMPLITUDE / 2])
def test_width_is_taken_at_zero_threshold(offset):
    # Shifted by c, the ones sit at A cos(pi p / UI) + c and the zeros at -A cos(pi p / UI) + c,
    # so both clear zero only while A cos(pi p / UI) > |c|: |p| < UI / 3 for c = A / 2. Some
    # threshold still separates them over the whole sweep.
    t = np.arange(0, 4000e-12, STEP)
    v = AMPLITUDE * np.cos(np.pi * (t - T_FIRST) / UI) + offset
    bits = np.arange(32) % 2 == 0
    result = eye_metrics(t, v, bits.astype(int), T_FIRST, UI)
    assert result.height_v == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    assert result.width_ui == pytest.approx(2 / 3, abs=2e-3)


# EYE OF A TRAPEZOID

def test_clean_trapezoid_is_open_for_the_whole_ui():
    # Without jitter the worst one and worst zero only meet mid-edge, at +-UI/2
    bits = prbs7(127)
    t, v = nrz(AMPLITUDE * (2.0 * bits - 1))
    result = eye_metrics(t, v, bits, T_FIRST, UI)
    assert result.height_v == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert result.width_ui == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("phases", [101, 37])
def test_jittered_trapezoid_eye(phases):
    t, v, bits = jittered_prbs()
    result = eye_metrics(t, v, bits, T_FIRST, UI, phases=phases)
    assert result.height_v == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert result.height_at_zero_v == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert result.width_ui == pytest.approx(0.9, abs=1e-6)
    assert result.best_phase_s == pytest.approx(0.0, abs=1e-15)


def test_post_cursor_isi_closes_the_eye():
    isi = 0.02
    t, v, bits = jittered_prbs(isi)
    result = eye_metrics(t, v, bits, T_FIRST, UI)
    assert result.height_v == pytest.approx(2 * AMPLITUDE - 2 * isi, rel=1e-6)
    assert result.height_at_zero_v == pytest.approx(2 * AMPLITUDE - 2 * isi, rel=1e-6)
    # On the late edges at the left, a rise from -A - c and a fall from A + c
    # meet 0.5 + c / 2A = 0.6 of the way through, at -44 ps. The right side
    # still closes at +45 ps.
    assert result.width_ui == pytest.approx(0.89, abs=1e-6)


@pytest.mark.parametrize("one_at, zero_at", [(5, 20), (20, 5)])
def test_worst_one_and_worst_zero_in_either_position(one_at, zero_at):
    bits = prbs7(64)
    bits[one_at] = 1
    bits[zero_at] = 0
    # Opposite neighbours, so both weak bits are best at the centre
    bits[[one_at - 1, one_at + 1]] = 0
    bits[[zero_at - 1, zero_at + 1]] = 1
    levels = AMPLITUDE * (2.0 * bits - 1)
    levels[one_at] = 0.3 * AMPLITUDE
    levels[zero_at] = -0.2 * AMPLITUDE
    t, v = nrz(levels)
    result = eye_metrics(t, v, bits, T_FIRST, UI)
    assert result.height_at_zero_v == pytest.approx(0.5 * AMPLITUDE, rel=1e-6)
    assert result.height_v == pytest.approx(0.5 * AMPLITUDE, rel=1e-6)


def test_swapped_polarity_gives_a_closed_eye():
    t, v, bits = jittered_prbs()
    result = eye_metrics(t, -v, bits, T_FIRST, UI)
    assert result.height_v == pytest.approx(-2 * AMPLITUDE, rel=1e-6)
    assert result.height_at_zero_v == pytest.approx(-2 * AMPLITUDE, rel=1e-6)
    assert result.width_ui == 0.0


# BAD INPUT

def test_eye_rejects_nan():
    t, v, bits = jittered_prbs()
    v[1000] = np.nan
    with pytest.raises(ValueError):
        eye_metrics(t, v, bits, T_FIRST, UI)


def test_eye_rejects_mismatched_lengths():
    t, v, bits = jittered_prbs()
    with pytest.raises(ValueError):
        eye_metrics(t, v[:-1], bits, T_FIRST, UI)


def test_eye_rejects_bits_beyond_the_waveform():
    t, v, bits = jittered_prbs()
    with pytest.raises(ValueError):
        eye_metrics(t, v, np.concatenate([bits, [0, 1]]), T_FIRST, UI)
    with pytest.raises(ValueError):
        eye_metrics(t, v, bits, T_FIRST - UI, UI)


@pytest.mark.parametrize("bits, ui, phases", [
    (np.ones(20, dtype=int), UI, 101),
    (np.zeros(20, dtype=int), UI, 101),
    (np.array([], dtype=int), UI, 101),
    (np.array([0, 1, 2, 1]), UI, 101),
    (np.array([0, 1, 0, 1]), 0.0, 101),
    (np.array([0, 1, 0, 1]), np.nan, 101),
    (np.array([0, 1, 0, 1]), None, 101),
    (np.array([0, 1, 0, 1]), UI, 1),
])
def test_eye_rejects_bad_arguments(bits, ui, phases):
    t, v, _ = jittered_prbs()
    with pytest.raises(ValueError):
        eye_metrics(t, v, bits, T_FIRST, ui, phases=phases)


def test_widest_open_run_picks_the_wider_in_either_order():
    grid = np.arange(11.0)
    narrow_first = np.array([-1, 1, -1, -1, 1, 1, 1, -1, -1, -1, -1], dtype=float)
    # crossings half-way between points: the lone point is 1 wide, the run of three is 3
    width, centre = eye.widest_open_run(grid, narrow_first)
    assert width == pytest.approx(3.0)
    assert centre == pytest.approx(5.0)
    width, centre = eye.widest_open_run(grid, narrow_first[::-1])
    assert width == pytest.approx(3.0)
    assert centre == pytest.approx(5.0)


def test_widest_open_run_counts_a_zero_only_when_asked():
    grid = np.arange(5.0)
    margin = np.array([-1.0, 0.0, 0.0, 0.0, -1.0])
    assert eye.widest_open_run(grid, margin)[0] == 0.0
    assert np.isnan(eye.widest_open_run(grid, margin)[1])
    width, centre = eye.widest_open_run(grid, margin, open_at_zero=True)
    assert width == pytest.approx(2.0)
    assert centre == pytest.approx(2.0)
