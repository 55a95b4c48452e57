from fractions import Fraction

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

def as_trace(rows):
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(loop.TRACE_COLUMNS)}


def result_of(rows, log="", tracking=None):
    """A run and, for the settle time, its tracking twin (the same rows unless given)."""
    return logic.LoopResult(as_trace(rows), None, log.count("%Error"), log,
                            as_trace(tracking if tracking is not None else rows))


def row(word, state, cause=0, weights=(0, 0, 16, 0, 0), strim=32, errors=0, mute=0, level=20):
    return [word, state, cause, *weights, strim, 21, 21, 61, errors, mute, level]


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


def test_training_reasons_need_the_tracking_run():
    result = result_of(trained_rows())._replace(tracking=None)
    with pytest.raises(loop.ModelError, match="tracking"):
        logic.training_reasons(result, 6000)


def test_training_reasons_on_frozen_weights_off_the_tracking_run():
    frozen = trained_rows(words=8000)
    tracked = trained_rows(words=8000, weights=(-12, 8, 26, 3, -22))
    reasons, settle = logic.training_reasons(result_of(frozen, tracking=tracked), 8000)
    assert not settle.settled and settle.frozen_offset["w2"] == 3
    assert reasons == ["settle time 12.8 us, above 50 us"]


# SHORT SCHEDULE

def test_short_schedule_must_not_read_settled():
    frozen = trained_rows(words=8000)
    tracked = trained_rows(words=8000, weights=(-12, 5, 29, 3, -22))
    case, settle = logic.judge_short_schedule("x", result_of(frozen, tracking=tracked), 8000)
    assert case.reasons == [] and not settle.settled
    case, _ = logic.judge_short_schedule("x", result_of(frozen), 8000)
    assert case.reasons == ["reads settled at 1.60 us"]
    never = trained_rows(words=8000, data_from=9000)
    case, _ = logic.judge_short_schedule("x", result_of(never, tracking=tracked), 8000)
    assert case.reasons == ["ends in state 6, not DATA"]


# WEIGHT SHIFT AND BOUNDS

@pytest.mark.parametrize("shift", [-26.1e-3, 43.4e-3])
def test_shift_offsets_add_up_at_the_trained_codes(shift):
    trained = [-7, 5, 17, 2, -13]
    offsets = logic.shift_offsets(trained, shift)
    per_code = [offsets[f"weight_offset{tap}_v"] for tap in range(5)]
    assert sum(a * w for a, w in zip(per_code, trained)) == pytest.approx(shift)
    # each tap's share follows the size of its weight
    assert per_code[2] * 17 == pytest.approx(shift * 17 / 44)
    assert per_code[0] * -7 == pytest.approx(shift * 7 / 44)
    assert offsets["weight_offset0_v"] == pytest.approx(-offsets["weight_offset1_v"])


def test_shift_offsets_refuse_weights_that_carry_nothing():
    with pytest.raises(ValueError):
        logic.shift_offsets([0, 0, 0, 0, 0], 0.01)
    with pytest.raises(ValueError):
        logic.shift_offsets([1, 2, 3], 0.01)


def test_judge_shift_against_the_unshifted_run_in_either_order():
    near = result_of(trained_rows(weights=(-6, 5, 16, 1, -13)))
    far = result_of(trained_rows(weights=(-6, 5, 13, 1, -13)))
    assert logic.judge_shift("x", near, result_of(trained_rows(weights=(-6, 4, 15, 1, -12)))).reasons == []
    for found, wanted, text in [(far, near, "weights [-6, 5, 13, 1, -13] with the shift, "
                                            "[-6, 5, 16, 1, -13] without it"),
                                (near, far, "weights [-6, 5, 16, 1, -13] with the shift, "
                                            "[-6, 5, 13, 1, -13] without it")]:
        case = logic.judge_shift("x", found, wanted)
        assert case.reasons == [text]
    lost = result_of(trained_rows(weights=(-12, 8, 29, 3, -24)))
    case = logic.judge_shift("x", lost, near)
    assert case.reasons[0] == "a weight reaches 29 codes in DATA, past 23" and len(case.reasons) == 2


def test_judge_bounded_at_23_codes():
    assert logic.judge_bounded("x", result_of(trained_rows(weights=(-12, 8, 23, 3, -22)))).reasons == []
    case = logic.judge_bounded("x", result_of(trained_rows(weights=(-12, 8, 20, 3, -24))))
    assert case.value == 24 and case.reasons == ["a weight reaches 24 codes in DATA, past 23"]
    failed = [row(k, 6 if k < 900 else logic.FAIL, weights=(-31, -31, -31, -31, -31) if k > 800
                  else (0, 0, 16, 0, 0)) for k in range(1, 1001)]
    case = logic.judge_bounded("x", result_of(failed))
    assert case.value == 31 and "not DATA" in case.reasons[0]
    assert case.reasons[1] == "a weight reaches 31 codes in the run, past 23"


# FREEZE AT THE MEAN

def test_round_half_away():
    assert [logic.round_half_away(value) for value in (-2.5, -1.5, -0.5, 0.5, 1.5, 2.5)] == [
        -3, -2, -1, 1, 2, 3]
    assert logic.round_half_away(Fraction(-7, 3)) == -2


def test_mean_codes_and_level_by_hand():
    ends = np.array([[-1, 0, 17, 0, -1], [0, 0, 16, 0, 0]] * 16)
    assert logic.mean_codes(ends) == [-1, 0, 17, 0, -1]
    # 20 x 21 / 16.5 = 25.45, and every mean scaled by 25 / 20
    assert logic.level_from(ends, 20, 40) == 25
    assert logic.mean_codes(ends, 20, 25) == [-1, 0, 21, 0, -1]
    assert logic.mean_codes(ends, 20, 19) == [0, 0, 16, 0, 0]
    assert logic.mean_codes(np.array([[-31, 0, 20, 0, 31]] * 4), 10, 20) == [-31, 0, 31, 0, 31]


def test_level_clamps_and_a_lost_cursor_fails():
    small = np.array([[0, 0, 2, 0, 0]] * 32)
    assert logic.level_from(small, 20, 40) == 87          # 160, held to 127 - 40
    big = np.array([[0, 0, 31, 0, 0]] * 32)
    assert logic.level_from(big, 12, 40) == 8             # 6.2, held to 8
    with pytest.raises(loop.ModelError):
        logic.level_from(np.array([[0, 0, 0, 0, 0], [0, 0, -1, 0, 0]] * 16), 20, 40)


def adapt_trace(adapt2_ends, adapt3_ends, held2, held3, level=25, track_words=0):
    """ADAPT2, RETRIM2, ADAPT3 and DATA, the weights moving at LMS's block ends and only the
    averaged ends given. rtrim sits at 61, an error-slicer null of 41 below DLEV 20. With
    track_words, each track mutes for that many words after every TRACK_WORDS of LMS outside
    the averaged words, and the count holds through it and the pipeline words after it."""
    rows = [row(1, 7)]

    def adapt(state, limit, ends):
        weights = (0, 0, 16, 0, 0)
        listed = iter(ends)
        first_averaged = (limit - logic.AVERAGE_WORDS - logic.PIPELINE_WORDS + 1) // logic.BLOCK_WORDS
        for index in range(limit + 30):
            end = index - logic.PIPELINE_WORDS - logic.BLOCK_WORDS + 1
            if index < limit and end >= 0 and end % logic.BLOCK_WORDS == 0:
                if end // logic.BLOCK_WORDS >= first_averaged:
                    weights = next(listed)
            rows.append(row(len(rows) + 1, state, weights=weights))
            if (track_words and index > 0 and index % logic.TRACK_WORDS == 0
                    and index + logic.AVERAGE_WORDS < limit):
                for held in range(track_words + logic.PIPELINE_WORDS):
                    rows.append(row(len(rows) + 1, state, weights=weights,
                                    mute=int(held < track_words)))

    adapt(logic.ADAPT2, logic.ADAPT2_WORDS, adapt2_ends)
    rows += [row(len(rows) + k + 1, logic.RETRIM2, weights=held2, level=level) for k in range(600)]
    adapt(logic.ADAPT3, logic.ADAPT3_WORDS, adapt3_ends)
    rows += [row(len(rows) + k + 1, logic.DATA, weights=held3, level=level) for k in range(50)]
    return rows


def test_judge_frozen_mean_against_the_block_ends():
    ends2 = [(-1, 0, 17, 0, -1), (0, 0, 16, 0, 0)] * 16
    ends3 = [(-6, 4, 16, 2, -11), (-7, 4, 16, 2, -11), (-7, 5, 17, 2, -11), (-7, 4, 16, 2, -12)] * 8
    rows = adapt_trace(ends2, ends3, held2=(-1, 0, 21, 0, -1), held3=(-7, 4, 16, 2, -11))
    case, level = logic.judge_frozen_mean("x", result_of(rows))
    assert level == 25
    assert case.reasons == [] and case.value == 0

    # one code off in DATA, and the level off
    rows = adapt_trace(ends2, ends3, held2=(-1, 0, 21, 0, -1), held3=(-7, 4, 16, 2, -12), level=20)
    case, _ = logic.judge_frozen_mean("x", result_of(rows))
    assert case.value == 2
    assert "w4 frozen at -12 after ADAPT3, its block ends give -11" in case.reasons


def test_judge_frozen_mean_counts_lms_words_through_the_tracks():
    # Five tracks in ADAPT2 and one in ADAPT3 move every later block end by 88 words
    ends2 = [(-1, 0, 17, 0, -1), (0, 0, 16, 0, 0)] * 16
    ends3 = [(-6, 4, 16, 2, -11), (-7, 4, 16, 2, -11), (-7, 5, 17, 2, -11), (-7, 4, 16, 2, -12)] * 8
    rows = adapt_trace(ends2, ends3, held2=(-1, 0, 21, 0, -1), held3=(-7, 4, 16, 2, -11), track_words=80)
    trace = as_trace(rows)
    assert [length for _, length in logic.track_runs(trace, logic.ADAPT2)] == [80] * 5
    assert len(logic.track_runs(trace, logic.ADAPT3)) == 1
    case, level = logic.judge_frozen_mean("x", result_of(rows))
    assert level == 25
    assert case.reasons == [] and case.value == 0


def test_expected_tracks_at_the_reset_lengths():
    assert [logic.expected_tracks(words) for words in (6000, 8000, 4000)] == [3, 5, 1]
    assert logic.expected_tracks(3072) == 0 and logic.expected_tracks(3073) == 1
    assert logic.expected_tracks(600) == 0


def test_judge_frozen_mean_fails_a_run_that_stops_early():
    rows = adapt_trace([(0, 0, 16, 0, 0)] * 32, [(0, 0, 16, 0, 0)] * 32, (0, 0, 16, 0, 0),
                       (0, 0, 16, 0, 0))
    case, _ = logic.judge_frozen_mean("x", result_of(rows[:8500]))
    assert case.reasons == ["the trace never enters state 11"] and case.value == 6
    lost = adapt_trace([(0, 0, -1, 0, 0), (0, 0, 0, 0, 0)] * 16, [(0, 0, 16, 0, 0)] * 32,
                       (0, 0, 0, 0, 0), (0, 0, 0, 0, 0))
    case, _ = logic.judge_frozen_mean("x", result_of(lost))
    assert case.reasons == ["the cursor's mean is at zero or below"]


def test_block_ends_need_the_whole_state():
    rows = adapt_trace([(0, 0, 16, 0, 0)] * 32, [(0, 0, 16, 0, 0)] * 32, (0, 0, 16, 0, 0),
                       (0, 0, 16, 0, 0))
    trace = as_trace(rows[:3000])
    with pytest.raises(loop.ModelError):
        logic.block_ends(trace, logic.ADAPT2, logic.ADAPT2_WORDS)
    with pytest.raises(loop.ModelError, match="never"):
        logic.block_ends(trace, logic.ADAPT3, logic.ADAPT3_WORDS)


# TRIMS WITH THE LINE LIVE

TRACKS = {logic.ADAPT: 1}


def live_rows(strim=32, unmuted_at=None, track=(60, 10), data_muted_at=None):
    """Trims, an ADAPT with one track of track[1] words at track[0], and DATA."""
    states = [1] * 10 + [logic.TRIM_SUM] * 20 + [5] * 20 + [logic.ADAPT] * 40 + [logic.DATA] * 20
    rows = []
    for index, state in enumerate(states):
        muted = 1 if state in logic.TRIM_STATES or state == 1 else 0
        if track and track[0] <= index < track[0] + track[1]:
            muted = 1
        if index in (unmuted_at, data_muted_at):
            muted = 1 - muted
        rows.append(row(index + 1, state, strim=strim, mute=muted))
    return rows


def live_case(live, quiet, tracks=TRACKS):
    return logic.judge_live_trims("x", result_of(live), result_of(quiet), tracks)


def test_live_trims_match_a_quiet_line_within_two_codes_either_way():
    for live, quiet in [(32, 34), (34, 32)]:
        case = live_case(live_rows(live), live_rows(quiet))
        assert case.reasons == [] and case.value == 2
    for live, quiet in [(32, 35), (35, 32)]:
        case = live_case(live_rows(live), live_rows(quiet))
        assert case.value == 3 and case.reasons


def test_live_trims_need_mute_in_every_trim_state():
    case = live_case(live_rows(unmuted_at=35), live_rows())
    assert case.reasons == ["unmuted for 1 words of trims"]
    quiet = live_rows()[:40]
    case = live_case(live_rows(), quiet)
    assert "a run never reached ADAPT" in case.reasons


def test_live_trims_allow_mute_in_adapt_only_for_its_tracks():
    case = live_case(live_rows(data_muted_at=100), live_rows())
    assert case.reasons == ["muted for 1 words of DATA"]
    case = live_case(live_rows(track=None), live_rows())
    assert case.reasons == ["0 muted stretches in state 6, not its 1 tracks"]
    case = live_case(live_rows(), live_rows(), tracks={logic.ADAPT: 2})
    assert case.reasons == ["1 muted stretches in state 6, not its 2 tracks"]
    long_rows = [row(k + 1, 1 if k < 5 else logic.ADAPT if k < 300 else logic.DATA,
                     mute=1 if k < 5 or 100 <= k < 100 + logic.TRACK_MUTE_MAX + 1 else 0)
                 for k in range(320)]
    case = live_case(long_rows, long_rows)
    assert case.reasons == [f"a track of state 6 mutes for {logic.TRACK_MUTE_MAX + 1} words"]
    case = live_case(live_rows(), live_rows(), tracks={logic.ADAPT3: 0})
    assert case.reasons == ["the trace never enters state 11"]


def test_run_loop_refuses_an_extra_plusarg_it_sets_itself(tmp_path):
    with pytest.raises(loop.ModelError, match="words"):
        loop.run_loop(tmp_path / "none", tmp_path / "p.txt", tmp_path, 12, 2, 0.0, extra={"words": 5})


# LISTED MISSES

def lines_of(cases, listed):
    return logic.report(cases, 0, {}, listed)


def figure(lines, name):
    values = [line.split(" = ")[1] for line in lines if line.startswith(f"{name} = ")]
    assert len(values) == 1
    return int(values[0])


def test_a_listed_case_that_fails_is_a_miss_not_a_failure():
    cases = [logic.Case("a", "x", 1, ["too high"]), logic.Case("b", "x", 0, [])]
    lines = lines_of(cases, {"a": "known"})
    assert figure(lines, "failures") == 0
    assert figure(lines, "listed_misses") == 1
    assert any(line.startswith("case a missed, listed (known)") for line in lines)


def test_an_unlisted_failure_still_fails_beside_a_listed_miss():
    cases = [logic.Case("a", "x", 1, ["too high"]), logic.Case("b", "x", 2, ["too low"])]
    for order in (cases, cases[::-1]):
        lines = lines_of(order, {"a": "known"})
        assert figure(lines, "failures") == 1
        assert figure(lines, "listed_misses") == 1


def test_a_listed_case_that_passes_is_a_failure():
    lines = lines_of([logic.Case("a", "x", 0, [])], {"a": "known"})
    assert figure(lines, "failures") == 1
    assert figure(lines, "listed_misses") == 0


def test_a_listed_name_with_no_case_is_a_failure():
    lines = lines_of([logic.Case("a", "x", 0, [])], {"gone": "known"})
    assert figure(lines, "failures") == 1

