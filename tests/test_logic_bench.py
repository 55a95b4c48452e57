import numpy as np
import pytest

from loctapline.benches import logic
from loctapline.model import loop, params

UI = 100e-12
MV = 1e-3


# MIDPOINT OF TRIM_SUM

def linear_tables():
    """2 mV a code on both tables, strim 32 and slicer code 21 at zero."""
    sum_trim = (np.arange(64) - 32) * 2 * MV
    thresholds = (np.arange(128) - 21) * 2 * MV
    return sum_trim, thresholds


def test_null_code_known_answers():
    sum_trim, _ = linear_tables()
    assert logic.null_code(sum_trim, 0.0) == 32
    assert logic.null_code(sum_trim, 0.5 * MV) == 33
    assert logic.null_code(sum_trim, -10 * MV) == 27
    assert logic.null_code(sum_trim, -1.0) == 0
    assert logic.null_code(sum_trim, 1.0) == 63


def test_midpoint_of_the_extremes_in_either_order():
    sum_trim, thresholds = linear_tables()
    middle, nulls = logic.sum_midpoint(sum_trim, thresholds, {"even": 10 * MV, "odd": -6 * MV, "error": 2 * MV})
    assert nulls == {"even": 37, "odd": 29, "error": 33}
    assert middle == 33
    middle, nulls = logic.sum_midpoint(sum_trim, thresholds, {"even": -6 * MV, "odd": 10 * MV, "error": 2 * MV})
    assert nulls == {"even": 29, "odd": 37, "error": 33}
    assert middle == 33


def test_midpoint_takes_the_error_slicer_and_rounds_down():
    sum_trim, thresholds = linear_tables()
    # the mean of the three nulls would be 30.3, the data slicers alone 33
    middle, _ = logic.sum_midpoint(sum_trim, thresholds, {"even": 0.0, "odd": 4 * MV, "error": -14 * MV})
    assert middle == 29
    middle, _ = logic.sum_midpoint(sum_trim, thresholds, {"even": -6 * MV, "odd": 8 * MV, "error": 0.0})
    assert middle == 32


def test_midpoint_follows_the_level_under_the_trim():
    sum_trim, thresholds = linear_tables()
    offsets = {"even": 10 * MV, "odd": -6 * MV, "error": 2 * MV}
    assert logic.sum_midpoint(sum_trim, thresholds, offsets, base_v=4 * MV)[0] == 31
    assert logic.sum_midpoint(sum_trim, thresholds, offsets, base_v=-4 * MV)[0] == 35


def test_midpoint_rejects_bad_tables():
    sum_trim, thresholds = linear_tables()
    offsets = {"even": 0.0, "odd": 0.0, "error": 0.0}
    with pytest.raises(ValueError):
        logic.sum_midpoint(sum_trim[::-1], thresholds, offsets)
    broken = sum_trim.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        logic.sum_midpoint(broken, thresholds, offsets)
    with pytest.raises(ValueError):
        logic.sum_midpoint(sum_trim, thresholds[:10], offsets)
    with pytest.raises(ValueError):
        logic.sum_midpoint(sum_trim, thresholds, {"even": 0.0, "odd": 0.0})


def test_muted_level_from_the_delay_cell_offset():
    # each cell adds 10 mV, and code 0 keeps 0.1 mS of gm into 1 kohm
    curve = np.linspace(-0.4, 0.4, 81)
    params = {"dcell_iir_b": np.array([0.2, 0.3, 0.0, 0.0]), "dcell_iir_a": np.array([1.0, -0.5, 0.0, 0.0]),
              "dcell_curve_in": curve, "dcell_curve_out": curve + 10 * MV, "tap_curve_in": curve,
              "tap_curve_out": curve, "tap_gm": np.zeros(63), "sum_rt_ohm": 1000.0}
    assert logic.muted_level(params) == 0.0
    params["tap_gm"][31] = 1e-4
    assert logic.muted_level(params) == pytest.approx(0.1 * (10 + 20 + 30 + 40) * MV)


# RIGHT SIGN OF W1 AND W3

def test_symbol_samples_keep_pre_and_post_cursor_apart():
    t = np.arange(1000) * 1e-12
    t_cursor = 500e-12
    pulse = np.interp(t, t_cursor + np.array([-2, -1, 0, 1, 2]) * UI, [0, 0.2, 1.0, 0.5, 0])
    offsets, samples = logic.symbol_samples(t, pulse, t_cursor)
    assert offsets[0] == -5 and offsets[-1] == 4
    picked = dict(zip(offsets, samples))
    assert picked[-1] == pytest.approx(0.2)
    assert picked[0] == pytest.approx(1.0)
    assert picked[1] == pytest.approx(0.5)


def test_symbol_samples_reject_bad_records():
    t = np.arange(1000) * 1e-12
    pulse = np.zeros_like(t)
    with pytest.raises(ValueError):
        logic.symbol_samples(t, pulse, 2e-9)
    pulse[3] = np.inf
    with pytest.raises(ValueError):
        logic.symbol_samples(t, pulse, 500e-12)
    with pytest.raises(ValueError):
        logic.symbol_samples(t, pulse[:-1], 500e-12)


def delta(offsets, where, size):
    return np.where(offsets == where, size, 0.0)


def known_taps(pre, post):
    """Taps 0, 2 and 4 sample offsets -1, 0 and +1, taps 1 and 3 offsets -2 and +2, 1 mV a code
    each. Tap 2 also leaves pre and post (mV a code) at -2 and +2."""
    offsets = np.arange(-3, 4)
    columns = [delta(offsets, -1, MV), delta(offsets, -2, MV),
               delta(offsets, 0, MV) + delta(offsets, -2, pre * MV) + delta(offsets, 2, post * MV),
               delta(offsets, 2, MV), delta(offsets, 1, MV)]
    return offsets, np.column_stack(columns)


def test_odd_tap_reference_known_answer_both_ways():
    # w2 = 20 leaves +4 mV at -2 and -2 mV at +2, which w1 and w3 cancel
    offsets, responses = known_taps(0.2, -0.1)
    w1, w3 = logic.odd_tap_reference(offsets, responses, [0, 0, 20, 0, 0])
    assert w1 == pytest.approx(-4.0)
    assert w3 == pytest.approx(2.0)
    offsets, responses = known_taps(-0.1, 0.2)
    w1, w3 = logic.odd_tap_reference(offsets, responses, [0, 0, 20, 0, 0])
    assert w1 == pytest.approx(2.0)
    assert w3 == pytest.approx(-4.0)


def test_odd_tap_reference_holds_the_even_taps_and_the_cursor():
    # trained odd weights do not move the answer, even taps do not reach offsets -2 and +2
    offsets, responses = known_taps(0.2, -0.1)
    w1, w3 = logic.odd_tap_reference(offsets, responses, [5, 7, 20, -3, -6])
    assert (w1, w3) == (pytest.approx(-4.0), pytest.approx(2.0))


def test_odd_tap_reference_rejects_bad_input():
    offsets, responses = known_taps(0.2, -0.1)
    with pytest.raises(ValueError):
        logic.odd_tap_reference(offsets, responses[:, :4], [0, 0, 20, 0])
    broken = responses.copy()
    broken[2, 2] = np.nan
    with pytest.raises(ValueError):
        logic.odd_tap_reference(offsets, broken, [0, 0, 20, 0, 0])
    with pytest.raises(ValueError):
        logic.odd_tap_reference(offsets + 10, responses, [0, 0, 20, 0, 0])


def test_sign_reasons():
    assert logic.sign_reasons("w1", 8, 7.2) == []
    assert logic.sign_reasons("w3", -3, -5.6) == []
    assert logic.sign_reasons("w3", 3, -5.6)
    assert logic.sign_reasons("w3", -3, 5.6)
    assert logic.sign_reasons("w1", 0, 7.2)
    assert logic.sign_reasons("w1", 8, 0.4)


# PARAMETER FILES

@pytest.fixture
def write_params(full_params):
    def write(folder, corners):
        for corner in corners:
            params.write(folder / f"{corner}.txt", full_params(corner=corner), "made in the test")
    return write


def test_parameter_files_of_every_corner(tmp_path, write_params):
    write_params(tmp_path, logic.CORNERS)
    files = logic.parameter_files(tmp_path)
    assert sorted(files) == sorted(logic.CORNERS)


def test_missing_parameter_file_fails(tmp_path, write_params):
    write_params(tmp_path, ["tt", "ss_hot", "ff_cold"])
    with pytest.raises(loop.ModelError, match="ss_cold"):
        logic.parameter_files(tmp_path)


def test_parameter_file_of_another_corner_fails(tmp_path, write_params):
    write_params(tmp_path, logic.CORNERS)
    params.write(tmp_path / "ff_cold.txt", params.read(tmp_path / "tt.txt"), "made in the test")
    with pytest.raises(loop.ModelError, match="ff_cold"):
        logic.parameter_files(tmp_path)


def test_missing_parameter_folder_stops_the_bench(tmp_path):
    with pytest.raises(loop.ModelError, match="missing"):
        logic.run_bench(tmp_path / "run", tmp_path / "nothing")


# JUDGING

def result_of(rows, log=""):
    data = np.array(rows)
    trace = {name: data[:, index] for index, name in enumerate(loop.TRACE_COLUMNS)}
    return logic.LoopResult(trace, None, log.count("%Error"), log)


def row(word, state, cause=0, weights=(0, 0, 16, 0, 0), strim=32, errors=0):
    return [word, state, cause, *weights, strim, 21, 21, 61, errors, 0]


def failing_rows(state_before, cause, words=100):
    return [row(k, state_before if k < 60 else logic.FAIL, cause if k >= 60 else 0)
            for k in range(1, words + 1)]


def test_judge_fail_cause_and_state():
    log = "%Error: loop_top.sv:1: Assertion failed\nloop_top: FAIL with cause 1 at word 60\n"
    case = logic.judge_fail("x", result_of(failing_rows(logic.TRIM_SUM, 1), log), 1, logic.TRIM_SUM)
    assert case.reasons == [] and case.value == 1

    log2 = log.replace("cause 1", "cause 2")
    case = logic.judge_fail("x", result_of(failing_rows(logic.TRIM_SUM, 2), log2), 1, logic.TRIM_SUM)
    assert len(case.reasons) == 2 and case.value == 2
    case = logic.judge_fail("x", result_of(failing_rows(logic.TRIM_EVEN, 1), log), 1, logic.TRIM_SUM)
    assert case.reasons == ["failed in state 3, not 2"]


def test_judge_fail_when_the_calibration_succeeds():
    rows = [row(k, logic.TRIM_SUM if k < 60 else logic.TRIM_EVEN) for k in range(1, 101)]
    case = logic.judge_fail("x", result_of(rows), 1, logic.TRIM_SUM)
    assert case.reasons and "not FAIL" in case.reasons[0]


def test_judge_midpoint_within_one_code():
    rows = [row(k, logic.TRIM_SUM if k < 50 else logic.TRIM_EVEN, strim=34 if k >= 50 else 20)
            for k in range(1, 101)]
    assert logic.judge_midpoint("x", result_of(rows), 33).reasons == []
    assert logic.judge_midpoint("x", result_of(rows), 35).reasons == []
    for expected in (32, 36):
        case = logic.judge_midpoint("x", result_of(rows), expected)
        assert case.reasons and case.value == 34 - expected


def trained_rows(words=6000, data_from=1000, weights=(-12, 8, 29, 3, -22), errors_at=None):
    rows = []
    for k in range(1, words + 1):
        errors = 1 if errors_at and k >= errors_at else 0
        state = logic.DATA if k >= data_from else 6
        rows.append(row(k, state, weights=weights if k >= data_from else (0, 0, 16, 0, 0), errors=errors))
    return rows


def test_training_reasons():
    reasons, settle = logic.training_reasons(result_of(trained_rows()), 6000)
    assert reasons == [] and settle.word == 1000
    reasons, _ = logic.training_reasons(result_of(trained_rows(errors_at=5000)), 6000)
    assert reasons == ["1 PRBS errors"]
    reasons, _ = logic.training_reasons(result_of(trained_rows(weights=(-12, 8, 29, 3, -31))), 6000)
    assert reasons == ["w4 at a range end for 5001 words in DATA"]


def test_training_reasons_late_settling():
    late = trained_rows(words=40000, data_from=32000)
    reasons, _ = logic.training_reasons(result_of(late))
    assert reasons == ["settle time 51.2 us, above 50 us"]


def test_judge_clock_offset_cursor_must_stay_on_tap_2():
    assert logic.judge_clock_offset("x", result_of(trained_rows())).reasons == []
    moved = logic.judge_clock_offset("x", result_of(trained_rows(weights=(-12, 8, 20, 25, -3))))
    assert moved.reasons and "tap 2" in moved.reasons[0]


def test_judge_supply_step():
    rows = trained_rows(words=3000)
    assert logic.judge_supply_step("x", result_of(rows), 2000).reasons == []
    errors = trained_rows(words=3000, errors_at=2500)
    case = logic.judge_supply_step("x", result_of(errors), 2000)
    assert case.value == 1 and case.reasons == ["1 PRBS errors after the step"]
    for entry in rows[2500:]:
        entry[8] = 30
    case = logic.judge_supply_step("x", result_of(rows), 2000)
    assert case.reasons == ["strim moved after the step (30 to 32)"]


def test_run_loop_refuses_an_extra_plusarg_it_sets_itself(tmp_path):
    with pytest.raises(loop.ModelError, match="words"):
        loop.run_loop(tmp_path / "none", tmp_path / "p.txt", tmp_path, 12, 2, 0.0, extra={"words": 5})
