import numpy as np
import pytest

from loctapline.measure.fit import code_bits, fit_taps

UI = 100e-12
HALF = UI / 2
STEP = 0.5e-12
T_REF = 100e-12
CURSOR = 600e-12
AMPLITUDE = 0.05
TIME = STEP * np.arange(6000)

# A T/2 FIR with a pre-cursor tap, and unequal tap gains with the main tap strongest
EQUALISER = np.array([-0.2, 1.0, -0.2, -0.35, 0.1])
GAINS = np.array([0.7, 1.0, 0.9, 0.8, 0.7])


def triangle(x, half_width):
    return np.maximum(0.0, 1.0 - np.abs(x) / half_width)


def channel_pulse(t):
    # The channel is the two-sided inverse of EQUALISER at T/2, drawn as one
    # triangle a T/2 sample, each zero at the neighbouring samples. EQUALISER
    # then turns it into a single triangle at CURSOR, with no ISI at all.
    size = 4096
    inverse = np.real(np.fft.ifft(1.0 / np.fft.fft(EQUALISER, size)))
    index = np.arange(size)
    index[index > size // 2] -= size
    keep = (index >= -20) & (index <= 80)
    return sum(value * triangle(t - CURSOR - m * HALF, HALF)
               for value, m in zip(inverse[keep], index[keep]))


def channel_responses():
    return np.array([AMPLITUDE * gain * channel_pulse(TIME - k * HALF)
                     for k, gain in enumerate(GAINS)])


def evaluate(responses, codes, centre):
    """Cursor and ISI at every UI of the record, as the fit reports them."""
    combined = (np.asarray(codes)[:, None] / 31 * responses).sum(axis=0)
    first = int(np.ceil((TIME[0] - centre) / UI))
    last = int(np.floor((TIME[-1] - centre) / UI))
    cursors = np.arange(first, last + 1)
    y = np.interp(centre + cursors * UI, TIME, combined)
    return y[cursors == 0][0], np.abs(y[cursors != 0]).sum()


def test_cursor_search_reaches_an_earlier_weaker_tap():
    # tap 4 peaks highest but drags a 70 % post-cursor; tap 0, two UI earlier, is clean
    late = CURSOR + 2 * UI
    responses = np.zeros((5, TIME.size))
    responses[0] = 0.5 * AMPLITUDE * triangle(TIME - CURSOR, HALF)
    responses[4] = AMPLITUDE * (triangle(TIME - late, HALF) + 0.7 * triangle(TIME - late - UI, HALF))
    fit = fit_taps(TIME, responses, UI, T_REF, pre=1)
    assert fit.t_centre == pytest.approx(CURSOR, abs=1e-15)
    assert fit.codes == [31, 0, 0, 0, 0]
    assert fit.opening_v == pytest.approx(0.5 * AMPLITUDE, rel=1e-6)


# KNOWN CHANNEL

def test_isi_outside_the_fitted_window_counts():
    # tap 2 alone, with a pre-cursor two UI early that pre=1 does not fit
    bump = 0.3 * AMPLITUDE
    responses = np.zeros((5, TIME.size))
    responses[2] = AMPLITUDE * triangle(TIME - CURSOR, HALF) + bump * triangle(TIME - CURSOR + 2 * UI, HALF)
    fit = fit_taps(TIME, responses, UI, T_REF, pre=1, grid=1)
    assert fit.codes == [0, 0, 31, 0, 0]
    assert fit.cursor_v == pytest.approx(AMPLITUDE, rel=1e-6)
    assert fit.isi_v == pytest.approx(bump, rel=1e-6)
    assert fit.opening_v == pytest.approx(AMPLITUDE - bump, rel=1e-6)


def test_fit_inverts_a_known_channel():
    responses = channel_responses()
    fit = fit_taps(TIME, responses, UI, T_REF)

    expected = EQUALISER / GAINS
    expected /= np.abs(expected).max()
    assert fit.weights == pytest.approx(expected, abs=1e-9)
    assert fit.codes == [-9, 31, -7, -14, 4]
    assert all(type(code) is int for code in fit.codes)
    assert fit.t_centre == pytest.approx(CURSOR, abs=1e-15)

    # Reported figures match the rounded codes applied to the responses
    cursor, isi = evaluate(responses, fit.codes, CURSOR)
    assert fit.cursor_v == pytest.approx(cursor, rel=1e-9)
    assert fit.isi_v == pytest.approx(isi, rel=1e-9)
    assert fit.opening_v == pytest.approx(cursor - isi, rel=1e-9)
    assert fit.cursor_v == pytest.approx(AMPLITUDE, rel=0.01)
    assert fit.isi_v < 0.05 * fit.cursor_v


def test_fit_beats_the_main_tap_alone():
    responses = channel_responses()
    fit = fit_taps(TIME, responses, UI, T_REF)
    cursor, isi = evaluate(responses, [0, 31, 0, 0, 0], CURSOR)
    assert isi > 0.3 * cursor
    assert fit.opening_v > 2 * (cursor - isi)


# ONE TAP

@pytest.mark.parametrize("sign", [1, -1])
def test_only_one_tap_responds(sign):
    responses = np.zeros((5, TIME.size))
    responses[2] = sign * 0.04 * triangle(TIME - 700e-12, UI)
    fit = fit_taps(TIME, responses, UI, T_REF)
    assert fit.codes == [0, 0, 31 * sign, 0, 0]
    assert fit.weights == pytest.approx([0, 0, sign, 0, 0], abs=1e-12)
    assert fit.t_centre == pytest.approx(700e-12, abs=1e-15)
    assert fit.cursor_v == pytest.approx(0.04, rel=1e-9)
    assert fit.isi_v == pytest.approx(0.0, abs=1e-12)


# CHOICE OF CURSOR TIME

@pytest.mark.parametrize("mirrored", [False, True])
def test_larger_opening_wins_in_either_order(mirrored):
    # A tall peak with a 0.5 post-cursor (opening 0.5) and, 30 ps away, a
    # lower peak without ISI (opening 0.8). Mirroring in time puts the lower
    # peak first and turns the post-cursor into a pre-cursor.
    tall, low = 800e-12, 830e-12
    if mirrored:
        axis = 2 * 1000e-12
        tall, low, bump = axis - tall, axis - low, axis - tall - UI
    else:
        bump = tall + UI
    response = (triangle(TIME - tall, 10e-12) + 0.8 * triangle(TIME - low, 10e-12)
                + 0.5 * triangle(TIME - bump, 10e-12))
    responses = np.zeros((5, TIME.size))
    responses[1] = response
    fit = fit_taps(TIME, responses, UI, T_REF, grid=21)
    assert fit.t_centre == pytest.approx(low, abs=1e-15)
    assert fit.codes == [0, 31, 0, 0, 0]
    assert fit.cursor_v == pytest.approx(0.8, rel=1e-6)
    assert fit.isi_v == pytest.approx(0.0, abs=1e-9)


# BAD INPUT

def garbled(case):
    t = TIME.copy()
    responses = channel_responses()
    arguments = {"ui": UI, "t_ref": T_REF}
    if case == "four rows":
        responses = responses[:4]
    elif case == "short rows":
        responses = responses[:, :-1]
    elif case == "one row":
        responses = responses[1]
    elif case == "nan response":
        responses[3, 1500] = np.nan
    elif case == "nan time":
        t[10] = np.nan
    elif case == "time not increasing":
        t[[1200, 1201]] = t[[1201, 1200]]
    elif case == "repeated time":
        t[1201] = t[1200]
    elif case == "zero ui":
        arguments["ui"] = 0.0
    elif case == "t_ref outside":
        arguments["t_ref"] = TIME[-1] + UI
    elif case == "missing t_ref":
        arguments["t_ref"] = None
    elif case == "record too short":
        arguments["post"] = 30
    elif case == "no response":
        responses = np.zeros_like(responses)
    elif case == "zero grid":
        arguments["grid"] = 0
    elif case == "zero full scale":
        arguments["full_scale"] = 0
    elif case == "negative pre":
        arguments["pre"] = -1
    elif case == "fractional post":
        arguments["post"] = 2.5
    return t, responses, arguments


@pytest.mark.parametrize("case", [
    "four rows", "short rows", "one row", "nan response", "nan time",
    "time not increasing", "repeated time", "zero ui", "t_ref outside", "missing t_ref",
    "record too short", "no response", "zero grid", "zero full scale",
    "negative pre", "fractional post",
])
def test_fit_rejects_garbled_input(case):
    t, responses, arguments = garbled(case)
    with pytest.raises(ValueError):
        fit_taps(t, responses, **arguments)


# CODE BITS

def decode(bits):
    magnitude = int("".join(str(bit) for bit in bits[1:]), 2)
    return -magnitude if bits[0] else magnitude


@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [0, 0, 0, 0, 0, 1]),
    (-1, [1, 0, 0, 0, 0, 1]),
    (5, [0, 0, 0, 1, 0, 1]),
    (-5, [1, 0, 0, 1, 0, 1]),
    (16, [0, 1, 0, 0, 0, 0]),
    (-18, [1, 1, 0, 0, 1, 0]),
    (31, [0, 1, 1, 1, 1, 1]),
    (-31, [1, 1, 1, 1, 1, 1]),
])
def test_code_bits_table(code, bits):
    assert code_bits(code) == bits


def test_code_bits_round_trip():
    for code in range(-31, 32):
        bits = code_bits(code)
        assert len(bits) == 6
        assert set(bits) <= {0, 1}
        assert decode(bits) == code
    assert code_bits(np.int64(-7)) == [1, 0, 0, 1, 1, 1]
    assert code_bits(-3.0) == [1, 0, 0, 0, 1, 1]


def test_code_bits_other_width():
    assert code_bits(7, width=4) == [0, 1, 1, 1]
    assert code_bits(-2, width=4) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        code_bits(8, width=4)


@pytest.mark.parametrize("code", [32, -32, 100, 2.5, np.nan, True, "3", None])
def test_code_bits_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        code_bits(code)
