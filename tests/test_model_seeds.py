from pathlib import Path

import numpy as np
import pytest

from loctapline import spice
from loctapline.benches import model
from loctapline.measure.eye import EyeResult
from loctapline.model import loop

START = loop.StartUp("tt", 3.4e-9, 20e-12, 3.38e-9)
CODES = {"weight0": -6, "weight1": 4, "weight2": 15, "weight3": 2, "weight4": -11,
         "strim": 32, "etrim": 22, "otrim": 22, "rtrim": 46, "state": 10,
         "dcode": 15, "gcode": 4, "dlev": 24}


def eye_of(height_v, width_ui=0.5):
    return EyeResult(height_v, width_ui, 0.0, height_v)


def seed_run(seed, height_v, state=loop.DATA_STATE, assertion_errors=0, codes=None, width_ui=0.5):
    codes = dict(codes or CODES, state=state)
    settle = loop.Settle(state == loop.DATA_STATE, 100, {}, {})
    training = model.Training(Path("binary"), {}, Path("params.txt"), {"word": np.arange(10)},
                              settle, codes, START, assertion_errors, 0.035)
    return model.SeedRun(seed, training, eye_of(height_v, width_ui), START)


def runs_of(heights_mv, changes=None, widths=None):
    runs = {}
    for seed, height in heights_mv.items():
        runs[seed] = seed_run(seed, height * 1e-3, width_ui=(widths or {}).get(seed, 0.5),
                              **(changes or {}).get(seed, {}))
    return runs


# WORST SEED

@pytest.mark.parametrize("heights", [
    {1: 69.2, 2: 64.1, 3: 45.1, 4: 63.8},
    {1: 45.1, 2: 64.1, 3: 69.2, 4: 63.8},
])
def test_worst_is_the_least_eye_in_either_order(heights):
    seed, found, _ = model.worst_seed(runs_of(heights), seeds=(1, 2, 3, 4))
    assert heights[seed] == 45.1
    assert found[seed] == pytest.approx(45.1e-3)
    assert len(found) == 4


def test_worst_over_eight_seeds_and_insertion_order():
    heights = dict(zip(model.SEEDS, [69.2, 64.1, 53.0, 63.8, 64.1, 45.3, 45.1, 69.2]))
    forward = model.worst_seed(runs_of(heights))
    backward = model.worst_seed(runs_of(dict(reversed(list(heights.items())))))
    assert forward[0] == backward[0] == 7


def test_a_closed_eye_is_the_worst():
    seed, _, _ = model.worst_seed(runs_of({1: 12.0, 2: -3.0}), seeds=(1, 2))
    assert seed == 2


def test_a_tie_goes_to_the_lower_seed():
    heights = {6: 45.1, 3: 45.1, 1: 69.2}
    seed, _, _ = model.worst_seed(runs_of(heights), seeds=(1, 3, 6))
    assert seed == 3


@pytest.mark.parametrize("widths, worst", [
    ({1: 0.569, 5: 0.569, 7: 0.511}, 7),
    ({1: 0.511, 5: 0.569, 7: 0.569}, 1),
])
def test_a_tie_on_height_goes_to_the_narrowest_eye(widths, worst):
    heights = {1: 56.7394, 5: 56.7394, 7: 56.7394, 2: 58.06}
    seed, _, _ = model.worst_seed(runs_of(heights, widths={**widths, 2: 0.3}),
                                  seeds=(1, 2, 5, 7))
    assert seed == worst


@pytest.mark.parametrize("heights, widths, worst", [
    ({1: 56.70, 2: 56.79}, {1: 0.60, 2: 0.52}, 2),
    ({1: 56.79, 2: 56.70}, {1: 0.52, 2: 0.60}, 1),
    ({1: 56.70, 2: 56.81}, {1: 0.60, 2: 0.52}, 1),
    ({1: 56.81, 2: 56.70}, {1: 0.52, 2: 0.60}, 2),
])
def test_heights_within_the_resolution_tie(heights, widths, worst):
    seed, found, _ = model.worst_seed(runs_of(heights, widths=widths), seeds=(1, 2))
    assert seed == worst
    assert found == pytest.approx({number: height * 1e-3 for number, height in heights.items()})


@pytest.mark.parametrize("widths, worst", [
    ({3: 0.515, 6: 0.522}, 3),
    ({3: 0.522, 6: 0.515}, 3),
    ({3: 0.515, 6: 0.528}, 3),
    ({3: 0.528, 6: 0.515}, 6),
])
def test_widths_within_the_resolution_go_to_the_lower_seed(widths, worst):
    runs = runs_of({3: 56.7394, 6: 56.7394, 8: 56.7394}, widths={**widths, 8: 0.560})
    seed, _, _ = model.worst_seed(runs, seeds=(3, 6, 8))
    assert seed == worst


@pytest.mark.parametrize("change, message", [
    ({"state": 15}, "state 15"),
    ({"assertion_errors": 2}, "2 assertion errors"),
])
def test_a_failed_seed_is_the_worst_even_with_the_best_eye(change, message):
    heights = {1: 45.1, 2: 90.0, 3: 60.0}
    seed, found, failed = model.worst_seed(runs_of(heights, {2: change}), seeds=(1, 2, 3))
    assert seed == 2
    assert set(found) == {1, 2, 3}
    assert list(failed) == [2] and message in failed[2]


def test_a_seed_whose_run_stopped_fails():
    runs = runs_of({1: 45.1, 2: 60.0})
    runs[2] = loop.ModelError("loop_top ended without $finish")
    with pytest.raises(loop.ModelError, match="seed 2: the run stopped: loop_top ended"):
        model.worst_seed(runs, seeds=(1, 2))


@pytest.mark.parametrize("heights, worst", [
    ({1: 45.1, 2: 30.0, 3: 70.0}, 1),
    ({1: 70.0, 2: 30.0, 3: 45.1}, 3),
])
def test_every_failed_seed_is_named_and_the_least_failed_eye_is_the_worst(heights, worst):
    runs = runs_of(heights, {1: {"state": 15}, 3: {"assertion_errors": 1}})
    seed, _, failed = model.worst_seed(runs, seeds=(1, 2, 3))
    assert seed == worst
    assert set(failed) == {1, 3}
    assert "state 15" in failed[1] and "1 assertion errors" in failed[3]


def test_a_missing_seed_fails():
    runs = runs_of({1: 60.0, 2: 45.1})
    with pytest.raises(loop.ModelError, match="seed 3: no run"):
        model.worst_seed(runs, seeds=(1, 2, 3))


@pytest.mark.parametrize("height", [None, float("nan"), float("inf"), "45.1"])
def test_a_missing_or_garbled_eye_fails(height):
    runs = runs_of({1: 60.0, 2: 45.1})
    runs[2] = runs[2]._replace(eye_result=EyeResult(height, 0.5, 0.0, 0.0))
    with pytest.raises(loop.ModelError, match="seed 2: no eye height"):
        model.worst_seed(runs, seeds=(1, 2))


@pytest.mark.parametrize("width", [None, float("nan"), float("inf"), "0.5"])
def test_a_missing_or_garbled_eye_width_fails(width):
    runs = runs_of({1: 60.0, 2: 45.1})
    runs[1] = runs[1]._replace(eye_result=EyeResult(0.06, width, 0.0, 0.06))
    with pytest.raises(loop.ModelError, match="seed 1: no eye width"):
        model.worst_seed(runs, seeds=(1, 2))


def test_failed_seeds_are_ranked_alone_by_the_same_rule():
    runs = runs_of({1: 45.0, 2: 60.00, 3: 60.05}, {2: {"state": 15}, 3: {"state": 15}},
                   widths={1: 0.2, 2: 0.6, 3: 0.5})
    seed, _, failed = model.worst_seed(runs, seeds=(1, 2, 3))
    assert seed == 3 and set(failed) == {2, 3}


def test_no_seeds_fails():
    with pytest.raises(loop.ModelError):
        model.worst_seed({}, seeds=())


# SEED RUNS

def test_each_seed_runs_in_its_own_folder(tmp_path, monkeypatch):
    calls = []

    def train_on(setup, folder, words=40000, seed=1, track=True):
        calls.append((Path(folder), seed))
        return seed_run(seed, 0.05).training

    def prbs_eye(training, folder, ui_count, name):
        assert ui_count == model.EYE_UI
        return eye_of(0.05), START, None

    monkeypatch.setattr(model, "train_on", train_on)
    monkeypatch.setattr(model, "prbs_eye", prbs_eye)
    runs = model.run_seeds(None, tmp_path)
    assert sorted(runs) == list(model.SEEDS)
    assert sorted(calls) == [(tmp_path / f"seed{seed}", seed) for seed in model.SEEDS]


def trace_rows(state=loop.DATA_STATE):
    trace = {"word": np.arange(6000), "state": np.full(6000, state), "level": np.full(6000, 24),
             "prbs_errors": np.zeros(6000)}
    for name, code in CODES.items():
        if name.startswith("weight") or name in model.TRIM_NAMES:
            trace[name.replace("weight", "w")] = np.full(6000, code)
    return trace


def fake_loop(calls, log=""):
    def run_loop(binary, params_file, folder, dcode, gcode, step, words, seed, dlev, track):
        calls.append(track)
        return trace_rows(), START, log
    return run_loop


def setup_of():
    return model.Harness(Path("binary"), {}, Path("params.txt"), 15, 4, None, 0.035)


def test_training_runs_the_tracking_twin_by_default(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run_loop", fake_loop(calls))
    training = model.train_on(setup_of(), tmp_path)
    assert calls == [False, True]
    assert training.tracking is not None and training.settle is not None


def test_training_without_tracking_runs_once_and_has_no_settle(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "run_loop", fake_loop(calls))
    training = model.train_on(setup_of(), tmp_path, track=False)
    assert calls == [False]
    assert training.tracking is None and training.settle is None
    assert training.codes["weight2"] == 15 and training.codes["dlev"] == 24


def test_the_lane_comparison_trains_without_tracking(tmp_path, monkeypatch):
    tracks = []

    def run_seed(setup, folder, seed, track=True):
        tracks.append(track)
        return seed_run(seed, 0.05 + seed * 1e-3)

    monkeypatch.setattr(model, "harness", lambda corner, folder, params_file=None: None)
    monkeypatch.setattr(model, "run_seed", run_seed)
    monkeypatch.setattr(model, "prbs_eye", lambda training, folder, ui_count, name: (eye_of(0.05), START, None))
    found = model.lane_comparison(spice.corner_named("tt"), tmp_path)
    assert tracks == [False] * len(model.SEEDS)
    assert found["seed"] == 1 and "settled" not in found


def test_a_seed_that_stops_is_kept_as_its_error(tmp_path, monkeypatch):
    def run_seed(setup, folder, seed, track=True):
        if seed == 5:
            raise loop.ModelError("loop_top failed (exit 1)")
        return seed_run(seed, 0.05 + seed * 1e-3)

    monkeypatch.setattr(model, "run_seed", run_seed)
    runs = model.run_seeds(None, tmp_path)
    assert isinstance(runs[5], loop.ModelError)
    with pytest.raises(loop.ModelError, match="seed 5: the run stopped"):
        model.worst_seed(runs)


# ODD TAPS

@pytest.mark.parametrize("weight, step, moved", [
    (4, -2, 2), (4, 1, 5), (30, 2, 31), (31, 1, 31), (-30, -2, -31), (-31, -1, -31),
])
def test_stepped_codes_move_one_weight_inside_the_range(weight, step, moved):
    codes = dict(CODES, weight3=weight)
    stepped = model.stepped_codes(codes, 3, step)
    assert stepped["weight3"] == moved
    assert codes["weight3"] == weight
    assert {name: value for name, value in stepped.items() if name != "weight3"} == \
        {name: value for name, value in codes.items() if name != "weight3"}


def test_odd_tap_eyes_follow_the_moved_weight(tmp_path, monkeypatch):
    seen = []

    def prbs_eye(training, folder, ui_count, name):
        codes = training.codes
        seen.append((name, ui_count))
        return eye_of(1e-3 * (50 + codes["weight1"] - CODES["weight1"])
                      + 1e-4 * (codes["weight3"] - CODES["weight3"])), START, None

    monkeypatch.setattr(model, "prbs_eye", prbs_eye)
    eyes = model.odd_tap_eyes(seed_run(1, 0.05).training, tmp_path)
    assert eyes["odd_tap1_minus2_eye_mv"] == pytest.approx(48.0)
    assert eyes["odd_tap1_plus1_eye_mv"] == pytest.approx(51.0)
    assert eyes["odd_tap3_minus1_eye_mv"] == pytest.approx(49.9)
    assert eyes["odd_tap3_plus2_eye_mv"] == pytest.approx(50.2)
    assert len(eyes) == 8
    assert {ui for _, ui in seen} == {model.EYE_UI}


# FIGURES AND THE BENCH

def test_seed_figures_name_each_seed_and_skip_a_stopped_one():
    runs = runs_of({1: 60.0, 2: 45.1})
    runs[3] = loop.ModelError("stopped")
    figures = model.seed_figures(runs)
    assert figures["eye_height_seed1_mv"] == pytest.approx(60.0)
    assert figures["eye_height_seed2_mv"] == pytest.approx(45.1)
    assert figures["seed2_weight4"] == -11 and figures["seed1_rtrim"] == 46
    assert "eye_height_seed3_mv" not in figures and "seed3_weight0" not in figures


def bench_output(tmp_path, monkeypatch, capsys, run_seed, corner):
    """What the model bench prints at the corner with run_seed in place of the training."""
    stat = model.StatisticalEye(np.zeros(3), np.zeros(3), 0.3, 0.0)
    monkeypatch.setattr(model, "harness", lambda *args: None)
    monkeypatch.setattr(model, "run_seed", run_seed)
    monkeypatch.setattr(model, "timing_margin", lambda *args: (stat, 1e-3, 3e-13, None))
    monkeypatch.setattr(model, "odd_tap_eyes", lambda *args: {})
    assert model.main(["--corner", corner, "--params", "unused.txt", "--folder", str(tmp_path)]) == 0
    return capsys.readouterr().out


def test_bench_reports_a_failed_seed_as_unsettled(tmp_path, monkeypatch, capsys):
    def run_seed(setup, folder, seed, track=True):
        return seed_run(seed, 0.06 if seed == 8 else 0.05,
                        state=15 if seed == 8 else loop.DATA_STATE)

    out = bench_output(tmp_path, monkeypatch, capsys, run_seed, "tt")
    assert "# seed 8 failed: state 15 at the end, not DATA" in out
    assert "failed_seeds = 1" in out and "worst_seed = 8" in out and "settled = 0" in out
    assert f"settle_us = {loop.settle_us(loop.Settle(False, 0, {}, {}), 10):.6g}" in out
    assert "Error" not in out


def test_bench_prints_the_least_eye_and_the_seed_that_the_width_picks(tmp_path, monkeypatch, capsys):
    def run_seed(setup, folder, seed, track=True):
        if seed == 2:
            return seed_run(seed, 0.05679, width_ui=0.52)
        return seed_run(seed, 0.05670 if seed == 1 else 0.06, width_ui=0.60)

    out = bench_output(tmp_path, monkeypatch, capsys, run_seed, "ss_hot")
    assert "worst_seed = 2" in out and "eye_height_worst_mv = 56.7\n" in out
    assert "seeds = 24\n" in out and "eye_height_seed24_mv = 60\n" in out
    assert "eye_width_seed2_ui = 0.52\n" in out and "eye_width_seed1_ui = 0.6\n" in out
    assert "eye_height_mv = 56.79\n" in out


# LANE SELECTION

@pytest.mark.parametrize("heights, worst", [
    ([69.2, 64.1, 45.1, 63.8, 64.1, 45.3, 53.0, 69.2], 3),
    ([45.3, 53.0, 69.2, 69.2, 64.1, 63.8, 45.1, 64.1], 7),
])
def test_lane_takes_the_codes_of_the_worst_seed(tmp_path, monkeypatch, heights, worst):
    measured = []

    def run_seed(setup, folder, seed, track=True):
        codes = dict(CODES, weight2=10 + seed)
        return seed_run(seed, heights[seed - 1] * 1e-3, codes=codes)

    def prbs_eye(training, folder, ui_count, name):
        measured.append((training.codes["weight2"], ui_count, Path(folder)))
        return EyeResult(0.048, 0.5, -7e-12, 0.047), START, None

    monkeypatch.setattr(model, "harness", lambda *args: None)
    monkeypatch.setattr(model, "run_seed", run_seed)
    monkeypatch.setattr(model, "prbs_eye", prbs_eye)
    result = model.lane_comparison(spice.corner_named("tt"), tmp_path)
    assert result["seed"] == worst
    assert result["codes"]["weight2"] == 10 + worst
    assert measured == [(10 + worst, model.LANE_UI, tmp_path / f"seed{worst}" / "open")]
    assert result["eye_height_v"] == pytest.approx(0.048)
    assert result["eye_centre_s"] == pytest.approx(3.4e-9 - 7e-12)
    assert result["bench_clock_delay_s"] == pytest.approx(3.4e-9 - 7e-12 - 20e-12)


@pytest.mark.parametrize("corner, seeds", [("ss_hot", 24), ("ss_cold", 24), ("tt", 8), ("ff_cold", 8)])
def test_the_slow_corners_train_more_seeds(corner, seeds):
    assert model.corner_seeds(spice.corner_named(corner)) == tuple(range(1, seeds + 1))


@pytest.mark.parametrize("worst", [19, 2])
def test_lane_at_a_slow_corner_takes_the_worst_of_every_seed(tmp_path, monkeypatch, worst):
    def run_seed(setup, folder, seed, track=True):
        height = 0.044 if seed == worst else 0.06 - seed * 1e-4
        return seed_run(seed, height, codes=dict(CODES, weight2=seed))

    monkeypatch.setattr(model, "harness", lambda *args: None)
    monkeypatch.setattr(model, "run_seed", run_seed)
    monkeypatch.setattr(model, "prbs_eye",
                        lambda *args: (EyeResult(0.05, 0.5, 0.0, 0.05), START, None))
    result = model.lane_comparison(spice.corner_named("ss_hot"), tmp_path)
    assert result["seed"] == worst and result["codes"]["weight2"] == worst


def test_lane_takes_the_codes_of_a_failed_seed(tmp_path, monkeypatch):
    def run_seed(setup, folder, seed, track=True):
        codes = dict(CODES, weight2=10 + seed)
        return seed_run(seed, 0.05 if seed == 2 else 0.04, codes=codes,
                        assertion_errors=3 if seed == 2 else 0)

    monkeypatch.setattr(model, "harness", lambda *args: None)
    monkeypatch.setattr(model, "run_seed", run_seed)
    monkeypatch.setattr(model, "prbs_eye",
                        lambda *args: (EyeResult(0.05, 0.5, 0.0, 0.05), START, None))
    result = model.lane_comparison(spice.corner_named("tt"), tmp_path)
    assert result["seed"] == 2 and result["codes"]["weight2"] == 12
