import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loctapline import channel, spice
from loctapline.benches import lane, model
from loctapline.measure import eye, prbs
from loctapline.measure.inputs import scalar, waveform
from loctapline.model import weights

DECK = spice.ROOT / "benches/weight_step.sp"
DATA = spice.ROOT / "data/weight_step.json"
COMMAND = "make weight-step"
CELLS = ["term", "bias", "dcell", "dload", "gilbert", "sumnode", "strongarm"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
UI = model.UI
IDLE_UI = model.IDLE_UI
STEP_UI = 40                   # the code moves this many UI after the first symbol
AFTER_UI = 80                  # UI simulated after the step
SETTLE_UI = 16                 # bits at the start kept out of the eye
CURSOR_SEARCH_UI = 8           # latest cursor searched for, from the first symbol
TOLERANCE_V = 1e-3             # recovery band of a bias node
GATE_SWING_V = 0.1             # least move of a tail gate that switches
STRIM = 32
SLICER_TRIM = 21
PARALLEL_RUNS = 2

# Tap 2, the cursor, trains to 15 to 17 at the locked corners. From 15 to 16 the 16-unit segment
# turns on and the four lower ones off, the largest change one code makes. From 16 to 17 the
# unit segment turns on alone.
CASES = {"segment": (15, 16), "unit": (16, 17)}

# columns of the deck's result file; the shared bias and supply nodes are the first six after
# the slicer input, and the last two are tap 2's tail gates of its 16- and 8-unit segments
SIGNALS = ["slicer", "vbf", "vbd", "vpg", "vcm", "supply", "bus", "gate16", "gate8"]
SHARED = SIGNALS[1:7]


class StepError(RuntimeError):
    pass


# MEASUREMENT

def common(t, v, t_reference, v_reference):
    """The reference waveform resampled onto t, and v, both checked."""
    t, v = waveform(t, v)
    t_reference, v_reference = waveform(t_reference, v_reference)
    if t_reference[0] > t[0] or t_reference[-1] < t[-1]:
        raise ValueError(f"the reference spans {t_reference[0]:.6g} to {t_reference[-1]:.6g} s, "
                         f"short of {t[0]:.6g} to {t[-1]:.6g} s")
    return t, v, np.interp(t, t_reference, v_reference)


def step_window(t, t_step):
    t_step = scalar("t_step", t_step)
    if not t[0] < t_step < t[-1]:
        raise ValueError(f"the step at {t_step:.6g} s lies outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    return t >= t_step


def excursion(t, v, t_reference, v_reference, t_step):
    """(peak, time) of the largest deviation of v from the reference after the step, signed."""
    t, v, reference = common(t, v, t_reference, v_reference)
    after = step_window(t, t_step)
    deviation = (v - reference)[after]
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(t[after][index])


def recovery_time(t, v, t_reference, v_reference, t_step, tolerance):
    """Time from the step until v stays within tolerance of the reference; 0 if it never leaves.
    A deviation still outside the band at the end of the run is an error."""
    tolerance = scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    t, v, reference = common(t, v, t_reference, v_reference)
    after = step_window(t, t_step)
    outside = np.abs(v - reference)[after] > tolerance
    if not outside.any():
        return 0.0
    if outside[-1]:
        raise StepError(f"the deviation is still beyond {tolerance * 1e3:.3g} mV at the end of the "
                        f"run ({t[-1]:.6g} s)")
    last = np.flatnonzero(outside)[-1]
    return float(t[after][last + 1] - t_step)


def sampling_start(t, v, bits, t_launch, ui, search_ui):
    """(instant of the first bit, eye) at the latency and phase of the tallest inner eye, with
    bits[k] launched at t_launch + k * ui and a latency of up to search_ui."""
    t, v = waveform(t, v)
    bits = np.asarray(bits)
    best = None
    for latency in range(int(search_ui) + 1):
        t_first = t_launch + (latency + 0.5) * ui
        last = min(bits.size, int((t[-1] - t_first) / ui) - 1)
        if last < 2:
            break
        result = eye.eye_metrics(t, v, bits[:last], t_first, ui)
        if best is None or result.height_v > best[1].height_v:
            best = (t_first + result.best_phase_s, result)
    if best is None:
        raise ValueError("the run is too short to hold a bit")
    return best


def switching_time(t, v, t_step, fraction):
    """Time from the step until v first passes fraction of its way from its level at the step
    to its level at the end of the run."""
    t, v = waveform(t, v)
    fraction = scalar("fraction", fraction)
    if not 0 < fraction < 1:
        raise ValueError(f"fraction must lie between 0 and 1, got {fraction}")
    after = step_window(t, t_step)
    start, end = np.interp(t_step, t, v), v[-1]
    if end == start:
        raise ValueError("the waveform does not move after the step")
    passed = np.flatnonzero((v[after] - start) / (end - start) >= fraction)
    return float(t[after][passed[0]] - t_step)


def disturbance(t, v, t_reference, v_reference, t_step, instants):
    """(largest deviation, instant) of v from the reference at the sampling instants after the
    step, signed."""
    t, v, reference = common(t, v, t_reference, v_reference)
    t_step = scalar("t_step", t_step)
    instants = np.asarray(instants, dtype=float)
    instants = instants[instants >= t_step]
    if instants.size == 0:
        raise ValueError("no sampling instant after the step")
    deviation = eye.sample(t, v - reference, instants)
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(instants[index])


def wrong_decisions(t, v, instants, bits):
    """Instants where the sign of v differs from the bit sent for it, at a threshold of zero."""
    t, v = waveform(t, v)
    bits = np.asarray(bits)
    instants = np.asarray(instants, dtype=float)
    if bits.shape != instants.shape or bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{bits.size} bits for {instants.size} instants")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must contain only 0 and 1")
    decided = eye.sample(t, v, instants) > 0
    return int(np.count_nonzero(decided != (bits == 1)))


# RUNS

def codes_include(corner, code_from, code_to, step_time, stop_time):
    dcode, gcode = model.delay_codes(corner)
    trained = weights.weights(corner)
    values = {"dcode": dcode, "gcode": gcode, "w0": trained[0], "w1": trained[1],
              "w3": trained[3], "w4": trained[4], "strim": STRIM, "slicer_trim": SLICER_TRIM,
              "code_from": code_from, "code_to": code_to,
              "step_time": f"{step_time:.6e}", "stop_time": f"{stop_time:.6e}"}
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def stimulus_include(symbols):
    points = lane.driver_pwl(symbols, IDLE_UI * UI)
    return (f"vtxp txp_src 0 pwl({lane.pwl_text(points, lane.TX_COMMON, lane.TX_SWING)})\n"
            f"vtxn txn_src 0 pwl({lane.pwl_text(points, lane.TX_COMMON, -lane.TX_SWING)})\n")


def deck_text(corner):
    title, body = DECK.read_text().split("\n", 1)
    return (f"{title}\n{corner.header_text()}{corner.netlist_text(CELLS)}"
            f".include {spice.ROOT / 'spice/ffe.sp'}\n.include {spice.ROOT / 'spice/rx_lane.sp'}\n{body}")


def step_time():
    return (IDLE_UI + STEP_UI) * UI


def stop_time():
    return (IDLE_UI + STEP_UI + AFTER_UI) * UI


def run_one(corner, folder, code_from, code_to, sent):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.txt").unlink(missing_ok=True)
    (folder / "channel.sub").write_text(channel.subckt_text(with_delay=False))
    (folder / "codes.inc").write_text(codes_include(corner, code_from, code_to, step_time(), stop_time()))
    (folder / "stimulus.inc").write_text(stimulus_include([1 if bit else -1 for bit in sent]))
    spice.run(deck_text(corner), folder, "weight_step")
    return read_result(folder / "result.txt", stop_time())


def read_result(path, t_stop):
    """The deck's waveforms by name; a missing, garbled or short file fails."""
    return lane.complete(spice.read_wrdata(path, SIGNALS), t_stop)


# FIGURES

def level_before(t, v, t_step, span):
    window = (t >= t_step - span) & (t < t_step)
    if not window.any():
        raise StepError("no points before the step")
    return float(np.mean(v[window]))


def case_figures(runs, case, sent):
    """Figures of one case from its stepped run and the runs held at either code."""
    code_from, code_to = CASES[case]
    stepped, before, after = runs[(code_from, code_to)], runs[(code_from, code_from)], runs[(code_to, code_to)]
    t_step = step_time()
    span = 10 * UI
    figures = {}

    # shared nodes
    for name in SHARED:
        t, v = stepped["x"], stepped[name]
        figures[f"{name}_before_v"] = level_before(t, v, t_step, span)
        peak, _ = excursion(t, v, before["x"], before[name], t_step)
        figures[f"{name}_peak_mv"] = 1e3 * peak
        peak, _ = excursion(t, v, after["x"], after[name], t_step)
        figures[f"{name}_peak_from_new_mv"] = 1e3 * peak
        figures[f"{name}_recovery_ps"] = 1e12 * recovery_time(t, v, after["x"], after[name], t_step,
                                                               TOLERANCE_V)
        figures[f"{name}_shift_mv"] = 1e3 * (np.mean(after[name][after["x"] >= after["x"][-1] - span])
                                             - level_before(t, v, t_step, span))

    # tail gates of the segments that switch, probed in the segment case only
    if case == "segment":
        for name in ("gate16", "gate8"):
            swing = stepped[name][-1] - stepped[name][0]
            if abs(swing) < GATE_SWING_V:
                raise StepError(f"{name} moves by {swing * 1e3:.3g} mV in the segment step")
            figures[f"{name}_90pct_ps"] = 1e12 * switching_time(stepped["x"], stepped[name], t_step, 0.9)

    # slicer input at the sampling instants of the run held at the old code
    t_launch = (IDLE_UI + SETTLE_UI) * UI
    t_first, opened = sampling_start(before["x"], before["slicer"], sent[SETTLE_UI:], t_launch, UI,
                                     CURSOR_SEARCH_UI)
    instants = t_first + UI * np.arange(int((stop_time() - t_first) / UI))
    instants = instants[instants <= stop_time() - UI / 2]
    t, v = stepped["x"], stepped["slicer"]
    peak, at = disturbance(t, v, before["x"], before["slicer"], t_step, instants)
    figures["slicer_disturbance_mv"] = 1e3 * peak
    figures["slicer_disturbance_ui_after"] = (at - t_step) / UI
    peak, at = disturbance(t, v, after["x"], after["slicer"], t_step, instants)
    figures["slicer_glitch_mv"] = 1e3 * peak
    figures["slicer_glitch_ui_after"] = (at - t_step) / UI
    peak, _ = disturbance(after["x"], after["slicer"], before["x"], before["slicer"], t_step, instants)
    figures["slicer_code_change_mv"] = 1e3 * peak
    peak, _ = excursion(t, v, before["x"], before["slicer"], t_step)
    figures["slicer_any_phase_mv"] = 1e3 * peak
    bits = np.asarray(sent[SETTLE_UI:SETTLE_UI + instants.size])
    late = instants >= t_step
    figures["wrong_decisions_held"] = wrong_decisions(before["x"], before["slicer"], instants[late], bits[late])
    figures["wrong_decisions_stepped"] = wrong_decisions(t, v, instants[late], bits[late])
    figures["bits_after_step"] = int(np.count_nonzero(late))
    figures["eye_height_mv"] = 1e3 * opened.height_v
    figures["sampling_phase_ps"] = 1e12 * ((t_first - t_launch) % UI)
    return figures


def run_keys():
    """(code before, code after) of every run: each case stepped, and held at either code."""
    return sorted({pair for case in CASES.values() for pair in (case, (case[0], case[0]), (case[1], case[1]))})


def sent_bits():
    return prbs.prbs7(STEP_UI + AFTER_UI + 8)


def run_all(corners, folder, parallel, reuse):
    """Every run of every corner on one pool; with reuse, the results already in folder."""
    folder = Path(folder)
    jobs = [(corner, key) for corner in corners for key in run_keys()]

    def one(job):
        corner, key = job
        place = folder / corner.name / f"w{key[0]}_to_{key[1]}"
        if reuse:
            return read_result(place / "result.txt", stop_time())
        return run_one(corner, place, key[0], key[1], sent_bits())

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(parallel) as pool:
        results = list(pool.map(one, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = {corner.name: {} for corner in corners}
    for (corner, key), result in zip(jobs, results):
        runs[corner.name][key] = result
    return runs, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def print_figures(corner_name, figures):
    for case, values in figures.items():
        if isinstance(values, dict):
            for name, value in values.items():
                print(f"{corner_name}.{case}.{name} = {value:.6g}")
        else:
            print(f"{corner_name}.{case} = {values:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--folder", default=str(spice.ROOT / "build/runs/weight_step"))
    parser.add_argument("--parallel", type=int, default=PARALLEL_RUNS)
    parser.add_argument("--reuse", action="store_true", help="measure the results already in the folder")
    parser.add_argument("--commit", default=None, help="the commit the runs are made on, for the record")
    args = parser.parse_args(argv)

    corners = [spice.corner_named(name) for name in args.corners]
    runs, cpu_seconds = run_all(corners, args.folder, args.parallel, args.reuse)

    table = json.loads(DATA.read_text()) if DATA.exists() else {}
    table.update({"generator": f"{COMMAND} (python3 -m loctapline.weight_step)",
                  "about": "Tap 2 stepped by one code under PRBS7 at 10 Gb/s through the channel "
                           "without its delay, on the schematic, against runs held at either code."})
    table.setdefault("corners", {})
    for corner in corners:
        figures = {case: case_figures(runs[corner.name], case, sent_bits()) for case in CASES}
        print_figures(corner.name, figures)
        figures["commit"] = args.commit
        table["corners"][corner.name] = figures
    print(f"cpu_seconds = {cpu_seconds:.6g}")
    DATA.write_text(json.dumps(table, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, StepError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
