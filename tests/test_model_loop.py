from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from loctapline import rtl
from loctapline.benches import model as bench
from loctapline.model import loop, params

UI = 100e-12
ROOT = Path(__file__).resolve().parents[1]


def write_trace(path, rows, header=" ".join(loop.TRACE_COLUMNS)):
    lines = [header] + [" ".join(str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def trace_rows(words, state_from=1200, final=(-5, 8, 20, 3, -10), start_word=1000,
               wander=None, error_at=None, state_to=None):
    rows = []
    errors = 0
    for word in range(1, words + 1):
        weights = list(final) if word >= start_word else [0, 0, 16, 0, 0]
        if wander and wander[0] <= word < wander[1]:
            weights[1] += 3
        if error_at and word == error_at:
            errors += 1
        state = 10 if word >= state_from and (state_to is None or word < state_to) else 6
        rows.append([word, state, 0, *weights, 30, 20, 22, 60, errors, 0, 20])
    return rows


# TRACE

def test_trace_round_trip(tmp_path):
    write_trace(tmp_path / "t.txt", trace_rows(20))
    trace = loop.read_trace(tmp_path / "t.txt")
    assert list(trace["word"][:3]) == [1, 2, 3]
    assert trace["w2"][0] == 16 and trace["w4"][-1] == 0
    assert trace["rtrim"][-1] == 60


def test_trace_missing_column_fails(tmp_path):
    header = " ".join(name for name in loop.TRACE_COLUMNS if name != "w3")
    rows = [row[:6] + row[7:] for row in trace_rows(20)]
    write_trace(tmp_path / "t.txt", rows, header)
    with pytest.raises(loop.ModelError, match="w3"):
        loop.read_trace(tmp_path / "t.txt")


def test_trace_garbled_line_fails(tmp_path):
    rows = trace_rows(20)
    rows[5][3] = "x"
    write_trace(tmp_path / "t.txt", rows)
    with pytest.raises(loop.ModelError, match="unparsed"):
        loop.read_trace(tmp_path / "t.txt")


def test_trace_short_line_and_gap_fail(tmp_path):
    rows = trace_rows(20)
    rows[4] = rows[4][:-1]
    write_trace(tmp_path / "a.txt", rows)
    with pytest.raises(loop.ModelError):
        loop.read_trace(tmp_path / "a.txt")
    rows = trace_rows(20)
    del rows[7]
    write_trace(tmp_path / "b.txt", rows)
    with pytest.raises(loop.ModelError, match="consecutive"):
        loop.read_trace(tmp_path / "b.txt")


def test_trace_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(loop.ModelError):
        loop.read_trace(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(loop.ModelError):
        loop.read_trace(tmp_path / "empty.txt")


# SETTLING

def as_trace(rows):
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(loop.TRACE_COLUMNS)}


def pair(words=8000, frozen=(-5, 8, 20, 3, -10), tracked=(-5, 8, 20, 3, -10), **changes):
    """A product run frozen at frozen and its tracking twin settling at tracked."""
    product = {key: value for key, value in changes.items() if key != "wander"}
    return (as_trace(trace_rows(words, final=frozen, **product)),
            as_trace(trace_rows(words, final=tracked, **changes)))


def test_settle_of_a_pair_at_the_later_of_weights_and_data():
    result = loop.settle(*pair(state_from=1200, start_word=1000), tail=5000)
    assert result.settled and result.word == 1200
    assert result.final == {"w0": -5, "w1": 8, "w2": 20, "w3": 3, "w4": -10}
    assert set(result.frozen_offset.values()) == {0}

    result = loop.settle(*pair(state_from=900, start_word=1500), tail=5000)
    assert result.settled and result.word == 1500


def test_frozen_weights_within_two_codes_of_the_tracking_run_settle():
    for tracked in [(-5, 8, 22, 3, -10), (-3, 8, 20, 3, -10), (-5, 8, 20, 1, -12)]:
        result = loop.settle(*pair(tracked=tracked), tail=5000)
        assert result.settled and result.word == 1200


@pytest.mark.parametrize("tracked", [(-5, 8, 23, 3, -10), (-5, 5, 20, 3, -10), (-5, 8, 20, 3, -13)])
def test_a_schedule_too_short_freezes_three_codes_off_and_is_not_settled(tracked):
    # LMS froze too early, so the tracking run goes on three codes further, either way
    result = loop.settle(*pair(tracked=tracked), tail=5000)
    assert not result.settled
    assert sorted(abs(offset) for offset in result.frozen_offset.values())[-1] == 3
    assert loop.settle_us(result, 8000) > 8000 * 1.6e-3


def test_a_tracking_run_that_never_settles_is_not_settled():
    # the tracking run swings three codes either side of the frozen cursor to the end
    product, tracking = pair()
    tracking["w2"][3500:] = 20 + np.where(np.arange(4500) % 200 < 100, 3, -3)
    result = loop.settle(product, tracking, tail=5000)
    assert not result.settled
    assert result.last_unsettled["w2"] >= 7900


def test_settle_waits_for_a_tracking_weight_that_wanders_late():
    result = loop.settle(*pair(wander=(6000, 6100)), tail=5000)
    assert result.settled and result.word == 6100
    assert result.last_unsettled["w1"] == 6099

    # two codes away is still inside the band
    product, tracking = pair()
    tracking["w1"][5999:6099] += 2
    assert loop.settle(product, tracking, tail=5000).word == 1200


def test_settle_waits_for_prbs_errors_of_the_product_run():
    result = loop.settle(*pair(error_at=4321), tail=5000)
    assert result.settled and result.word == 4322
    product, tracking = pair()
    tracking["prbs_errors"][4320:] += 1
    assert loop.settle(product, tracking, tail=5000).word == 1200


def test_never_in_data_reads_above_the_run():
    result = loop.settle(*pair(state_from=9000), tail=5000)
    assert not result.settled
    assert loop.settle_us(result, 8000) > 8000 * 1.6e-3
    assert loop.settle_us(loop.settle(*pair(), tail=5000), 8000) == pytest.approx(1.92)


def test_a_tracking_run_that_leaves_data_is_not_settled():
    product, tracking = pair()
    tracking["state"][-10:] = 15
    assert not loop.settle(product, tracking, tail=5000).settled
    assert loop.settle(tracking, product, tail=5000).settled is False


def test_settle_missing_column_short_trace_or_unequal_runs_fail():
    product, tracking = pair()
    del tracking["w4"]
    with pytest.raises(loop.ModelError, match="tracking trace has no column w4"):
        loop.settle(product, tracking, tail=5000)
    with pytest.raises(loop.ModelError, match="product trace has no column w4"):
        loop.settle(tracking, product, tail=5000)
    with pytest.raises(loop.ModelError):
        loop.settle(*pair(words=4000), tail=5000)
    product, _ = pair()
    _, shorter = pair(words=7999)
    with pytest.raises(loop.ModelError, match="same words"):
        loop.settle(product, shorter, tail=5000)


def test_final_code_is_the_mode_and_a_tie_goes_to_the_end():
    assert loop.final_code(np.array([3, 3, 3, 4, 4])) == 3
    assert loop.final_code(np.array([4, 4, 3, 3])) == 3
    assert loop.final_code(np.array([3, 3, 4, 4])) == 4


# STATISTICAL EYE

def triangle(amplitude, isi=0.0):
    """A triangle one UI wide at its base, so no other symbol reaches the cursor, and a flat
    post-cursor of isi over the whole next UI."""
    t = np.arange(0, 2e-9, 1e-12)
    centre = 1e-9
    pulse = amplitude * np.clip(1 - 2 * np.abs(t - centre) / UI, 0, None)
    pulse += isi * ((t > centre + UI / 2) & (t < centre + 3 * UI / 2))
    return t, pulse, centre


def test_statistical_eye_of_a_clean_triangle():
    t, pulse, centre = triangle(0.1)
    sigma = 2e-3
    result = bench.statistical_eye(t, pulse, centre, UI, sigma, 0.0, phases=201)
    expected = 1 - (-ndtri(1e-12)) * sigma / 0.1
    assert result.width_ui == pytest.approx(expected, abs=2e-3)
    assert result.centre_s == pytest.approx(0.0, abs=1e-13)


def test_statistical_eye_offset_either_sign_shrinks_it_alike():
    t, pulse, centre = triangle(0.1)
    sigma, offset = 2e-3, 10e-3
    expected = 1 - (offset - ndtri(1e-12) * sigma) / 0.1
    up = bench.statistical_eye(t, pulse, centre, UI, sigma, 0.0, offset_v=offset, phases=201)
    down = bench.statistical_eye(t, pulse, centre, UI, sigma, 0.0, offset_v=-offset, phases=201)
    assert up.width_ui == pytest.approx(expected, abs=2e-3)
    assert down.width_ui == pytest.approx(expected, abs=2e-3)
    assert up.error_rate[0] > 1e-6


def test_statistical_eye_with_one_post_cursor():
    # half the ones have a one next, so the rate is half the tail below c - isi
    t, pulse, centre = triangle(0.1, isi=0.03)
    sigma = 2e-3
    result = bench.statistical_eye(t, pulse, centre, UI, sigma, 0.0, phases=201)
    expected = 1 - (0.03 - ndtri(2e-12) * sigma) / 0.1
    assert result.width_ui == pytest.approx(expected, abs=2e-3)


def test_statistical_eye_jitter_narrows_it():
    t, pulse, centre = triangle(0.1)
    plain = bench.statistical_eye(t, pulse, centre, UI, 2e-3, 0.0)
    jittered = bench.statistical_eye(t, pulse, centre, UI, 2e-3, 2e-12)
    assert jittered.width_ui < plain.width_ui - 0.02


def test_statistical_eye_rejects_bad_inputs():
    t, pulse, centre = triangle(0.1)
    with pytest.raises(ValueError):
        bench.statistical_eye(t, pulse, centre, UI, 0.0, 0.0)
    broken = pulse.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        bench.statistical_eye(t, broken, centre, UI, 2e-3, 0.0)
    with pytest.raises(ValueError):
        bench.statistical_eye(t, pulse, t[-1], UI, 2e-3, 0.0)


# START-UP LINE, PARAMETERS AND CORNERS

def test_start_up_line():
    log = "rx_model: corner tt cursor_delay_s 3.489353e-09 clock_path_s 1.760000e-11 bench_clock_s 3.471753e-09\n"
    start = loop.start_up(log)
    assert start.corner == "tt"
    assert start.cursor_delay_s == pytest.approx(3.489353e-9)
    assert start.bench_clock_s == pytest.approx(3.471753e-9)
    with pytest.raises(loop.ModelError):
        loop.start_up("rx_model: corner tt cursor_delay_s x clock_path_s 1 bench_clock_s 2\n")
    with pytest.raises(loop.ModelError):
        loop.start_up("nothing here\n")


def test_read_params(tmp_path, full_params):
    path = tmp_path / "p.txt"
    params.write(path, full_params(sum_poles_hz=[1e10, 2e10]), "made here")
    values = loop.read_params(path)
    assert values["corner"] == "tt" and values["vdd"] == 0.7
    assert list(values["sum_poles_hz"]) == [1e10, 2e10]
    text = path.read_text()
    path.write_text(text.replace("sum_poles_hz 2 ", "sum_poles_hz 3 "))
    with pytest.raises(loop.ModelError, match="count"):
        loop.read_params(path)
    path.write_text(text.replace("\nvdd 7.000000e-01", "\nvdd 7.000000e-01 volts"))
    with pytest.raises(loop.ModelError, match="cannot read"):
        loop.read_params(path)
    path.write_text(text.replace("\nvdd 7.000000e-01", ""))
    with pytest.raises(loop.ModelError, match="missing: vdd"):
        loop.read_params(path)
    with pytest.raises(loop.ModelError, match="missing"):
        loop.read_params(tmp_path / "absent.txt")


class Corner:
    def __init__(self, name, process):
        self.name, self.process = name, process


def test_supply_step_toward_the_middle():
    assert bench.supply_step(Corner("tt", "tt")) == pytest.approx(-0.035)
    assert bench.supply_step(Corner("ff_cold", "ff")) == pytest.approx(-0.035)
    assert bench.supply_step(Corner("ss_hot", "ss")) == pytest.approx(0.035)
    with pytest.raises(Exception):
        bench.supply_step(Corner("x", "nokit"))


# PARAMETER READER OF THE MODEL

def params_text():
    def table(name, values):
        return f"{name} {len(values)} " + " ".join(f"{value:.6g}" for value in values)

    curve = np.linspace(-0.3, 0.3, 7)
    lines = ["# written by the test", "corner tt", "vdd 0.7", "sample_s 6.25e-12",
             table("front_pulse", [0, 0.01, 0.05, 0.02, 0.0]), "channel_delay_s 3.3e-9",
             "coupling_tau_s 1e-7", "vcm_tau_s 1e-6", "mute_leak 0.026", table("dcell_curve_in", curve),
             table("dcell_curve_out", 0.9 * curve), table("dcell_iir_b", [0.1, 0.2, 0.0, 0.0]),
             table("dcell_iir_a", [1.0, -0.7, 0.0, 0.0]), "dcell_gain_per_v 0.5",
             table("tap_gm", 2e-3 * np.arange(-31, 32) / 31), table("tap_curve_in", curve),
             table("tap_curve_out", curve), "tap_gm_per_v 0.3", "sum_rt_ohm 1000",
             table("sum_poles_hz", [1.5e10, 2.5e10]), table("sum_trim", np.arange(64) * 1e-3),
             "sum_supply_v_per_v 0.1", "sum_noise_v 1e-3",
             table("sa_threshold", (np.arange(128) - 21) * 1.9e-3), "sa_threshold_per_v 0.05",
             "sa_clock_path_s 1.76e-11", "sa_noise_v 1e-3", "deser_launch_s 8e-12",
             "clock_jitter_s 3e-13"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reader")
    binary = rtl.verilator("params_reader_top", [ROOT / "model/rx_params.sv",
                                                 ROOT / "tests/cases/params_reader_top.sv"], folder)

    def read(text):
        path = folder / "params.txt"
        path.write_text(text)
        result = rtl.run([binary, f"+params={path}"], folder)
        return result.returncode, result.stdout + result.stderr

    return read


def test_reader_takes_a_whole_file(reader):
    code, output = reader(params_text())
    assert code == 0, output
    assert "corner tt front_pulse 5 tap_gm_top 0.002 sa_threshold_21 0 mute_leak 0.026" in output


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vcm_tau_s 1e-6\n", ""), "vcm_tau_s is missing"),
    (lambda text: text.replace("mute_leak 0.026\n", ""), "mute_leak is missing"),
    (lambda text: text.replace("mute_leak 0.026", "mute_leak 1.5"), "mute_leak 1.5 does not lie"),
    (lambda text: text.replace("mute_leak 0.026", "mute_leak -0.01"), "does not lie"),
    (lambda text: text.replace("sum_poles_hz 2 ", "sum_poles_hz 3 "), "count"),
    (lambda text: text.replace("sum_rt_ohm 1000", "sum_rt_ohm 1k"), "not a number"),
    (lambda text: text.replace("vdd 0.7", "vdd 0.7 0.8"), "one value"),
    (lambda text: text + "tap_offset 1e-3\n", "unknown name"),
    (lambda text: text + "vdd 0.7\n", "twice"),
])
def test_reader_fails_on_a_damaged_file(reader, change, message):
    code, output = reader(change(params_text()))
    assert code != 0
    assert message in output


def test_rest_level_skips_the_start_up():
    start = loop.StartUp("tt", 3.4e-9, 20e-12, 3.38e-9)
    t = np.arange(0, 3.0e-9, 6.25e-12)
    v = np.full(t.size, 1.2e-3)
    v[t < 75e-12] = 1.5e-3
    assert loop.rest_level(t, v, start) == pytest.approx(1.2e-3)
    drifting = v + 2e-6 * (t > 1.0e-9)
    with pytest.raises(loop.ModelError, match="not at rest"):
        loop.rest_level(t, drifting, start)
    with pytest.raises(loop.ModelError, match="not at rest"):
        loop.rest_level(t[t < 0.1e-9], v[t < 0.1e-9], start)
