import json

import pytest

from loctapline import deser_timing
from loctapline.benches import flow

CORNER = {"ck1g25_period_ps": 800.0, "ck1g25_high_ps": 400.0, "launch_delay_min_ps": 5.0,
          "launch_delay_max_ps": 13.0, "ck625_delay_ps": 20.0, "setup_margin_ps": 380.0,
          "data_errors": 0, "error_errors": 0}


def record(**corners):
    out = {name: dict(CORNER) for name in deser_timing.CORNERS}
    for name, changes in corners.items():
        out[name].update(changes)
    return {"corners": out}


# CONSTRAINTS

def test_constraints_of_equal_corners():
    values = flow.constraints(record())
    assert values == {"ck1g25_period_ps": 800.0, "ck1g25_high_ps": 400.0, "launch_min_ps": 5.0,
                      "launch_max_ps": 13.0, "ck625_early_ps": 20.0, "ck625_late_ps": 20.0}


def test_constraints_hold_every_corner():
    # ss_hot falls 4 ps late and launches late; ff_cold launches early
    values = flow.constraints(record(ss_hot={"ck1g25_high_ps": 404.0, "launch_delay_max_ps": 18.0,
                                             "ck625_delay_ps": 27.0},
                                     ff_cold={"launch_delay_min_ps": 3.0, "ck625_delay_ps": 15.0}))
    assert values["ck1g25_high_ps"] == 404.0
    assert values["launch_max_ps"] == 18.0
    assert values["launch_min_ps"] == pytest.approx(-1.0)        # 403 against the edge at 404
    assert values["ck625_early_ps"] == pytest.approx(11.0)       # 415 against 404
    assert values["ck625_late_ps"] == pytest.approx(27.0)


def test_constraints_refuse_periods_that_differ():
    with pytest.raises(flow.FlowError):
        flow.constraints(record(tt={"ck1g25_period_ps": 790.0}))


def test_timing_data_is_checked(tmp_path):
    path = tmp_path / "timing.json"
    with pytest.raises(deser_timing.TimingDataError):
        deser_timing.load(path)
    good = dict(record(), sources_digest=deser_timing.source_digest())
    path.write_text(json.dumps(good))
    assert deser_timing.load(path)["corners"]["tt"]["ck625_delay_ps"] == 20.0
    path.write_text(json.dumps(dict(good, sources_digest="0" * 16)))
    with pytest.raises(deser_timing.TimingDataError, match="another deserialiser"):
        deser_timing.load(path)
    broken = json.loads(json.dumps(good))
    broken["corners"]["ss_cold"]["launch_delay_max_ps"] = "late"
    path.write_text(json.dumps(broken))
    with pytest.raises(deser_timing.TimingDataError, match="not a number"):
        deser_timing.load(path)
    del broken["corners"]["ff_cold"]
    path.write_text(json.dumps(broken))
    with pytest.raises(deser_timing.TimingDataError):
        deser_timing.load(path)
    path.write_text("{")
    with pytest.raises(deser_timing.TimingDataError):
        deser_timing.load(path)


def test_committed_timing_data_is_current():
    values = flow.constraints(deser_timing.load())
    assert values["ck1g25_period_ps"] == pytest.approx(800.0, abs=0.5)
    assert values["launch_min_ps"] < values["launch_max_ps"] < 100.0
    assert 0 < values["ck625_early_ps"] <= values["ck625_late_ps"] < 100.0


# REPORTS

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 7 violations.
[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_last_count():
    assert flow.route_violations(ROUTE_LOG) == 3
    assert flow.route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                  "[INFO DRT-0199]   Number of violations = many.\n",
                                  "[INFO DRT-0199]   Number of violations = -1.\n"])
def test_route_violations_refuse_bad_logs(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


CORNERS_REPORT = """setup_slack_slow_ps = -12.500
hold_slack_slow_ps = 31.000
setup_slack_fast_ps = 250.000
hold_slack_fast_ps = 8.250
"""


def test_corner_slacks_and_worst():
    setup = flow.corner_slacks(CORNERS_REPORT, "setup")
    hold = flow.corner_slacks(CORNERS_REPORT, "hold")
    assert setup == {"slow": -12.5, "fast": 250.0}
    assert hold == {"slow": 31.0, "fast": 8.25}
    assert flow.worst(setup) == ("slow", -12.5)
    assert flow.worst(hold) == ("fast", 8.25)


def test_worst_in_both_orders():
    assert flow.worst({"slow": 3.0, "fast": -2.0}) == ("fast", -2.0)
    assert flow.worst({"slow": -2.0, "fast": 3.0}) == ("slow", -2.0)
    swapped = "\n".join(reversed(CORNERS_REPORT.splitlines()))
    assert flow.worst(flow.corner_slacks(swapped, "hold")) == ("fast", 8.25)


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_slow_ps = -12.5\n",                                  # fast corner missing
    "setup_slack_slow_ps = -12.5\nsetup_slack_fast_ps = INF\n",
    "setup_slack_slow_ps = -12.5\nsetup_slack_fast_ps = x\n",
    "setup_slack_slow_ps = 1\nsetup_slack_slow_ps = 2\nsetup_slack_fast_ps = 3\n",
])
def test_corner_slacks_refuse_bad_reports(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "setup")


def test_derate_of_written_sdc():
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") \
        == pytest.approx(5.0)
    split = ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.98\n"
             "set_timing_derate -late -cell_delay 1.10\nset_timing_derate -late -net_delay 1.05\n")
    assert flow.derate_pct(split) == pytest.approx(2.0)


def test_derate_swapped_is_negative():
    swapped = "set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"
    assert flow.derate_pct(swapped) == pytest.approx(-5.0)


@pytest.mark.parametrize("text", [
    "create_clock -period 800 [get_ports ck1g25]\n",
    "set_timing_derate -late 1.05\n",                                   # no early derate
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_check 1.05\n",
    "set_timing_derate -early 0.95\nset_timing_derate -late high\n",
])
def test_derate_refuses_missing_or_unread(text):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text)


def test_metrics():
    data = flow.metrics('{"finish__design__instance__count__stdcell": 12000}')
    assert flow.metric(data, "finish__design__instance__count__stdcell") == 12000
    with pytest.raises(flow.FlowError):
        flow.metric(data, "finish__design__core__area")
    with pytest.raises(flow.FlowError):
        flow.metrics("{not json")
    with pytest.raises(flow.FlowError):
        flow.metric({"area": "N/A"}, "area")


def test_missing_run_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(tmp_path)
