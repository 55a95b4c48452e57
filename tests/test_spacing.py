import json

import numpy as np
import pytest

from loctapline import spacing
from loctapline.model import loop, params
from loctapline.plots import spacing as spacing_plot

TT = params.read(spacing.spice.ROOT / "model" / "params" / "tt.txt")


def cell(values):
    return spacing.cell_figures(values["dcell_iir_b"], values["dcell_iir_a"], values["sample_s"])


# CELL VARIANTS

@pytest.mark.parametrize("change", [-0.10, 0.05])
def test_a_delay_change_stretches_the_cell(change):
    varied, figures = spacing.cell_variant(TT, "delay", change)
    assert figures["delay_ps"] == pytest.approx((1 + change) * cell(TT)["delay_ps"], rel=1e-3)
    assert cell(varied)["delay_ps"] == pytest.approx(figures["delay_ps"], abs=1e-6)
    assert varied["dcell_iir_b"] != TT["dcell_iir_b"]


@pytest.mark.parametrize("amount", [5.0, -5.0])
def test_ripple_is_added_at_the_cells_own_delay(amount):
    _, figures = spacing.cell_variant(TT, "ripple", amount)
    assert figures["ripple_ps"] == pytest.approx(5.0, abs=0.02)
    assert figures["delay_ps"] == pytest.approx(cell(TT)["delay_ps"], abs=0.05)


def test_peaked_and_drooped_ripple_go_opposite_ways():
    delays = {}
    for amount in (5.0, -5.0):
        response = spacing.target_response(TT, "ripple", amount)
        delay = spacing.group_delay(spacing.SWEEP_HZ, response)
        delays[amount] = (spacing.delay_at(spacing.SWEEP_HZ, delay, 4e9)
                          - spacing.delay_at(spacing.SWEEP_HZ, delay, 1e8))
    assert delays[5.0] > 1e-12 and delays[-5.0] < -1e-12


def test_ripple_below_the_cells_own_is_refused():
    with pytest.raises(spacing.SpacingError, match="no more than"):
        spacing.target_response(TT, "ripple", 0.5)


def test_an_unknown_variant_and_a_cell_without_a_pair_are_refused():
    with pytest.raises(spacing.SpacingError, match="no cell variant"):
        spacing.target_response(TT, "gain", 1.0)
    with pytest.raises(spacing.SpacingError, match="not one pair"):
        spacing.with_quality(np.array([-1e10, -2e10, -3e10], dtype=complex), 1.1)


# TWO CELLS A TAP

def test_two_cells_sit_ahead_of_every_tap():
    text = spacing.two_cells_a_tap((loop.MODEL / "rx_model.sv").read_text())
    stages = spacing.DCELL_LINE.findall(text)
    assert [int(stage) for stage, _, _, _ in stages] == list(range(1, 9))
    assert stages[1][2:] == ("inner1_v", "line1_v")
    assert stages[7][2:] == ("inner4_v", "line4_v")
    assert "real stages[4][3];" in text and "c < 2 * CURSOR_TAP" in text


def test_a_model_source_that_differs_is_refused():
    source = (loop.MODEL / "rx_model.sv").read_text()
    garbled = source.replace("rx_dcell #(.STAGE(3)) dcell3", "rx_dcell #(.STAGE(3)) dcellx")
    with pytest.raises(spacing.SpacingError, match="DCELL1 to DCELL4"):
        spacing.two_cells_a_tap(garbled)
    with pytest.raises(spacing.SpacingError, match="0 copies"):
        spacing.two_cells_a_tap(source.replace("real stages[2][3];", "real stages[2][4];"))


# PULSE EYE AND BEST CODES

def linear_values():
    values = dict(TT)
    values["tap_gm"] = list(np.arange(-31, 32) * 1e-4)
    return values


def test_pulse_eye_of_a_known_pulse():
    pulses = np.zeros((5, 160))
    pulses[2, 40] = 0.1
    pulses[2, 56] = 0.02        # one UI later
    pulses[2, 48] = 0.5         # half a UI off, never sampled
    eye = spacing.pulse_eye(linear_values(), pulses, [0, 0, 31, 0, 0], 40, 16)
    assert eye == pytest.approx(2 * (0.1 - 0.02))
    assert spacing.pulse_eye(linear_values(), pulses, [0, 0, 15, 0, 0], 40, 16) == pytest.approx(
        15 / 31 * 2 * (0.1 - 0.02))


def test_best_codes_may_put_the_cursor_on_an_earlier_tap():
    pulses = np.zeros((5, 200))
    pulses[2, 80], pulses[2, 96] = 0.1, 0.04
    pulses[0, 64] = 0.12                          # tap 0 alone is a cleaner pulse one UI earlier
    pulses[4, 96] = 0.01
    best = spacing.best_codes(linear_values(), pulses, 30)
    assert best["offset_samples"] == -16
    assert best["weights"] == [30, 0, 0, 0, 0]
    held = spacing.best_codes(linear_values(), pulses, 30, anywhere=False)
    assert abs(held["offset_samples"]) <= spacing.SEARCH_PHASES and held["weights"][2] > 0


def test_best_codes_beat_every_tap_alone_within_the_budget():
    pulses = np.zeros((5, 200))
    pulses[2, 80], pulses[2, 96] = 0.1, 0.04
    pulses[4, 80], pulses[4, 96] = -0.09, 0.1     # tap 4 alone is nearly closed by its pre-cursor
    values = linear_values()
    best = spacing.best_codes(values, pulses, 30)
    assert sum(abs(code) for code in best["weights"]) <= 30
    instant = 80 + best["offset_samples"]
    assert 1e3 * spacing.pulse_eye(values, pulses, best["weights"], instant, 16) == pytest.approx(
        best["pulse_eye_mv"])
    for tap in range(5):
        alone = [30 if k == tap else 0 for k in range(5)]
        heights = [spacing.pulse_eye(values, pulses, alone, at, 16) for at in range(60, 130)]
        assert best["pulse_eye_mv"] > 1e3 * max(heights)
    assert best["offset_samples"] == 0 and best["weights"] == [0, 0, 21, 0, -9]


# SEEDS

def run(seed, height, state=loop.DATA_STATE, errors=0):
    return {"seed": seed, "eye_height_mv": height, "eye_width_ui": 0.6, "state": state,
            "assertion_errors": errors, "weights": [0, 0, 16, 0, 0], "trims": [32, 21, 21, 40]}


def test_the_least_eye_is_found_in_either_order():
    assert spacing.least_eye([run(1, 80.0), run(2, 60.0)])["seed"] == 2
    assert spacing.least_eye([run(2, 60.0), run(1, 80.0)])["seed"] == 2
    assert spacing.least_eye([run(1, 60.0), run(2, 80.0)])["seed"] == 1


def test_a_failed_seed_ranks_first():
    runs = [run(1, 50.0), run(2, 90.0, state=15)]
    assert spacing.least_eye(runs)["seed"] == 2
    assert spacing.least_eye([run(1, 50.0), run(2, 90.0, errors=3)])["seed"] == 2
    summary = spacing.trained_summary(runs)
    assert summary["failed_seeds"] == 1 and summary["mean_eye_mv"] == pytest.approx(70.0)


def test_a_seed_without_an_eye_or_no_seed_is_an_error():
    with pytest.raises(spacing.SpacingError, match="no eye"):
        spacing.least_eye([run(1, 50.0), run(2, float("nan"))])
    with pytest.raises(spacing.SpacingError, match="no seed"):
        spacing.least_eye([])


# PLOT

def test_the_plot_fails_on_a_table_without_corners(tmp_path):
    source = tmp_path / "table.json"
    source.write_text(json.dumps({"generator": "g", "commit": "c", "results": {}}))
    assert spacing_plot.main(["--source", str(source), "--target", str(tmp_path / "a.png")]) == 1
    assert spacing_plot.main(["--source", str(tmp_path / "missing.json"),
                              "--target", str(tmp_path / "a.png")]) == 1
