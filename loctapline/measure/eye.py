from typing import NamedTuple

import numpy as np

from loctapline.measure.inputs import scalar, waveform


class EyeResult(NamedTuple):
    height_v: float            # largest inner height over the phases, negative when closed
    width_ui: float            # widest run of phases open at zero threshold
    best_phase_s: float        # phase offset of the largest height
    height_at_zero_v: float    # inner height at the nominal sampling instant


def _sample(t, v, times):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no sampling times given")
    if not np.all(np.isfinite(times)):
        raise ValueError("sampling times contain NaN or infinite values")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sampling times {times.min():.6g} to {times.max():.6g} s fall "
                         f"outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, v)


def sample(t, v, times):
    """The waveform (t, v) at the given times, by linear interpolation."""
    t, v = waveform(t, v)
    return _sample(t, v, times)


def eye_metrics(t, v, bits, t_first, ui, phases=101):
    """Inner eye height and width of a differential slicer input.

    bits[k] is the bit sampled nominally at t_first + k * ui. The sampling
    instant is swept over phases points from -ui/2 to +ui/2, and at each phase
    the inner height is the lowest one minus the highest zero. The width is the
    widest run of phases where every one lies above zero and every zero below it,
    the threshold that the trimmed slicers decide at.
    """
    t, v = waveform(t, v)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D array")
    if bits.dtype.kind not in "biuf" or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must contain only 0 and 1")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("bits must contain both ones and zeros")
    t_first = scalar("t_first", t_first)
    ui = scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if isinstance(phases, (bool, np.bool_)) or not isinstance(phases, (int, np.integer)):
        raise ValueError(f"phases must be an integer, got {phases!r}")
    if phases < 3:
        raise ValueError(f"phases must be at least 3, got {phases}")

    # Inner height at every phase
    nominal = t_first + np.arange(bits.size) * ui
    grid = np.linspace(-ui / 2, ui / 2, phases)
    levels = _sample(t, v, nominal[None, :] + grid[:, None])
    lowest_one = levels[:, ones].min(axis=1)
    highest_zero = levels[:, ~ones].max(axis=1)
    heights = lowest_one - highest_zero
    margin = np.minimum(lowest_one, -highest_zero)
    at_zero = _sample(t, v, nominal)
    height_at_zero = at_zero[ones].min() - at_zero[~ones].max()

    # Best phase, ties to the one nearest the nominal instant
    tallest = np.flatnonzero(heights == heights.max())
    best = tallest[np.argmin(np.abs(grid[tallest]))]

    return EyeResult(float(heights[best]), float(widest_open_run(grid, margin)[0] / ui),
                     float(grid[best]), float(height_at_zero))


def widest_open_run(grid, margin, open_at_zero=False):
    """Width and centre of the widest run of the grid where margin is above zero (or at it,
    with open_at_zero); (0, nan) where nothing is open.

    The ends of each run are placed where the margin crosses zero, by linear interpolation to
    the neighbouring closed point, so the width does not depend on the grid step.
    """
    open_ = margin >= 0 if open_at_zero else margin > 0
    best = (0.0, float("nan"))
    index = 0
    while index < grid.size:
        if not open_[index]:
            index += 1
            continue
        start = index
        while index < grid.size and open_[index]:
            index += 1
        stop = index - 1

        left = grid[start]
        if start > 0:
            left = _crossing(grid[start - 1], grid[start], margin[start - 1], margin[start])
        right = grid[stop]
        if stop < grid.size - 1:
            right = _crossing(grid[stop], grid[stop + 1], margin[stop], margin[stop + 1])
        if right - left > best[0]:
            best = (right - left, 0.5 * (left + right))
    return best


def _crossing(x0, x1, h0, h1):
    return x0 + (x1 - x0) * h0 / (h0 - h1)
