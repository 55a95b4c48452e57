import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from loctapline.measure.group_delay import group_delay_from_phase


class FitError(ValueError):
    pass


def _finite(name, *arrays):
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0:
            raise FitError(f"{name}: no data")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: values that are not finite")
        out.append(array)
    return out


def _rising(name, values):
    if np.any(np.diff(values) <= 0):
        raise FitError(f"{name} must rise strictly")


def _in_band(name, freq, response, band, least):
    """The sweep's points inside the band, after the checks both fits make."""
    freq, response = _finite(name, freq, response)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise FitError(f"{name}: frequency and response must be matching 1-D arrays")
    _rising(f"{name} frequency", freq)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < least:
        raise FitError(f"{name}: fewer than {least} points in the band")
    return freq[inside], response[inside]


# DELAY CELL IIR

def iir_response(b, a, freq, sample_s):
    z = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) * sample_s)
    powers = z[:, None] ** np.arange(len(b))[None, :]
    return (powers @ np.asarray(b)) / (powers[:, :len(a)] @ np.asarray(a))


def fit_iir3(freq, response, sample_s, band=(1e8, 2e10), iterations=20):
    """Third-order IIR (b0..b3, a0 = 1 .. a3) at sample_s, fitted to a measured complex
    response by Steiglitz-McBride and refined on the complex error, then scaled to unity
    DC gain. Returns b, a and the DC gain of the fit."""
    f, h = _in_band("IIR fit", freq, response, band, 12)
    z = np.exp(-2j * np.pi * f * sample_s)
    powers = z[:, None] ** np.arange(4)[None, :]

    # equation error, reweighted by the last denominator
    weight = np.ones(len(f))
    for _ in range(iterations):
        columns = np.hstack([powers, -h[:, None] * powers[:, 1:]])
        rows = weight[:, None] * columns
        target = weight * h
        matrix = np.vstack([rows.real, rows.imag])
        vector = np.concatenate([target.real, target.imag])
        solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = 1 / np.abs(powers @ np.concatenate([[1.0], solution[4:]]))

    def error(x):
        difference = (powers @ x[:4]) / (powers @ np.concatenate([[1.0], x[4:]])) - h
        return np.concatenate([difference.real, difference.imag])

    refined = least_squares(error, solution, xtol=1e-15, ftol=1e-15, gtol=1e-15).x
    a = np.concatenate([[1.0], refined[4:]])
    gain = refined[:4].sum() / a.sum()
    if np.any(np.abs(np.roots(a)) >= 1):
        raise FitError("IIR fit: the fitted filter is unstable")
    if not np.isfinite(gain) or gain == 0:
        raise FitError("IIR fit: the fitted filter has no DC gain")
    return refined[:4] / gain, a, float(gain)


def iir_agreement(b, a, freq, response, sample_s, band=(1e8, 5e9)):
    """Largest group-delay error (s) and gain error (dB) of the IIR against the measured
    response, over the band, with the measured response normalised to its DC gain."""
    freq, response = _finite("IIR check", freq, response)
    if np.any(freq <= 0) or freq[0] > band[0]:
        raise FitError("IIR check: the sweep must start below the band")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise FitError("IIR check: fewer than 3 points in the band")
    f = freq[inside]
    measured = response[inside] / abs(response[0])
    model = iir_response(b, a, f, sample_s)
    delay_error = (group_delay_from_phase(f, np.unwrap(np.angle(model)))
                   - group_delay_from_phase(f, np.unwrap(np.angle(measured))))
    gain_error = 20 * np.log10(np.abs(model) / np.abs(measured))
    return float(np.max(np.abs(delay_error))), float(np.max(np.abs(gain_error)))


# SUMMING NODE

def fit_two_poles(freq, response, band=(1e7, 4e10)):
    """Transresistance and two real poles (Hz, ascending) of R / ((1 + jf/p1)(1 + jf/p2))."""
    f, h = _in_band("pole fit", freq, response, band, 8)
    resistance = float(np.real(h[0]))
    if resistance <= 0:
        raise FitError("pole fit: the low-frequency transresistance is not positive")

    # start from the -3 dB point, split into two poles a decade apart
    below = np.nonzero(np.abs(h) < abs(resistance) / np.sqrt(2))[0]
    if not len(below):
        raise FitError("pole fit: the response never falls 3 dB inside the band")
    corner = f[below[0]]

    def error(x):
        scale, p1, p2 = np.exp(x)
        s = 1j * f
        model = scale / ((1 + s / p1) * (1 + s / p2))
        return np.concatenate([(model - h).real, (model - h).imag]) / resistance

    start = np.log([resistance, corner * 1.2, corner * 5])
    fitted = least_squares(error, start, xtol=1e-14, ftol=1e-14)
    resistance = float(np.exp(fitted.x[0]))
    poles = np.sort(np.exp(fitted.x[1:]))
    if not np.all(np.isfinite(poles)) or np.any(poles <= 0):
        raise FitError("pole fit: poles that are not positive")
    return resistance, poles


# TABLES BUILT FROM BIT WEIGHTS

def signed_table(measured, full_scale=31, check_tolerance=0.01):
    """gm of every signed code: the zero code plus the code times the gm of one unit, which
    is taken at each magnitude bit and at full scale of either sign and interpolated in the
    magnitude between them, because a unit's gm falls slightly as more units draw current
    from the bus. Every measured code is a check, within check_tolerance of full scale."""
    measured = {int(code): float(value) for code, value in measured.items()}
    _finite("tap table", list(measured.values()))
    bits = [1 << k for k in range(int(full_scale).bit_length())]
    magnitudes = sorted(set(bits + [full_scale]))
    needed = [0] + magnitudes + [-magnitude for magnitude in magnitudes]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise FitError(f"tap table: codes {missing} were not measured")
    zero = measured[0]

    def unit(sign, magnitude):
        units = [(measured[sign * m] - zero) / (sign * m) for m in magnitudes]
        return float(np.interp(magnitude, magnitudes, units))

    def built(code):
        if code == 0:
            return zero
        sign = 1 if code > 0 else -1
        return zero + code * unit(sign, abs(code))

    table = np.array([built(code) for code in range(-full_scale, full_scale + 1)])
    scale = abs(built(full_scale))
    for code, value in measured.items():
        if abs(built(code) - value) > check_tolerance * scale:
            raise FitError(f"tap table: code {code} measured {value:.6g}, "
                           f"interpolated {built(code):.6g}")
    codes = np.arange(-full_scale, full_scale + 1)
    if np.any(np.sign(table[codes != 0]) != np.sign(codes[codes != 0])):
        raise FitError("tap table: a code has the wrong sign")
    if np.any(np.diff(table) <= 0):
        raise FitError("tap table: gm does not rise with the code")
    return table


def unsigned_table(measured, width=6, check_steps=0.5):
    """Value at every code 0 .. 2**width - 1 from code 0 and the weight of each bit; every
    other measured code is a check, within check_steps of the mean step."""
    measured = {int(code): float(value) for code, value in measured.items()}
    _finite("trim table", list(measured.values()))
    bits = [1 << k for k in range(width)]
    missing = [code for code in [0] + bits if code not in measured]
    if missing:
        raise FitError(f"trim table: codes {missing} were not measured")

    def built(code):
        return measured[0] + sum(measured[bit] - measured[0] for bit in bits if code & bit)

    top = (1 << width) - 1
    table = np.array([built(code) for code in range(top + 1)])
    # A falling or uneven table is the circuit's own and is kept as measured, for the loop to
    # judge. Only a flat one leaves nothing to check the bits against.
    step = abs(table[-1] - table[0]) / top
    if step == 0:
        raise FitError("trim table: code 0 and the top code give the same value")
    for code, value in measured.items():
        if abs(built(code) - value) > check_steps * step:
            raise FitError(f"trim table: code {code} measured {value:.6g}, "
                           f"built from the bits {built(code):.6g}")
    return table


def spline_table(measured, checks, codes, tolerance):
    """A smooth table over codes through the measured points, each check within tolerance."""
    points = sorted((int(code), float(value)) for code, value in measured.items())
    x = np.array([code for code, _ in points], dtype=float)
    y = np.array([value for _, value in points])
    _finite("threshold table", y, list(checks.values()))
    if len(x) < 4:
        raise FitError("threshold table: fewer than four measured codes")
    if x[0] > codes[0] or x[-1] < codes[-1]:
        raise FitError("threshold table: the measured codes do not span the table")
    _rising("threshold table", y)
    spline = CubicSpline(x, y)
    for code, value in checks.items():
        if abs(spline(code) - value) > tolerance:
            raise FitError(f"threshold table: code {code} measured {value:.6g}, "
                           f"interpolated {float(spline(code)):.6g}")
    table = spline(np.asarray(codes, dtype=float))
    _rising("threshold table", table)
    return table


# FRONT END

def high_pass_tau(freq, coupled, shorted):
    """Time constant of a first-order high-pass from the ratio of two responses, taken
    over the decade around its corner."""
    freq, coupled, shorted = _finite("coupling", freq, coupled, shorted)
    if not (freq.shape == coupled.shape == shorted.shape):
        raise FitError("coupling: responses of different lengths")
    if np.any(shorted == 0):
        raise FitError("coupling: the reference response is zero")
    ratio = coupled / shorted
    omega = 2 * np.pi * freq
    usable = (np.abs(ratio) > 0.3) & (np.abs(ratio) < 0.95) & (ratio.imag > 0)
    if np.count_nonzero(usable) < 3:
        raise FitError("coupling: the corner lies outside the sweep")
    taus = ratio.real[usable] / (omega[usable] * ratio.imag[usable])
    return float(np.median(taus))


def step_tau(time, value, step_time):
    """Time from step_time to 63.2 % of the settled change; the last point is the settled
    value and must sit at least five time constants after the step."""
    time, value = _finite("step", time, value)
    _rising("step time", time)
    if not time[0] <= step_time < time[-1]:
        raise FitError("step: the step lies outside the record")
    start = float(np.interp(step_time, time, value))
    change = value[-1] - start
    if change == 0:
        raise FitError("step: no response")
    level = start + change * (1 - np.exp(-1))
    after = time > step_time
    progress = (value[after] - start) / change
    crossed = np.nonzero(progress >= 1 - np.exp(-1))[0]
    if not len(crossed):
        raise FitError("step: 63 % is never reached")
    k = np.nonzero(after)[0][crossed[0]]
    t = time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1])
    tau = float(t - step_time)
    if time[-1] - step_time < 5 * tau:
        raise FitError("step: the record ends before five time constants")
    return tau


def sampled(time, value, start, step, count):
    """value at start + k step, k = 0 .. count - 1, interpolated; the record must cover it."""
    time, value = _finite("pulse", time, value)
    _rising("pulse time", time)
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise FitError("pulse: the record does not cover the sampled window")
    return np.interp(grid, time, value)
