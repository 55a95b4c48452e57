import numpy as np
import pytest
from scipy.signal import bilinear

from loctapline.model import chain, fits, measure, params

SAMPLE = 6.25e-12


# DELAY CELL IIR

def known_iir():
    # a third-order low-pass near 50 ps of delay, mapped to the sample rate
    delay = 50e-12
    b, a = bilinear([1.0], [delay ** 3 / 15, 6 * delay ** 2 / 15, delay, 1.0], fs=1 / SAMPLE)
    b = np.pad(b, (0, 4 - len(b)))
    return b / b.sum() * a.sum(), a / a[0]


def test_iir_recovers_a_third_order_system():
    b, a = known_iir()
    freq = np.logspace(7, np.log10(4e10), 200)
    response = 0.93 * fits.iir_response(b, a, freq, SAMPLE)
    fitted_b, fitted_a, gain = fits.fit_iir3(freq, response, SAMPLE)
    assert gain == pytest.approx(0.93)
    assert fitted_a == pytest.approx(a, abs=1e-6)
    assert fitted_b == pytest.approx(b, abs=1e-7)
    delay_error, gain_error = fits.iir_agreement(fitted_b, fitted_a, freq, response, SAMPLE)
    assert delay_error < 1e-14 and gain_error < 1e-4


def test_iir_agreement_sees_a_doubled_delay():
    b, a = known_iir()
    freq = np.logspace(7, np.log10(4e10), 200)
    response = fits.iir_response(b, a, freq, SAMPLE) * np.exp(-2j * np.pi * freq * 50e-12)
    delay_error, _ = fits.iir_agreement(b, a, freq, response, SAMPLE)
    assert delay_error == pytest.approx(50e-12, rel=1e-3)


def test_iir_fit_rejects_non_finite_input():
    b, a = known_iir()
    freq = np.logspace(7, np.log10(4e10), 200)
    response = fits.iir_response(b, a, freq, SAMPLE)
    response[50] = np.nan
    with pytest.raises(fits.FitError):
        fits.fit_iir3(freq, response, SAMPLE)
    with pytest.raises(fits.FitError):
        fits.fit_iir3(freq[:5], response[:5], SAMPLE)


# SUMMING NODE POLES

def two_pole(freq, resistance, first, second):
    s = 1j * freq
    return resistance / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize("first, second", [(8e9, 30e9), (30e9, 8e9)])
def test_two_poles_recovered_in_either_order(first, second):
    freq = np.logspace(7, 11, 161)
    resistance, poles = fits.fit_two_poles(freq, two_pole(freq, 1000.0, first, second))
    assert resistance == pytest.approx(1000.0)
    assert poles == pytest.approx([8e9, 30e9], rel=1e-6)


def test_two_poles_reject_an_inverted_response():
    freq = np.logspace(7, 11, 161)
    with pytest.raises(fits.FitError):
        fits.fit_two_poles(freq, -two_pole(freq, 1000.0, 8e9, 30e9))


# TABLES

UNIT_GM = 62.5e-6


def tap_rows(unit=UNIT_GM):
    return {code: code * unit for code in measure.TAP_CODES}


def test_signed_table_is_linear_with_its_sign():
    table = fits.signed_table(tap_rows())
    assert len(table) == 63
    assert table[0] == pytest.approx(-31 * UNIT_GM)
    assert table[62] == pytest.approx(31 * UNIT_GM)
    assert table[31 + 5] == pytest.approx(5 * UNIT_GM)


def test_signed_table_catches_a_swapped_sign():
    rows = tap_rows()
    rows[-1], rows[1] = rows[1], rows[-1]
    with pytest.raises(fits.FitError):
        fits.signed_table(rows)


def test_signed_table_catches_a_wrong_bit_and_a_missing_code():
    rows = tap_rows()
    rows[16] *= 1.2
    with pytest.raises(fits.FitError):
        fits.signed_table(rows)
    rows = tap_rows()
    del rows[-8]
    with pytest.raises(fits.FitError):
        fits.signed_table(rows)


def trim_rows(step=2.4e-3):
    return {code: (code - 31.5) * step for code in measure.TRIM_CODES}


def test_unsigned_table_linear_and_heavy_top_bit():
    table = fits.unsigned_table(trim_rows())
    assert table[0] == pytest.approx(-31.5 * 2.4e-3)
    assert np.diff(table) == pytest.approx(np.full(63, 2.4e-3))
    rows = trim_rows()
    rows[32] += 3 * 2.4e-3
    with pytest.raises(fits.FitError):
        fits.unsigned_table(rows)


def test_unsigned_table_keeps_a_falling_dac_and_rejects_a_flat_one():
    falling = {code: -value for code, value in trim_rows().items()}
    table = fits.unsigned_table(falling)
    assert table[0] == pytest.approx(31.5 * 2.4e-3)
    assert np.diff(table) == pytest.approx(np.full(63, -2.4e-3))
    with pytest.raises(fits.FitError, match="same value"):
        fits.unsigned_table({code: 1e-3 for code in measure.TRIM_CODES})


def threshold(code):
    return -46e-3 + 2.2e-3 * code + 2e-6 * code ** 2


def test_spline_table_follows_a_smooth_curve():
    measured = {code: threshold(code) for code in measure.THRESHOLD_CODES}
    checks = {code: threshold(code) for code in measure.THRESHOLD_CHECKS}
    table = fits.spline_table(measured, checks, range(128), 0.5e-3)
    assert table == pytest.approx([threshold(code) for code in range(128)], abs=1e-9)


def test_spline_table_catches_a_bad_check_and_a_falling_table():
    measured = {code: threshold(code) for code in measure.THRESHOLD_CODES}
    with pytest.raises(fits.FitError):
        fits.spline_table(measured, {56: threshold(56) + 1e-3}, range(128), 0.5e-3)
    falling = {code: -value for code, value in measured.items()}
    with pytest.raises(fits.FitError):
        fits.spline_table(falling, {}, range(128), 0.5e-3)


# FRONT END

def test_high_pass_tau():
    freq = np.logspace(4, 8, 81)
    shorted = np.full(len(freq), 0.05 + 0.01j)
    s = 2j * np.pi * freq * 100e-9
    assert fits.high_pass_tau(freq, shorted * s / (1 + s), shorted) == pytest.approx(100e-9)
    with pytest.raises(fits.FitError):
        fits.high_pass_tau(freq, shorted, shorted * s / (1 + s))


def test_step_tau():
    time = np.linspace(0, 10e-6, 5001)
    value = 0.5 + 0.025 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1.2e-6))
    assert fits.step_tau(time, value, 1e-6) == pytest.approx(1.2e-6, rel=2e-3)
    with pytest.raises(fits.FitError):
        fits.step_tau(time[:1500], value[:1500], 1e-6)
    value[100] = np.inf
    with pytest.raises(fits.FitError):
        fits.step_tau(time, value, 1e-6)


def test_sampled_needs_a_covering_record():
    time = np.linspace(0, 1e-9, 101)
    assert fits.sampled(time, time * 2, 0.1e-9, SAMPLE, 3) == pytest.approx(
        [0.2e-9, 0.2125e-9, 0.225e-9])
    with pytest.raises(fits.FitError):
        fits.sampled(time, time, 0.5e-9, SAMPLE, 100)


# LOGS

def test_figures_and_rows_from_a_log():
    log = "gain_high = 0.97\nGM 0 1e-8\nGM 1 6.2e-5\nbad = nan\n"
    assert measure.figure(log, "gain_high") == 0.97
    with pytest.raises(measure.MeasureError):
        measure.figure(log, "gain_low")
    with pytest.raises(measure.MeasureError):
        measure.figure(log, "bad")
    assert measure.tagged_rows(log, "GM", [0, 1]) == {0: 1e-8, 1: 6.2e-5}
    with pytest.raises(measure.MeasureError):
        measure.tagged_rows(log, "GM", [0, 1, 2])
    with pytest.raises(measure.MeasureError):
        measure.tagged_rows("GM 3\n", "GM", [3])


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path, full_params):
    path = tmp_path / "tt.txt"
    params.write(path, full_params(), "python3 -m loctapline.model.measure --corner tt")
    text = path.read_text()
    assert text.startswith("# generated by python3 -m loctapline.model.measure")
    assert "\ntap_gm 63 " in text
    read = params.read(path)
    assert read["corner"] == "tt"
    assert read["sum_trim"] == pytest.approx(np.linspace(-1, 1, 64))


def test_parameter_file_rejects_bad_input(tmp_path, full_params):
    values = full_params()
    values["tap_gm"] = values["tap_gm"][:-1]
    with pytest.raises(params.ParameterError):
        params.format_params(values, "command")
    values = full_params()
    del values["sa_noise_v"]
    with pytest.raises(params.ParameterError):
        params.format_params(values, "command")
    text = params.format_params(full_params(), "command")
    with pytest.raises(params.ParameterError):
        params.parse(text.replace("sum_rt_ohm 1.5", "sum_rt_ohm one"))
    with pytest.raises(params.ParameterError):
        params.parse(text.replace("\ndcell_iir_b 4 ", "\ndcell_iir_b 3 "))


def test_parameter_file_carries_the_mute_leak(full_params):
    text = params.format_params(full_params(mute_leak=0.026), "command")
    assert "\nmute_leak 2.600000e-02\n" in text
    assert params.parse(text)["mute_leak"] == pytest.approx(0.026)
    with pytest.raises(params.ParameterError, match="missing: mute_leak"):
        params.parse(text.replace("mute_leak 2.600000e-02\n", ""))
    for value in ["1.000000e+00", "-1.000000e-03", "nan"]:
        with pytest.raises(params.ParameterError, match="mute_leak"):
            params.parse(text.replace("mute_leak 2.600000e-02", f"mute_leak {value}"))


def test_term_leak_of_the_deck(tmp_path, monkeypatch):
    from loctapline.benches import term as term_bench

    monkeypatch.setattr(term_bench, "run", lambda corner, folder, codes: {"mute_leak": 0.027})
    assert measure.term(None, tmp_path, "") == {"mute_leak": 0.027}
    monkeypatch.setattr(term_bench, "run", lambda corner, folder, codes: {"mute_leak": 1.2})
    with pytest.raises(measure.MeasureError, match="mute leak"):
        measure.term(None, tmp_path, "")

    def broken(corner, folder, codes):
        raise term_bench.TermError("muted.txt is missing")

    monkeypatch.setattr(term_bench, "run", broken)
    with pytest.raises(measure.MeasureError, match="muted.txt"):
        measure.term(None, tmp_path, "")


# WHOLE CHAIN

def test_model_pulse_scales_with_the_code_and_keeps_its_sign():
    values = {"front_pulse": np.r_[np.zeros(4), np.ones(16), np.zeros(60)] * 0.06,
              "dcell_curve_in": [-1.0, 1.0], "dcell_curve_out": [-1.0, 1.0],
              "dcell_iir_b": [0, 1, 0, 0], "dcell_iir_a": [1, 0, 0, 0],
              "tap_gm": np.arange(-31, 32) * UNIT_GM,
              "tap_curve_in": [-1.0, 1.0], "tap_curve_out": [-1.0, 1.0],
              "sum_rt_ohm": 1000.0, "sum_poles_hz": [1e15, 1e15], "sample_s": SAMPLE}
    pulse = chain.model_pulse(values, 0)
    assert pulse.max() == pytest.approx(0.06 * 31 * UNIT_GM * 1000, rel=1e-6)
    assert chain.model_pulse(values, 0, code=-31).min() == pytest.approx(-pulse.max(), rel=1e-6)
    # one delay cell of one sample moves the pulse by one sample
    assert np.argmax(chain.model_pulse(values, 1)) == np.argmax(pulse) + 1
