import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from loctapline import deser_timing, rtl, spice
from loctapline.margins import MarginError, commit_name

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = spice.ROOT / "flow" / "config.mk"
DESIGN = "rx_logic"
PLATFORM = "asap7"
CORES = 4                     # the routed result is the same on 2 and 4 (doc/ci_cost.rst)
CORNERS = ["slow", "fast"]
ROUNDING_PS = 0.001


class FlowError(RuntimeError):
    pass


# CONSTRAINTS
# Every time counts from a rise of ck1g25 at its own corner. The SDC has one falling edge,
# the latest, and the words and ck625 are placed around it so that the window of each holds
# every corner's.

def constraints(record):
    corners = record["corners"]
    names = [name for name in deser_timing.CORNERS if name in corners]
    if not names:
        raise FlowError("the deserialiser's timing holds no locked corner")

    def each(function):
        return {name: function(corners[name]) for name in names}

    high = max(each(lambda c: c["ck1g25_high_ps"]).values())
    word_early = min(each(lambda c: c["ck1g25_high_ps"] + c["launch_delay_min_ps"]).values())
    word_late = max(each(lambda c: c["ck1g25_high_ps"] + c["launch_delay_max_ps"]).values())
    ck625 = each(lambda c: c["ck1g25_high_ps"] + c["ck625_delay_ps"])
    periods = each(lambda c: c["ck1g25_period_ps"]).values()
    if max(periods) - min(periods) > 1.0:
        raise FlowError(f"ck1g25's period differs between corners: {sorted(periods)} ps")
    if word_early > word_late or min(ck625.values()) > max(ck625.values()):
        raise FlowError("the deserialiser's launch window is empty")
    values = {
        "ck1g25_period_ps": min(periods),
        "ck1g25_high_ps": high,
        "launch_min_ps": word_early - high,
        "launch_max_ps": word_late - high,
        "ck625_early_ps": min(ck625.values()) - high,
        "ck625_late_ps": max(ck625.values()) - high,
    }
    return {name: round(value, 3) for name, value in values.items()}


def flow_environment(values, folder, cores=CORES):
    env = dict(os.environ)
    env.update({
        "RX_ROOT": str(spice.ROOT),
        "RX_CK1G25_PERIOD_PS": f"{values['ck1g25_period_ps']}",
        "RX_CK1G25_HIGH_PS": f"{values['ck1g25_high_ps']}",
        "RX_LAUNCH_MIN_PS": f"{values['launch_min_ps']}",
        "RX_LAUNCH_MAX_PS": f"{values['launch_max_ps']}",
        "RX_CK625_EARLY_PS": f"{values['ck625_early_ps']}",
        "RX_CK625_LATE_PS": f"{values['ck625_late_ps']}",
        "NUM_CORES": str(cores),
    })
    for name in ["DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT", "SDC_FILE"]:
        env.pop(name, None)
    return env


# REPORTS

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not finite")
    return value


def route_violations(log_text):
    """Violations left by the detailed router: the last count in its log."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed-route log holds no count of violations")
    value = number(counts[-1], "the count of route violations")
    if value < 0 or value != int(value):
        raise FlowError(f"the count of route violations is {counts[-1]}")
    return int(value)


def corner_slacks(report_text, check):
    """Worst slack of each corner (ps), from the report that the flow writes after extraction."""
    found = {}
    for corner, value in re.findall(rf"^{check}_slack_(\S+)_ps\s*=\s*(\S+)\s*$", report_text, re.M):
        if corner in found:
            raise FlowError(f"the {check} slack of corner {corner} is reported twice")
        found[corner] = number(value, f"the {check} slack at {corner}")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def worst(slacks):
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def derate_pct(sdc_text):
    """Least on-chip-variation derate of the written SDC, early and late, cells and nets."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        edges = [word for word in words if word in ("-early", "-late")]
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay")]
        others = [word for word in words[1:-1] if word not in edges + kinds]
        if len(edges) != 1 or others:
            raise FlowError(f"cannot read the derate in: {line.strip()}")
        factor = number(words[-1], "a derate")

        # write_sdc gives one line, with no kind, for equal cell and net derates
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            factors[edges[0], kind] = factor
    margins = []
    for edge in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (edge, kind) not in factors:
                raise FlowError(f"the flow's SDC has no {edge[1:]} {kind[1:]} derate")
            factor = factors[edge, kind]
            margins.append(1 - factor if edge == "-early" else factor - 1)
    return round(100 * min(margins), 3)


def metrics(text):
    try:
        data = json.loads(text)
    except ValueError as error:
        raise FlowError(f"the flow's metrics cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise FlowError("the flow's metrics are not a table")
    return data


def metric(data, key):
    if key not in data:
        raise FlowError(f"the flow's metrics have no {key}")
    return number(data[key], key)


# RUN

def flow_paths(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {"logs": work / "logs" / tail, "reports": work / "reports" / tail,
            "results": work / "results" / tail}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work, values, cores=CORES):
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"the flow is not installed under {FLOW_HOME}")

    # make would take an earlier run's steps as done, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=flow_environment(values, work, cores))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        tail = "\n".join(read(work / "flow.log").splitlines()[-15:])
        raise FlowError(f"the flow failed (exit {result.returncode}):\n{tail}")
    return time.monotonic() - started, cpu


def figures(work):
    paths = flow_paths(work)
    final = metrics(read(paths["logs"] / "6_report.json"))
    report = read(paths["reports"] / "6_corners.rpt")
    setup = corner_slacks(report, "setup")
    hold = corner_slacks(report, "hold")
    _, setup_worst = worst(setup)
    _, hold_worst = worst(hold)
    found = {
        "route_violations": route_violations(read(paths["logs"] / "5_2_route.log")),
        "setup_slack_ns": setup_worst / 1000,
        "hold_slack_ns": hold_worst / 1000,
        "derate_pct": derate_pct(read(paths["results"] / "6_final.sdc")),
    }
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = setup[corner] / 1000
        found[f"hold_slack_{corner}_ns"] = hold[corner] / 1000
    found["cells"] = int(metric(final, "finish__design__instance__count__stdcell"))
    found["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    found["core_area_um2"] = metric(final, "finish__design__core__area")
    found["utilisation_pct"] = 100 * metric(final, "finish__design__instance__utilization")
    return found


def format_value(value):
    if isinstance(value, int):
        return f"{value}"
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic through the kit's OpenROAD flow")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/runs/flow)")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--timing", default=str(deser_timing.DATA),
                        help="the deserialiser's timing at every corner")
    parser.add_argument("--reports", action="store_true",
                        help="read the reports of an earlier run in the folder and run nothing")
    args = parser.parse_args(argv)

    folder = Path(args.folder) if args.folder else rtl.run_folder("flow")
    work = folder.resolve() / "orfs"
    values = constraints(deser_timing.load(args.timing))
    lines = [f"{name} = {value:.3f}" for name, value in values.items()]
    lines.append(f"ck625_period_ps = {2 * values['ck1g25_period_ps']:.3f}")
    if not args.reports:
        # the commit is named before the run, which reads the tree at its start
        try:
            commit = commit_name()
        except MarginError:
            commit = "none (not a git checkout)"
        wall, cpu = run_flow(work, values, args.cores)
        lines += [f"wall_s = {wall:.0f}", f"cpu_s = {cpu:.0f}", f"cores = {args.cores}"]
    found = figures(work)
    for name, value in found.items():
        lines.append(f"{name} = {format_value(value)}")
    if not args.reports:
        command = " ".join(["python3 -m loctapline.benches.flow"] + list(argv or sys.argv[1:]))
        (folder / "run.json").write_text(json.dumps(
            {"commit": commit, "command": command, "cells": found["cells"],
             "core_area_um2": found["core_area_um2"]}, indent=1) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, deser_timing.TimingDataError, OSError, KeyError) as error:
        print(f"Error: flow: {error}", file=sys.stderr)
        sys.exit(1)
