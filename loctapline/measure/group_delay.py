"""Group delay from an AC sweep, its value at a frequency and its ripple over a band."""

import numpy as np


def _checked(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.ndim != 1:
        raise ValueError("frequency and %s must be one-dimensional" % name)
    if freq.size != values.size:
        raise ValueError("frequency has %d points and %s has %d" % (freq.size, name, values.size))
    if freq.size < 3:
        raise ValueError("at least three points are needed, got %d" % freq.size)
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise ValueError("frequency or %s holds values that are not finite" % name)
    if np.any(freq <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise strictly")
    return freq, values


def group_delay(freq, response):
    """Group delay in seconds, -d(phase)/d(omega), from a complex response."""
    freq, response = _checked(freq, response, "response")
    if not np.iscomplexobj(response):
        raise ValueError("the response must be complex")
    if np.any(response == 0):
        raise ValueError("the response is zero at some frequency, so its phase is undefined")
    return group_delay_from_phase(freq, np.angle(response))


def group_delay_from_phase(freq, phase):
    """Group delay in seconds from a phase in radians, wrapped or not."""
    freq, phase = _checked(freq, phase, "phase")
    if np.iscomplexobj(phase):
        raise ValueError("the phase must be real")
    # np.unwrap assumes less than pi between neighbours, so the sweep must be dense enough
    if np.any(np.abs(np.diff(np.unwrap(phase))) > np.pi / 2):
        raise ValueError("the phase moves by more than pi/2 between points: sweep more densely")
    return -np.gradient(np.unwrap(phase), 2 * np.pi * freq)


def delay_at(freq, delay, at):
    """Group delay at one frequency, interpolated linearly; the frequency must lie in the sweep."""
    freq, delay = _checked(freq, delay, "delay")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError("%g Hz lies outside the sweep (%g to %g Hz)" % (at, freq[0], freq[-1]))
    return float(np.interp(at, freq, delay))


def ripple(freq, delay, low, high):
    """Peak-to-peak group delay from low to high, both ends included by interpolation."""
    freq, delay = _checked(freq, delay, "delay")
    if not low < high:
        raise ValueError("the band must rise (low %g, high %g)" % (low, high))
    if low < freq[0] or high > freq[-1]:
        raise ValueError("the band %g to %g Hz is not inside the sweep" % (low, high))
    inside = (freq > low) & (freq < high)
    band = np.concatenate(([delay_at(freq, delay, low)], delay[inside], [delay_at(freq, delay, high)]))
    return float(band.max() - band.min())
