import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, linprog

from loctapline import rtl, spice
from loctapline.benches import model as model_bench
from loctapline.measure import eye, prbs
from loctapline.measure.group_delay import delay_at, group_delay, ripple
from loctapline.model import chain, fits, loop, params

CORNERS = ("tt", "ss_hot", "ss_cold")
SEEDS = tuple(range(1, 9))        # the model bench's noise seeds
WORKERS = 2
DATA = spice.ROOT / "data" / "tap_spacing.json"
COMMAND = "make spacing"
SWEEP_HZ = np.logspace(7, np.log10(4e10), 331)     # the delay-cell deck's AC sweep
DELAY_HZ = 1e8
RIPPLE_BAND = (1e8, 5e9)
RIPPLE_PS = 5.0                                      # the delay cell's ripple limit
AGREEMENT_PS = 0.1                                   # fitted cell against its target, 0.1 to 5 GHz

# name, kind, amount, trained from reset, held at the nominal cell's trained codes
NOMINAL = "nominal"
VARIANTS = [
    ("delay_minus10", "delay", -0.10, True, True),
    ("delay_minus7", "delay", -0.075, False, True),
    ("delay_minus5", "delay", -0.05, False, True),
    ("delay_minus2", "delay", -0.02, False, True),
    ("delay_plus2", "delay", 0.02, False, True),
    ("delay_plus5", "delay", 0.05, False, True),
    ("delay_plus7", "delay", 0.075, False, True),
    ("delay_plus10", "delay", 0.10, True, True),
    ("ripple_peaked", "ripple", RIPPLE_PS, True, True),
    ("ripple_drooped", "ripple", -RIPPLE_PS, True, True),
    ("t_spaced_one_cell", "delay", 1.0, True, False),
    ("t_spaced_two_cells", "two_cells", None, True, False),
]
SPACINGS = {NOMINAL: 1, "t_spaced_one_cell": 1, "t_spaced_two_cells": 2}   # cells ahead of each tap
WEIGHT_MAX = 31
CURSOR_TAP = 2
SEARCH_PHASES = 8                                    # half a UI of samples

class SpacingError(RuntimeError):
    pass


# DELAY-CELL VARIANTS

def cell_figures(b, a, sample_s):
    """Delay at 0.1 GHz and ripple to 5 GHz (ps) and gain at 5 GHz (dB) of an IIR cell."""
    response = fits.iir_response(b, a, SWEEP_HZ, sample_s)
    return response_figures(response)


def response_figures(response):
    delay = group_delay(SWEEP_HZ, response)
    gain = np.abs(np.interp(5e9, SWEEP_HZ, np.abs(response)))
    return {"delay_ps": delay_at(SWEEP_HZ, delay, DELAY_HZ) * 1e12,
            "ripple_ps": ripple(SWEEP_HZ, delay, *RIPPLE_BAND) * 1e12,
            "gain_5ghz_db": float(20 * np.log10(gain))}


def continuous_poles(a, sample_s):
    return np.log(np.roots(a).astype(complex)) / sample_s


def all_pole(poles, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return np.prod([1 / (1 - s / pole) for pole in poles], axis=0)


def with_quality(poles, scale):
    """The poles with the Q of the complex pair scaled, every magnitude kept."""
    complex_poles = [pole for pole in poles if abs(pole.imag) > 1e-6 * abs(pole)]
    if len(complex_poles) != 2:
        raise SpacingError(f"the cell has {len(complex_poles)} complex poles, not one pair")
    out = []
    for pole in poles:
        if pole not in complex_poles:
            out.append(pole)
            continue
        quality = scale * abs(pole) / (-2 * pole.real)
        if quality <= 0.5:
            raise SpacingError(f"Q {quality:.3f} leaves no complex pair")
        angle = np.arccos(1 / (2 * quality))
        out.append(abs(pole) * complex(-np.cos(angle), np.sign(pole.imag) * np.sin(angle)))
    return out


def reshaped_response(b, a, sample_s, quality_scale, time_scale, freq):
    """The cell with its pair's Q scaled and every time constant stretched by time_scale."""
    poles = continuous_poles(a, sample_s)
    stretched = time_scale * np.asarray(freq, dtype=float)
    return (fits.iir_response(b, a, stretched, sample_s)
            * all_pole(with_quality(poles, quality_scale), stretched) / all_pole(poles, stretched))


def target_response(values, kind, amount):
    """Complex response of the varied cell on SWEEP_HZ.

    delay stretches every time constant by 1 + amount, as dcode's capacitor banks on all three
    nodes do. ripple raises (amount above zero) or lowers the Q of the complex pair until the
    ripple to 5 GHz reaches abs(amount) ps, and stretches the cell back to its own delay.
    """
    b, a = np.asarray(values["dcell_iir_b"]), np.asarray(values["dcell_iir_a"])
    sample_s = float(values["sample_s"])
    if kind == "delay":
        if amount <= -1:
            raise SpacingError(f"a delay change of {amount:+.0%} leaves no delay")
        return fits.iir_response(b, a, (1 + amount) * SWEEP_HZ, sample_s)
    if kind != "ripple":
        raise SpacingError(f"no cell variant of kind {kind!r}")

    nominal = response_figures(fits.iir_response(b, a, SWEEP_HZ, sample_s))
    if abs(amount) <= nominal["ripple_ps"]:
        raise SpacingError(f"{abs(amount)} ps of ripple is no more than the cell's own "
                           f"{nominal['ripple_ps']:.2f} ps")

    def at_quality(scale):
        time_scale = 1.0
        for _ in range(3):
            figures = response_figures(reshaped_response(b, a, sample_s, scale, time_scale, SWEEP_HZ))
            time_scale *= nominal["delay_ps"] / figures["delay_ps"]
        return time_scale, reshaped_response(b, a, sample_s, scale, time_scale, SWEEP_HZ)

    def excess(scale):
        return response_figures(at_quality(scale)[1])["ripple_ps"] - abs(amount)

    bracket = (1.0, 1.4) if amount > 0 else (0.75, 1.0)
    try:
        scale = brentq(excess, *bracket, xtol=1e-6)
    except ValueError:
        raise SpacingError(f"no Q between {bracket[0]} and {bracket[1]} of the cell's own gives "
                           f"{abs(amount)} ps of ripple") from None
    return at_quality(scale)[1]


def cell_variant(values, kind, amount):
    """Parameters with the varied cell refitted as the model's third-order IIR, its figures
    and the fit's agreement with the target."""
    sample_s = float(values["sample_s"])
    target = target_response(values, kind, amount)
    b, a, _ = fits.fit_iir3(SWEEP_HZ, target, sample_s)
    delay_error, gain_error = fits.iir_agreement(b, a, SWEEP_HZ, target, sample_s)
    if delay_error * 1e12 > AGREEMENT_PS:
        raise SpacingError(f"the refitted {kind} cell misses its target by {delay_error * 1e12:.3f} ps")
    varied = dict(values, dcell_iir_b=list(b), dcell_iir_a=list(a))
    figures = cell_figures(b, a, sample_s)
    figures.update(fit_delay_error_ps=delay_error * 1e12, fit_gain_error_db=gain_error)
    return varied, figures


# BEST CODES FROM THE PULSE RESPONSES

def tap_pulses(values, cells_a_tap):
    """Slicer-input pulse of each tap alone at +31, as chain.model_pulse takes it, with
    cells_a_tap delay cells between neighbouring taps."""
    pulses = []
    for tap in range(5):
        node = np.asarray(values["front_pulse"], dtype=float)
        for _ in range(cells_a_tap * tap):
            shaped = np.interp(node, values["dcell_curve_in"], values["dcell_curve_out"])
            node = chain.lfilter(values["dcell_iir_b"], values["dcell_iir_a"], shaped)
        current = values["tap_gm"][2 * WEIGHT_MAX] * np.interp(node, values["tap_curve_in"],
                                                                values["tap_curve_out"])
        out = values["sum_rt_ohm"] * current
        for pole in values["sum_poles_hz"]:
            out = chain.one_pole(out, pole, values["sample_s"])
        pulses.append(out)
    return np.array(pulses)


def cursor_samples(pulses, instant, samples_per_ui):
    """Pulses at instant + n UI for every n inside the record; the cursor's column and them."""
    first = -(instant // samples_per_ui)
    last = (pulses.shape[1] - 1 - instant) // samples_per_ui
    offsets = np.arange(first, last + 1)
    return int(np.flatnonzero(offsets == 0)[0]), pulses[:, instant + offsets * samples_per_ui]


def pulse_eye(values, pulses, codes, instant, samples_per_ui):
    """Inner eye height (V) of +-1 symbols at one instant, by superposition of the pulses."""
    gain = np.array([values["tap_gm"][code + WEIGHT_MAX] for code in codes]) / values["tap_gm"][2 * WEIGHT_MAX]
    cursor, samples = cursor_samples(pulses, instant, samples_per_ui)
    response = gain @ samples
    return 2 * (response[cursor] - np.sum(np.abs(np.delete(response, cursor))))


def best_codes(values, pulses, budget, anywhere=True):
    """Codes of the largest pulse eye at any instant from half a UI before tap 0's peak to
    half a UI after tap 4's, so that any tap can carry the cursor (or, without anywhere,
    within half a UI of tap 2's peak, where the logic trains the cursor), each code within
    +-31 and their magnitudes summing to budget at most.

    The eye grows with every weight, so the sum of the magnitudes (the tap current that the
    summing node carries) is held to that of the trained codes to compare like with like. A
    linear program gives the best weights at each instant, and a walk of single-code moves
    from the rounded weights finishes on the codes.
    """
    samples_per_ui = int(round(model_bench.UI / values["sample_s"]))
    peak = int(np.argmax(pulses[CURSOR_TAP]))
    first = int(np.argmax(pulses[0] if anywhere else pulses[CURSOR_TAP])) - SEARCH_PHASES
    last = int(np.argmax(pulses[-1] if anywhere else pulses[CURSOR_TAP])) + SEARCH_PHASES
    first, last = max(first, 0), min(last, pulses.shape[1] - 1)
    best = None
    for instant in range(first, last + 1):
        cursor, samples = cursor_samples(pulses, instant, samples_per_ui)
        unit = samples / WEIGHT_MAX
        others = np.delete(unit, cursor, axis=1).T
        count = others.shape[0]
        # variables: weights (5), ISI bounds (count), weight magnitudes (5)
        cost = np.concatenate([-unit[:, cursor], np.ones(count), np.zeros(5)])
        eye5, eyec = np.eye(5), np.eye(count)
        upper = np.vstack([
            np.hstack([others, -eyec, np.zeros((count, 5))]),
            np.hstack([-others, -eyec, np.zeros((count, 5))]),
            np.hstack([eye5, np.zeros((5, count)), -eye5]),
            np.hstack([-eye5, np.zeros((5, count)), -eye5]),
            np.concatenate([np.zeros(5 + count), np.ones(5)])[None, :]])
        limits = np.concatenate([np.zeros(2 * count + 10), [budget]])
        bounds = [(-WEIGHT_MAX, WEIGHT_MAX)] * 5 + [(0, None)] * (count + 5)
        solution = linprog(cost, A_ub=upper, b_ub=limits, bounds=bounds, method="highs")
        if solution.status != 0:
            raise SpacingError(f"no best weights at sample {instant}: {solution.message}")
        codes = walk(values, pulses, np.rint(solution.x[:5]).astype(int), instant, samples_per_ui, budget)
        height = pulse_eye(values, pulses, codes, instant, samples_per_ui)
        if best is None or height > best[0]:
            best = (height, codes, instant - peak)
    return {"pulse_eye_mv": best[0] * 1e3, "weights": [int(code) for code in best[1]],
            "offset_samples": best[2]}


def walk(values, pulses, codes, instant, samples_per_ui, budget):
    """Single-code moves, and moves of one code between two taps, while the eye grows."""
    codes = np.clip(codes, -WEIGHT_MAX, WEIGHT_MAX)
    while np.sum(np.abs(codes)) > budget:
        codes[np.argmax(np.abs(codes))] -= np.sign(codes[np.argmax(np.abs(codes))])
    height = pulse_eye(values, pulses, codes, instant, samples_per_ui)
    moves = [np.eye(5, dtype=int)[k] * sign for k in range(5) for sign in (1, -1)]
    moves += [np.eye(5, dtype=int)[j] - np.eye(5, dtype=int)[k] for j in range(5) for k in range(5) if j != k]
    improved = True
    while improved:
        improved = False
        for move in moves:
            trial = codes + move
            if np.any(np.abs(trial) > WEIGHT_MAX) or np.sum(np.abs(trial)) > budget:
                continue
            trial_height = pulse_eye(values, pulses, trial, instant, samples_per_ui)
            if trial_height > height + 1e-12:
                codes, height, improved = trial, trial_height, True
    return codes


# TWO DELAY CELLS A TAP

DCELL_LINE = re.compile(r"^  rx_dcell #\(\.STAGE\((\d)\)\) dcell(\d) \(\.tick, \.in_v\((\w+)\), "
                        r"\.supply_step_v\(supply_v\), \.out_v\((\w+)\)\);\n", re.M)


def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise SpacingError(f"rx_model.sv holds {text.count(old)} copies of {old.strip()!r}, not one")
    return text.replace(old, new)


def two_cells_a_tap(source):
    """rx_model source with two delay cells ahead of every tap, the cursor found on tap 2."""
    lines = list(DCELL_LINE.finditer(source))
    stages = [(int(m.group(1)), int(m.group(2)), m.group(3), m.group(4)) for m in lines]
    expected = [(k, k, f"line{k - 1}_v", f"line{k}_v") for k in range(1, 5)]
    if stages != expected:
        raise SpacingError("rx_model.sv does not chain DCELL1 to DCELL4 as expected")
    chain = ["  real inner1_v, inner2_v, inner3_v, inner4_v;   // between the two cells of a tap\n"]
    for tap in range(1, 5):
        first, second = 2 * tap - 1, 2 * tap
        chain.append(f"  rx_dcell #(.STAGE({first})) dcell{first} (.tick, .in_v(line{tap - 1}_v), "
                     f".supply_step_v(supply_v), .out_v(inner{tap}_v));\n")
        chain.append(f"  rx_dcell #(.STAGE({second})) dcell{second} (.tick, .in_v(inner{tap}_v), "
                     f".supply_step_v(supply_v), .out_v(line{tap}_v));\n")
    text = source[:lines[0].start()] + "".join(chain) + source[lines[-1].end():]
    text = _replace_once(text, "real stages[2][3];", "real stages[4][3];")
    return _replace_once(text, "for (int c = 0; c < CURSOR_TAP; c++) begin",
                         "for (int c = 0; c < 2 * CURSOR_TAP; c++) begin")


def build_two_cells(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    patched = folder / "rx_model.sv"
    patched.write_text(two_cells_a_tap((loop.MODEL / "rx_model.sv").read_text()))
    files = [patched if path.name == "rx_model.sv" else path for path in loop.model_sources()]
    try:
        return rtl.verilator("loop_top", rtl.sources() + files + [loop.MODEL / "loop_top.sv"],
                             folder.resolve(), timescale="1ps/1fs", flags=["-Wno-ZERODLY"])
    except rtl.LogicError as error:
        raise SpacingError(str(error)) from None


# RUNS

def training_of(binary, params_file, values, codes):
    return model_bench.Training(binary, values, Path(params_file), None, None, codes, None, 0, 0.0)


def eye_at(binary, params_file, values, codes, folder, name, shift_ui=0):
    """Eye of the model at fixed codes, noise off, as the model bench measures it.

    shift_ui moves the sampling instants by whole UI from the model's cursor instant, for
    codes whose cursor is carried by another tap than tap 2.
    """
    if shift_ui == 0:
        result, _, _ = model_bench.prbs_eye(training_of(binary, params_file, values, codes), folder,
                                            model_bench.EYE_UI, name)
    else:
        t, v, start = loop.run_open(binary, params_file, folder, codes, model_bench.EYE_UI, name)
        t_first = model_bench.IDLE_UI * model_bench.UI + start.cursor_delay_s + shift_ui * model_bench.UI
        last_bit = int((t[-1] - t_first) / model_bench.UI) - 2
        sent = prbs.prbs7(last_bit + 1)
        first = model_bench.FIRST_BIT
        result = eye.eye_metrics(t, v, sent[first:last_bit], t_first + first * model_bench.UI,
                                 model_bench.UI)
    return {"eye_height_mv": result.height_v * 1e3, "eye_width_ui": result.width_ui}


def train_seed(binary, params_file, values, corner, folder, seed):
    """Closed loop from reset with one noise seed, then the eye at its frozen codes."""
    dcode, gcode = model_bench.delay_codes(corner)
    trace, _, log = loop.run_loop(binary, params_file, Path(folder) / "loop", dcode, gcode,
                                  model_bench.supply_step(corner), seed=seed)
    codes = loop.trained_codes(trace)
    out = {"seed": seed, "state": codes["state"], "assertion_errors": loop.assertion_errors(log),
           "weights": [codes[f"weight{k}"] for k in range(5)],
           "trims": [codes[name] for name in model_bench.TRIM_NAMES]}
    out.update(eye_at(binary, params_file, values, codes, Path(folder) / "open", "prbs"))
    out["codes"] = codes
    return out


def least_eye(runs):
    """The seed with the least eye; a seed that ends outside DATA or with an assertion error
    ranks first. The lower seed wins a tie of heights, which the model bench breaks on the eye
    width instead."""
    if not runs:
        raise SpacingError("no seed ran")
    for run in runs:
        if not np.isfinite(run.get("eye_height_mv", float("nan"))):
            raise SpacingError(f"seed {run.get('seed')} left no eye height")
    return min(runs, key=lambda run: (run["state"] == loop.DATA_STATE and not run["assertion_errors"],
                                      run["eye_height_mv"], run["seed"]))


def trained_summary(runs):
    worst = least_eye(runs)
    heights = [run["eye_height_mv"] for run in runs]
    return {"least_eye_mv": worst["eye_height_mv"], "least_eye_width_ui": worst["eye_width_ui"],
            "least_eye_seed": worst["seed"], "mean_eye_mv": float(np.mean(heights)),
            "failed_seeds": sum(run["state"] != loop.DATA_STATE or run["assertion_errors"] > 0
                                for run in runs),
            "seeds": [{key: value for key, value in run.items() if key != "codes"} for run in runs]}


def run_corner(name, folder, binaries, seeds, workers):
    corner = spice.corner_named(name)
    folder = Path(folder) / name
    nominal_file = spice.ROOT / "model" / "params" / f"{name}.txt"
    nominal = loop.read_params(nominal_file)
    if nominal.get("corner") != name:
        raise SpacingError(f"{nominal_file} is for corner {nominal.get('corner')}")
    plain = params.read(nominal_file)

    # parameter files of the varied cells
    cases = {NOMINAL: (binaries["plain"], nominal_file, nominal, True, True)}
    cells = {NOMINAL: cell_figures(nominal["dcell_iir_b"], nominal["dcell_iir_a"], nominal["sample_s"])}
    for variant, kind, amount, train, hold in VARIANTS:
        if kind == "two_cells":
            cases[variant] = (binaries["two_cells"], nominal_file, nominal, train, hold)
            cells[variant] = dict(cells[NOMINAL], cells_a_tap=2)
            continue
        varied, figures = cell_variant(plain, kind, amount)
        path = folder / "params" / f"{variant}.txt"
        params.write(path, varied, f"python3 -m loctapline.spacing, {variant} of model/params/{name}.txt")
        cases[variant] = (binaries["plain"], path, loop.read_params(path), train, hold)
        cells[variant] = figures

    # closed loops of the nominal cell and of every variant trained from reset
    jobs = [(variant, seed) for variant, case in cases.items() if case[3] for seed in seeds]

    def one(job):
        variant, seed = job
        binary, path, values, _, _ = cases[variant]
        return train_seed(binary, path, values, corner, folder / variant / f"seed{seed}", seed)

    with ThreadPoolExecutor(workers) as pool:
        trained = dict(zip(jobs, pool.map(one, jobs)))

    result = {}
    held = least_eye([trained[NOMINAL, seed] for seed in seeds])
    for variant, (binary, path, values, train, hold) in cases.items():
        entry = {"cell": cells[variant]}
        if train:
            entry["trained"] = trained_summary([trained[variant, seed] for seed in seeds])
        if hold:
            entry["held"] = eye_at(binary, path, values, held["codes"], folder / variant / "held", "prbs")
        result[variant] = entry

    # every spacing at its best codes, the nominal trained codes' tap current as the budget
    budget = int(np.sum(np.abs(held["weights"])))
    trims = {name: held["codes"][name] for name in model_bench.TRIM_NAMES}
    for variant, cells_a_tap in SPACINGS.items():
        binary, path, values, _, _ = cases[variant]
        pulses = tap_pulses(values, cells_a_tap)
        for key, anywhere in (("best", True), ("best_cursor_tap2", False)):
            best = best_codes(values, pulses, budget, anywhere)
            codes = dict(trims, **{f"weight{k}": code for k, code in enumerate(best["weights"])})
            best["shift_ui"] = int(round(best["offset_samples"] * values["sample_s"] / model_bench.UI))
            best.update(eye_at(binary, path, values, codes, folder / variant / key, "prbs",
                               best["shift_ui"]))
            best["budget"] = budget
            result[variant][key] = best
    nominal_pulses = tap_pulses(nominal, 1)
    samples_per_ui = int(round(model_bench.UI / nominal["sample_s"]))
    peak = int(np.argmax(nominal_pulses[CURSOR_TAP]))
    result[NOMINAL]["held"]["pulse_eye_mv"] = 1e3 * max(
        pulse_eye(nominal, nominal_pulses, held["weights"], instant, samples_per_ui)
        for instant in range(peak - SEARCH_PHASES, peak + SEARCH_PHASES + 1))
    result["held_codes"] = {"seed": held["seed"], "weights": held["weights"], "trims": held["trims"]}
    return result


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpacingError(f"no commit to name: {error}") from None
    return head + (" with local changes" if dirty.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    parser.add_argument("--workers", type=int, default=WORKERS, help="Verilator runs at once")
    parser.add_argument("--folder")
    parser.add_argument("--out", default=str(DATA))
    args = parser.parse_args(argv)
    corners = [name for name in args.corners.split(",") if name]
    seeds = [int(seed) for seed in args.seeds.split(",") if seed]
    folder = Path(args.folder or spice.ROOT / "build" / "runs" / "spacing").resolve()

    try:
        revision = commit()
        binaries = {"plain": loop.build(folder / "build"),
                    "two_cells": build_two_cells(folder / "build_two_cells")}
        results = {}
        for name in corners:
            results[name] = run_corner(name, folder, binaries, seeds, args.workers)
            print(f"{name}: done", flush=True)
    except (SpacingError, loop.ModelError, rtl.LogicError, fits.FitError, params.ParameterError,
            spice.SimulationError, ValueError, OSError) as error:
        print(f"Error: tap spacing: {error}", file=sys.stderr)
        return 1

    table = {"generator": f"{COMMAND} (python3 -m loctapline.spacing)", "commit": revision,
             "source": "model", "seeds": seeds, "results": results}
    Path(args.out).write_text(json.dumps(table, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
