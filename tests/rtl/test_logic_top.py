import math
from pathlib import Path

import pytest

from loctapline import rtl

HERE = Path(__file__).resolve().parent

# The stand-in lane of tb_rx_logic.sv
TAP_GAIN = 2.0e-3 * 1.0e3 / 31
STRIM_STEP = 2.34e-3
SLICER_STEP = 1.9e-3
LINE_OFFSETS = [0.0, 3.0e-3, -2.0e-3, 4.0e-3, -1.0e-3]
PULSE = {-2: 0.010, -1: 0.035, 0: 0.060, 1: 0.050, 2: 0.030}
DLEV = 20

FIGURES = ["final_state", "fail_cause", "words_to_data", "prbs_errors", "control", "dlev_used",
           "data_weight_changes",
           "strim", "etrim", "otrim", "rtrim",
           "first_strim", "first_etrim", "first_otrim", "first_rtrim",
           "weight0", "weight1", "weight2", "weight3", "weight4",
           "tracks", "longest_track", "track_faults", "track_moves"]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx_logic")
    binary = rtl.verilator("tb_rx_logic", rtl.sources() + [HERE / "tb_rx_logic.sv"], folder)
    return folder, binary


def run(bench, **offsets):
    folder, binary = bench
    plusargs = [f"+{name}={value}" for name, value in offsets.items()]
    return rtl.figures(rtl.execute(binary, folder, plusargs), FIGURES)


def slicer_code(threshold_zero, level):
    """First slicer code whose threshold reaches the level."""
    return math.ceil(21 + (level - threshold_zero) / SLICER_STEP)


def expected_trims(sum_offset, slicer_offsets, line_offset=0.0, dlev=DLEV):
    # Null of the summing node against each slicer at its zero code, then the midpoint
    nulls = [math.ceil(32 + (offset - sum_offset) / STRIM_STEP) for offset in slicer_offsets]
    strim = (min(nulls) + max(nulls)) // 2
    level = sum_offset + (strim - 32) * STRIM_STEP + line_offset
    even, odd, error = (slicer_code(offset, level) for offset in slicer_offsets)
    return strim, even, odd, error + dlev


def near(found, expected):
    return all(abs(a - b) <= 1 for a, b in zip(found, expected))


@pytest.mark.parametrize("even, odd", [(8e-3, -12e-3), (-12e-3, 8e-3)])
def test_bring_up_reaches_data_with_trims_and_weights(bench, even, odd):
    figures = run(bench, sum_offset=20e-3, even_offset=even, odd_offset=odd, error_offset=5e-3)
    assert figures["final_state"] == 10
    assert figures["fail_cause"] == 0
    assert figures["prbs_errors"] == 0

    # First trims, with every weight at zero
    first = [figures[f"first_{name}"] for name in ["strim", "etrim", "otrim", "rtrim"]]
    assert near(first, expected_trims(20e-3, [even, odd, 5e-3]))

    # RETRIM3 nulls the summing node again with the line offsets through the trained weights,
    # and the error slicer's target is the level set from the cursor
    weights = [figures[f"weight{k}"] for k in range(5)]
    line = TAP_GAIN * sum(weight * offset for weight, offset in zip(weights[1:], LINE_OFFSETS[1:]))
    final = [figures[name] for name in ["strim", "etrim", "otrim", "rtrim"]]
    level = figures["dlev_used"]
    assert near(final, expected_trims(20e-3 + line, [even, odd, 5e-3], dlev=level))

    # Tap k meets the cursor at pulse[2 - k]. At DLEV 20 the stand-in's cursor trains to about
    # 10 codes, so the level rises and brings it near 21. Proportional leakage holds the
    # cursor a little below the error slicer's target, so three slicer codes are allowed.
    cursor = TAP_GAIN * sum(weight * PULSE[2 - k] for k, weight in enumerate(weights))
    assert abs(cursor - level * SLICER_STEP) < 3 * SLICER_STEP
    assert level > DLEV
    assert abs(weights[2] - 21) <= 2
    assert weights[0] < -2 and weights[4] < -2
    assert weights[1] != 0

    # LMS is held in DATA
    assert figures["control"] == 1
    assert figures["data_weight_changes"] == 0


@pytest.mark.parametrize("even, odd", [(8e-3, -12e-3), (-12e-3, 8e-3)])
def test_bring_up_raises_the_level_by_more_than_five_codes(bench, even, odd):
    figures = run(bench, sum_offset=20e-3, even_offset=even, odd_offset=odd, error_offset=5e-3)
    assert figures["dlev_used"] > DLEV + 5


def test_tracking_keeps_lms_running_in_data(bench):
    figures = run(bench, sum_offset=20e-3, track=1)
    assert figures["final_state"] == 10
    assert figures["prbs_errors"] == 0
    assert figures["control"] == 5
    assert figures["data_weight_changes"] > 0


@pytest.mark.parametrize("even, odd", [(34e-3, -34e-3), (-34e-3, 34e-3)])
def test_retrim_puts_a_weight_shift_beyond_a_slicer_range_on_the_summing_node(bench, even, odd):
    # Ten times the line offsets move the slicer input about -19 mV once trained, which
    # took the slicer already 34 mV from the node past its +-40 mV when RETRIM trimmed
    # the slicers alone (cause 2 or 3).
    figures = run(bench, sum_offset=20e-3, even_offset=even, odd_offset=odd, line_scale=10)
    assert figures["final_state"] == 10
    assert figures["fail_cause"] == 0
    weights = [figures[f"weight{k}"] for k in range(5)]
    line = 10 * TAP_GAIN * sum(weight * offset for weight, offset in zip(weights[1:], LINE_OFFSETS[1:]))
    assert line < -10e-3
    assert figures["strim"] - figures["first_strim"] >= round(-line / STRIM_STEP) - 1
    assert abs(figures["etrim"] - figures["first_etrim"]) <= 2
    assert abs(figures["otrim"] - figures["first_otrim"]) <= 2


def test_retrim_keeps_a_summing_node_null_at_its_range_end(bench):
    # The first nulls sit near code 59 and the trained shift asks for more than 63, so
    # the slicers take the rest instead of the lane failing with cause 1
    figures = run(bench, sum_offset=-64e-3, line_scale=10)
    assert figures["final_state"] == 10
    assert figures["fail_cause"] == 0
    assert figures["first_strim"] >= 57
    assert figures["strim"] > figures["first_strim"]
    assert figures["etrim"] < figures["first_etrim"] and figures["otrim"] < figures["first_otrim"]


def test_summing_node_out_of_range_fails_in_trim_sum(bench):
    figures = run(bench, sum_offset=200e-3)
    assert figures["final_state"] == 15
    assert figures["fail_cause"] == 1


def test_slicer_beyond_its_range_fails_in_trim_even(bench):
    # The midpoint leaves SA_EVEN about 50 mV above the node, past its +-40 mV
    figures = run(bench, sum_offset=20e-3, even_offset=60e-3, odd_offset=-40e-3)
    assert figures["final_state"] == 15
    assert figures["fail_cause"] == 2


def test_expected_trims_by_hand():
    # nulls 27, 19, 26 give strim 23, and the node then sits 1.06 mV below zero
    assert expected_trims(20e-3, [8e-3, -12e-3, 5e-3]) == (23, 17, 27, 38)


def test_tracks_between_passes_of_each_adapt(bench):
    # At the reset lengths, tracks come every 1,024 LMS words outside the last 2,048 of each
    # ADAPT: 3, 5 and 1. The first falls at word 1,024, equal to TRIM_TIMEOUT, and must not
    # time out.
    figures = run(bench, sum_offset=20e-3, line_scale=10,
                  adapt_words=6000, adapt2_words=8000, adapt3_words=4000)
    assert figures["final_state"] == 10
    assert figures["fail_cause"] == 0
    assert figures["tracks"] == 9
    assert 0 < figures["longest_track"] <= 100
    assert figures["track_faults"] == 0
    assert figures["track_moves"] > 0


def test_no_track_in_an_adapt_shorter_than_a_pass_and_its_means(bench):
    figures = run(bench, sum_offset=20e-3, adapt_words=3000, adapt2_words=2000, adapt3_words=2000)
    assert figures["final_state"] == 10
    assert figures["tracks"] == 0


@pytest.mark.parametrize("sum_offset, line_scale, slicer_sign", [(-64e-3, 10, 1), (64e-3, -10, -1)])
def test_track_window_clamps_at_the_summing_node_range_ends(bench, sum_offset, line_scale,
                                                           slicer_sign):
    # The first nulls sit within eight codes of an end and the shift pushes toward it, so each
    # window is cut at code 0 or 63 and the search stays inside it. The second case mirrors the
    # first, slicer offsets included.
    figures = run(bench, sum_offset=sum_offset, line_scale=line_scale,
                  even_offset=slicer_sign * 8e-3, odd_offset=slicer_sign * -12e-3,
                  error_offset=slicer_sign * 5e-3)
    assert figures["final_state"] == 10
    assert figures["fail_cause"] == 0
    assert figures["tracks"] == 3
    assert figures["track_faults"] == 0
    if sum_offset < 0:
        assert figures["first_strim"] >= 56
    else:
        assert figures["first_strim"] <= 7
