import json

import numpy as np
import pytest

from loctapline import budget
from loctapline.model import params


@pytest.fixture
def write_params(full_params):
    def write(path, sum_step=2.4e-3, slicer_step=2.0e-3):
        values = full_params(
            dcell_curve_in=[-0.2, -0.1, 0.0, 0.1, 0.2],
            dcell_curve_out=[-0.2, -0.1, 0.0, 0.1, 0.2],
            dcell_iir_b=[0.5, 0.5, 0.0, 0.0],
            dcell_iir_a=[1.0, 0.0, 0.0, 0.0],
            sum_trim=(np.arange(64) - 32) * sum_step,
            sa_threshold=(np.arange(128) - 21) * slicer_step)
        params.write(path, values, "made in the test")
    return write


def test_lpad_halves_the_signal():
    assert budget.lpad_loss_db(25, 25) == pytest.approx(6.0206, abs=1e-3)
    assert budget.lpad_loss_db(0, 25) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        budget.lpad_loss_db(25, 0)


def test_iir_gain_of_a_two_point_average():
    b, a = [0.5, 0.5], [1.0]
    assert budget.iir_gain_db(b, a, 0.0, 1e-12) == pytest.approx(0.0, abs=1e-9)
    # a quarter of the sample rate puts the two points 90 degrees apart
    assert budget.iir_gain_db(b, a, 0.25e12, 1e-12) == pytest.approx(-3.0103, abs=1e-3)
    with pytest.raises(ValueError):
        budget.iir_gain_db(b, [0.0], 1e9, 1e-12)
    with pytest.raises(ValueError):
        budget.iir_gain_db([np.nan], a, 1e9, 1e-12)


def test_curve_gain_reads_the_slope_at_zero():
    inputs = np.linspace(-0.2, 0.2, 41)
    assert budget.curve_gain_db(inputs, 2 * inputs) == pytest.approx(6.0206, abs=1e-3)
    assert budget.curve_gain_db(inputs, 0.5 * np.tanh(inputs)) == pytest.approx(-6.02, abs=0.05)
    with pytest.raises(ValueError):
        budget.curve_gain_db(inputs, -inputs)
    with pytest.raises(ValueError):
        budget.curve_gain_db(inputs + 0.5, inputs)


def test_trim_span_signs_and_codes():
    table = (np.arange(64) - 32) * 2e-3
    low, high = budget.trim_span_mv(table, 32, 0, 63)
    assert low == pytest.approx(-64.0)
    assert high == pytest.approx(62.0)
    with pytest.raises(ValueError):
        budget.trim_span_mv(table, 32, 40, 63)
    assert budget.largest_step_mv([0, 1e-3, 4e-3, 5e-3]) == pytest.approx(3.0)
    assert budget.largest_step_mv([5e-3, 4e-3, 1e-3, 0]) == pytest.approx(3.0)


def test_status_in_both_orders():
    def row(low, high, measured):
        return budget.Row("loss", "x", low, high, measured, "dB", "test")

    assert row(1.0, 2.0, 1.5).status == "within"
    assert row(1.0, 2.0, 0.5).status == "over"
    assert row(1.0, 2.0, 2.5).status == "over"
    assert row(None, -75.0, -80.0).status == "within"
    assert row(None, -75.0, -60.0).status == "over"
    assert row(75.0, None, 60.0).status == "over"
    assert row(None, 5.0, None).status == "not measured"


def test_allotments_leave_the_eye_width_and_offset(tmp_path, write_params):
    write_params(tmp_path / "tt.txt")
    rows = budget.rows_for("tt", budget.read_params(tmp_path / "tt.txt"), {"tt": {"ripple_ps": 0.3}})
    totals = budget.budget_total_checks(rows)
    assert totals["eye width left at the slow corner (ui)"] == pytest.approx(0.45)
    assert totals["offset after trim allotted (mv)"] == pytest.approx(8.0)


def test_a_coarse_trim_goes_over(tmp_path, write_params):
    write_params(tmp_path / "tt.txt", sum_step=1.0e-3)
    rows = budget.rows_for("tt", budget.read_params(tmp_path / "tt.txt"), {})
    reach = {row.item: row for row in rows}
    assert reach["summing-node trim reach down"].status == "over"
    assert reach["summing-node trim reach down"].measured == pytest.approx(-32.0)
    assert reach["data-slicer trim reach up"].status == "within"


def test_main_runs_and_fails_on_bad_input(tmp_path, capsys, write_params):
    write_params(tmp_path / "tt.txt")
    codes = tmp_path / "codes.json"
    codes.write_text(json.dumps({"corners": {"tt": {"ripple_ps": 0.34}}}))
    assert budget.main(["--params", str(tmp_path), "--codes", str(codes)]) == 0
    out = capsys.readouterr().out
    assert "delay-line ripple" in out and "over_budget =" in out

    assert budget.main(["--params", str(tmp_path), "--codes", str(codes), "--corner", "ss_hot"]) == 1
    (tmp_path / "tt.txt").write_text("sum_trim 3 1 2\n")
    assert budget.main(["--params", str(tmp_path), "--codes", str(codes)]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert budget.main(["--params", str(empty), "--codes", str(codes)]) == 1
