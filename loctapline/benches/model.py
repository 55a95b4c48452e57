import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import ndtr

from loctapline import rtl, spice
from loctapline.measure import eye, prbs
from loctapline.measure.inputs import scalar, waveform
from loctapline.model import loop

UI = 100e-12
IDLE_UI = 4
LANE_UI = 210                    # the transistor lane's run, loctapline.benches.lane
EYE_UI = IDLE_UI + 40 + 4 * 127  # four PRBS7 periods behind the T line
PULSE_UI = 80
FIRST_BIT = 8                    # bits skipped at the start of an eye, as the lane does
SUPPLY_STEP_V = 0.035
TARGET_BER = 1e-12
GAUSS_HERMITE = 9
HISTOGRAM_STEP_V = 50e-6
DELAY_CODES = spice.ROOT / "data/delay_codes.json"
DLEV_MAX = 127                   # DLEV is a 7-bit register
SEEDS = tuple(range(1, 9))       # noise seeds of the closed loop
SLOW_SEEDS = tuple(range(1, 25)) # at the slow corners, where the eye rows are judged
SEED_WORKERS = 4                 # Verilator runs at once
HEIGHT_RESOLUTION_V = 1e-4       # seeds this close to the least eye tie on height
WIDTH_RESOLUTION_UI = 0.01       # and this close to the narrowest tie on width
ODD_TAPS = (1, 3)
ODD_STEPS = {"minus2": -2, "minus1": -1, "plus1": 1, "plus2": 2}
WEIGHT_MAX = 31
TRIM_NAMES = ("strim", "etrim", "otrim", "rtrim")


# STATISTICAL EYE

class StatisticalEye(NamedTuple):
    phases_s: np.ndarray         # offsets from the cursor instant
    error_rate: np.ndarray       # worse of ones and zeros at each phase
    width_ui: float              # widest run of phases at or below the target rate
    centre_s: float              # middle of that run


def _isi_density(isi, step):
    """Distribution of sum(s_k isi_k) over equiprobable s_k = +-1, on a grid of step volts."""
    shifts = np.rint(np.abs(isi) / step).astype(int)
    half = int(shifts.sum())
    density = np.zeros(2 * half + 1)
    density[half] = 1.0
    for shift in shifts[shifts > 0]:
        density = 0.5 * (np.roll(density, shift) + np.roll(density, -shift))
    return (np.arange(2 * half + 1) - half) * step, density


def _error_rates(cursor, isi, offset, sigma, step):
    """Error rate of ones and of zeros for one sampling instant."""
    levels, density = _isi_density(isi, step)
    keep = density > 0
    levels, density = levels[keep], density[keep]
    ones = np.sum(density * ndtr(-(cursor + offset + levels) / sigma))
    zeros = np.sum(density * ndtr(-(cursor - offset - levels) / sigma))
    return ones, zeros


def statistical_eye(t, pulse, t_cursor, ui, sigma_v, jitter_s, offset_v=0.0, target=TARGET_BER,
                    phases=101, step_v=HISTOGRAM_STEP_V):
    """Eye width at a target error rate from one symbol's pulse response.

    pulse is the slicer input for one symbol of +1 launched from rest, with the quiescent
    level taken out, and t_cursor its nominal sampling instant. Symbols are +-1 and
    equiprobable, the noise is Gaussian with sigma_v, and the sampling instant carries
    Gaussian jitter of jitter_s. offset_v is the quiescent slicer input less the threshold.
    At every phase the rate is the worse of ones and zeros.
    """
    t, pulse = waveform(t, pulse)
    t_cursor = scalar("t_cursor", t_cursor)
    ui = scalar("ui", ui)
    sigma_v = scalar("sigma_v", sigma_v)
    jitter_s = scalar("jitter_s", jitter_s)
    offset_v = scalar("offset_v", offset_v)
    if ui <= 0 or sigma_v <= 0 or jitter_s < 0 or not 0 < target < 0.5:
        raise ValueError("ui and sigma_v must be positive, jitter_s not negative, target in (0, 0.5)")
    if not t[0] + ui / 2 <= t_cursor <= t[-1] - ui / 2:
        raise ValueError("the cursor instant must lie half a UI inside the pulse record")

    grid = np.linspace(-ui / 2, ui / 2, phases)
    nodes, weights = np.polynomial.hermite.hermgauss(GAUSS_HERMITE if jitter_s > 0 else 1)
    weights = weights / weights.sum()
    rates = np.zeros(phases)
    for index, phase in enumerate(grid):
        ones = zeros = 0.0
        for node, weight in zip(nodes, weights):
            instant = t_cursor + phase + np.sqrt(2.0) * jitter_s * node
            first = int(np.ceil((t[0] - instant) / ui))
            last = int(np.floor((t[-1] - instant) / ui))
            offsets = np.arange(first, last + 1)
            samples = np.interp(instant + offsets * ui, t, pulse)
            cursor = samples[offsets == 0][0]
            rate_one, rate_zero = _error_rates(cursor, samples[offsets != 0], offset_v, sigma_v, step_v)
            ones += weight * rate_one
            zeros += weight * rate_zero
        rates[index] = max(ones, zeros)

    # open where the rate is at or below the target; crossings in log10 of the rate
    margin = np.log10(target) - np.log10(np.maximum(rates, 1e-300))
    width, centre = eye.widest_open_run(grid, margin, open_at_zero=True)
    return StatisticalEye(grid, rates, width / ui, centre)


# CORNER SET-UP

def corner_entry(corner, path, what):
    """The corner's entry in a recorded table of codes."""
    table = json.loads(Path(path).read_text())
    if corner.name not in table["corners"]:
        raise spice.SimulationError(f"{path} records no {what} for {corner.name}")
    return table["corners"][corner.name]


def delay_codes(corner, path=DELAY_CODES):
    entry = corner_entry(corner, path, "delay-cell codes")
    return int(entry["dcode"]), int(entry["gcode"])


def corner_seeds(corner):
    """Noise seeds trained at a corner. The eye rows are judged at the slow corners, where a
    seed that freezes an odd tap a code low must be among those trained."""
    return SLOW_SEEDS if corner.process == "ss" else SEEDS


def supply_step(corner):
    """Toward the middle of the supply range: down at tt and ff, up at ss."""
    if corner.process == "ss":
        return SUPPLY_STEP_V
    if corner.process in ("tt", "ff"):
        return -SUPPLY_STEP_V
    raise spice.SimulationError(f"no supply step is defined for process {corner.process}")


def measured_params(corner, folder):
    from loctapline.model import measure
    return Path(measure.write_params(corner, Path(folder)))


# RUNS

class Harness(NamedTuple):
    binary: Path
    params: dict
    params_file: Path
    dcode: int
    gcode: int
    dlev: int                    # written before training, or None for the reset value
    supply_step_v: float


class Training(NamedTuple):
    binary: Path
    params: dict
    params_file: Path
    trace: dict
    settle: loop.Settle
    codes: dict
    start: loop.StartUp
    assertion_errors: int
    supply_step_v: float
    tracking: dict = None        # trace of the same seed with LMS left running in DATA


def harness(corner, folder, params_file=None, dlev=None):
    """Measure the blocks (unless a parameter file is given) and build the harness."""
    folder = Path(folder)
    if params_file is None:
        params_file = measured_params(corner, folder / "params")
    params = loop.read_params(params_file)
    if params.get("corner") != corner.name:
        raise loop.ModelError(f"{params_file} is for corner {params.get('corner')}, not {corner.name}")
    binary = loop.build(folder / "build")
    dcode, gcode = delay_codes(corner)
    return Harness(binary, params, Path(params_file), dcode, gcode, dlev, supply_step(corner))


def train_on(setup, folder, words=40000, seed=1, track=True):
    """Train the logic on the built harness with one noise seed, and again with LMS left
    running in DATA for the settle time. With track false the second run is left out, and
    the training carries no settle time."""
    runs = {}
    for name, tracking_run in (("loop", False), ("track", True)):
        if tracking_run and not track:
            continue
        runs[name] = loop.run_loop(setup.binary, setup.params_file, Path(folder) / name,
                                   setup.dcode, setup.gcode, setup.supply_step_v, words=words,
                                   seed=seed, dlev=setup.dlev, track=tracking_run)
    trace, start, log = runs["loop"]
    codes = loop.trained_codes(trace)
    codes.update(dcode=setup.dcode, gcode=setup.gcode, dlev=int(trace["level"][-1]))
    if not track:
        return Training(setup.binary, setup.params, setup.params_file, trace, None, codes, start,
                        loop.assertion_errors(log), setup.supply_step_v)
    tracking = runs["track"][0]
    return Training(setup.binary, setup.params, setup.params_file, trace,
                    loop.settle(trace, tracking), codes, start,
                    loop.assertion_errors(log) + loop.assertion_errors(runs["track"][2]),
                    setup.supply_step_v, tracking)


def train(corner, folder, params_file=None, dlev=None, words=40000, seed=1):
    """Measure the blocks, build the harness and train the logic on the model."""
    return train_on(harness(corner, folder, params_file, dlev), folder, words, seed)


def prbs_eye(training, folder, ui_count, name):
    """Inner eye of the model at the trained codes, noise off, the lane's measurement."""
    t, v, start = loop.run_open(training.binary, training.params_file, folder, training.codes,
                                ui_count, name)
    t_first = IDLE_UI * UI + start.cursor_delay_s
    last_bit = int((t[-1] - t_first) / UI) - 2
    sent = prbs.prbs7(last_bit + 1)
    result = eye.eye_metrics(t, v, sent[FIRST_BIT:last_bit], t_first + FIRST_BIT * UI, UI)
    return result, start, (t, v, t_first, sent)


def timing_margin(training, folder):
    """Statistical eye of the trained model at both data slicers' thresholds."""
    params = training.params
    step = training.supply_step_v
    t, v, start = loop.run_open(training.binary, training.params_file, folder, training.codes,
                                PULSE_UI, "pulse", pattern="pulse", supply_step_v=step)
    rest = loop.rest_level(t, v, start)
    pulse = v - rest
    sigma = float(np.hypot(params["sum_noise_v"], params["sa_noise_v"]))
    jitter = float(params["clock_jitter_s"])
    t_cursor = IDLE_UI * UI + start.cursor_delay_s
    eyes = []
    for trim in ("etrim", "otrim"):
        threshold = params["sa_threshold"][training.codes[trim]] + params["sa_threshold_per_v"] * step
        eyes.append(statistical_eye(t, pulse, t_cursor, UI, sigma, jitter, rest - threshold))
    worst = min(eyes, key=lambda result: result.width_ui)
    return worst, sigma, jitter, (t, pulse, t_cursor)


# NOISE SEEDS

class SeedRun(NamedTuple):
    seed: int
    training: Training
    eye_result: eye.EyeResult
    start: loop.StartUp


def run_seed(setup, folder, seed, track=True):
    """Train with one noise seed in its own folder and measure the frozen eye, noise off."""
    seed_folder = Path(folder) / f"seed{seed}"
    training = train_on(setup, seed_folder, seed=seed, track=track)
    result, start, _ = prbs_eye(training, seed_folder / "open", EYE_UI, "prbs")
    return SeedRun(seed, training, result, start)


def run_seeds(setup, folder, seeds=SEEDS, workers=SEED_WORKERS, track=True):
    """Every seed's run by seed, or the error that stopped it."""
    def one(seed):
        try:
            return run_seed(setup, folder, seed, track)
        except (loop.ModelError, rtl.LogicError, OSError, ValueError) as error:
            return error

    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(seeds, pool.map(one, seeds)))


def seed_failure(run):
    """Why a seed's training failed, or None."""
    if isinstance(run, BaseException):
        return f"the run stopped: {run}"
    reasons = []
    if run.training.codes["state"] != loop.DATA_STATE:
        reasons.append(f"state {run.training.codes['state']} at the end, not DATA")
    if run.training.assertion_errors:
        reasons.append(f"{run.training.assertion_errors} assertion errors")
    return " and ".join(reasons) or None


def _finite(value):
    return isinstance(value, (float, np.floating)) and bool(np.isfinite(value))


def rank_seeds(heights, widths):
    """The worst of the seeds given: the narrowest eye among those whose height lies within
    HEIGHT_RESOLUTION_V of the least, then the lower seed among widths within WIDTH_RESOLUTION_UI
    of the narrowest."""
    least = min(heights.values())
    low = [seed for seed in heights if heights[seed] <= least + HEIGHT_RESOLUTION_V]
    narrowest = min(widths[seed] for seed in low)
    return min(seed for seed in low if widths[seed] <= narrowest + WIDTH_RESOLUTION_UI)


def worst_seed(runs, seeds=SEEDS):
    """The worst seed, every seed's eye height and the reason of each seed that failed.

    A seed that trained but ended outside DATA or with an assertion error is a measured failure,
    and the failed seeds are ranked alone whenever there is one. Within a group the worst is
    chosen by rank_seeds on the frozen eye's height and width. A seed with no run or no finite
    eye height or width cannot be judged, so the selection fails and names each one.
    """
    problems = []
    heights = {}
    widths = {}
    failed = {}
    for seed in seeds:
        if seed not in runs:
            problems.append(f"seed {seed}: no run")
            continue
        if isinstance(runs[seed], BaseException):
            problems.append(f"seed {seed}: {seed_failure(runs[seed])}")
            continue
        height = getattr(runs[seed].eye_result, "height_v", None)
        width = getattr(runs[seed].eye_result, "width_ui", None)
        if not _finite(height):
            problems.append(f"seed {seed}: no eye height ({height!r})")
            continue
        if not _finite(width):
            problems.append(f"seed {seed}: no eye width ({width!r})")
            continue
        heights[seed] = float(height)
        widths[seed] = float(width)
        reason = seed_failure(runs[seed])
        if reason:
            failed[seed] = reason
    if problems:
        raise loop.ModelError("; ".join(problems))
    if not heights:
        raise loop.ModelError("no seed to choose from")
    group = failed or heights
    seed = rank_seeds({number: heights[number] for number in group}, widths)
    return seed, heights, failed


def stepped_codes(codes, tap, step):
    """Codes with one weight moved by step, held inside the weight range."""
    name = f"weight{tap}"
    moved = int(np.clip(codes[name] + step, -WEIGHT_MAX, WEIGHT_MAX))
    return dict(codes, **{name: moved})


def odd_tap_eyes(training, folder):
    """Eye, noise off, with each odd tap moved off its frozen code; heights by figure name."""
    eyes = {}
    for tap in ODD_TAPS:
        for label, step in ODD_STEPS.items():
            name = f"odd_tap{tap}_{label}"
            moved = training._replace(codes=stepped_codes(training.codes, tap, step))
            result, _, _ = prbs_eye(moved, folder, EYE_UI, name)
            eyes[f"{name}_eye_mv"] = result.height_v * 1e3
    return eyes


def lane_comparison(corner, folder, params_file=None):
    """Codes of the worst seed, bench clock phase and the model's eye on the lane's 210-bit run.

    Every seed is trained and its frozen eye measured as the model bench measures it. The lane
    eye of the worst seed is then measured as the lane bench measures its own, noise off, so the
    two heights can be compared.
    """
    # The choice of seed takes the frozen eyes and final states alone, so the tracking runs,
    # which only time the settling that the model bench judges, are left out here.
    folder = Path(folder)
    setup = harness(corner, folder, params_file)
    seeds = corner_seeds(corner)
    runs = run_seeds(setup, folder, seeds, track=False)
    seed, _, _ = worst_seed(runs, seeds)
    training = runs[seed].training
    result, start, _ = prbs_eye(training, folder / f"seed{seed}" / "open", LANE_UI, "lane_run")
    centre = start.cursor_delay_s + result.best_phase_s
    return {"seed": seed, "codes": training.codes,
            "eye_height_v": result.height_v, "eye_centre_s": centre,
            "clock_path_s": start.clock_path_s,
            "bench_clock_delay_s": centre - start.clock_path_s}


# BENCH

def seed_figures(runs):
    """Each seed's frozen eye and codes, for the seeds that ran."""
    figures = {}
    for seed, run in runs.items():
        if isinstance(run, BaseException):
            continue
        figures[f"eye_height_seed{seed}_mv"] = run.eye_result.height_v * 1e3
        figures[f"eye_width_seed{seed}_ui"] = run.eye_result.width_ui
        for name in [f"weight{tap}" for tap in range(5)] + list(TRIM_NAMES) + ["dlev"]:
            figures[f"seed{seed}_{name}"] = run.training.codes[name]
        figures[f"seed{seed}_settle_us"] = loop.settle_us(run.training.settle,
                                                          len(run.training.trace["word"]))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run standalone at this corner of the corner table")
    parser.add_argument("--folder")
    parser.add_argument("--params", help="a parameter file to use instead of measuring the blocks")
    parser.add_argument("--dlev", type=int, help="DLEV written before training, in place of its reset value")
    parser.add_argument("--workers", type=int, default=SEED_WORKERS, help="Verilator runs at once")
    args = parser.parse_args(argv)

    corner = spice.corner_named(args.corner) if args.corner else spice.Corner.from_env()
    if args.params and not args.corner:
        raise spice.SimulationError("--params is for standalone runs only")
    folder = Path(args.folder or spice.run_folder(f"model_{corner.name}"))

    # every seed on one parameter file and one build
    setup = harness(corner, folder, args.params, args.dlev)
    seeds = corner_seeds(corner)
    runs = run_seeds(setup, folder, seeds, workers=args.workers)
    per_seed = seed_figures(runs)
    try:
        seed, heights, failed = worst_seed(runs, seeds)
    except loop.ModelError:
        print_figures(per_seed)
        raise

    # worst seed
    worst = runs[seed]
    training = worst.training
    eye_result, start = worst.eye_result, worst.start
    run_words = len(training.trace["word"])
    seed_folder = folder / f"seed{seed}"
    stat, sigma, jitter, _ = timing_margin(training, seed_folder / "open")
    centre = start.cursor_delay_s + eye_result.best_phase_s

    # settle is the worst over the seeds
    settles = {number: per_seed[f"seed{number}_settle_us"] for number in heights}
    slowest = max(settles, key=lambda number: (settles[number], -number))

    figures = {
        "eye_height_worst_mv": min(heights.values()) * 1e3,
        "eye_height_spread_mv": (max(heights.values()) - min(heights.values())) * 1e3,
        "worst_seed": seed,
        "seeds": len(heights),
        "settle_us": settles[slowest],
        "settled": int(all(runs[number].training.settle.settled for number in heights)),
        "settle_worst_seed": slowest,
        "failed_seeds": len(failed),
    }
    figures.update(per_seed)
    figures.update(odd_tap_eyes(training, seed_folder / "odd_taps"))
    worst_figures = {
        "run_words": run_words,
        "eye_height_mv": eye_result.height_v * 1e3,
        "eye_width_ui": eye_result.width_ui,
        "timing_margin_ui": stat.width_ui,
        "clock_jitter_ps": jitter * 1e12,
        "noise_mv": sigma * 1e3,
        "cursor_delay_ps": start.cursor_delay_s * 1e12,
        "eye_centre_ps": centre * 1e12,
        "clock_path_ps": start.clock_path_s * 1e12,
        "bench_clock_delay_ps": (centre - start.clock_path_s) * 1e12,
        "final_state": training.codes["state"],
        "loop_assertion_errors": training.assertion_errors,
    }
    for name in [f"weight{tap}" for tap in range(5)] + list(TRIM_NAMES) + ["dcode", "gcode", "dlev"]:
        worst_figures[name] = training.codes[name]
    figures.update(worst_figures)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(use.ru_utime + use.ru_stime for use in usage)

    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    np.savez_compressed(folder / "bathtub.npz", phases_s=stat.phases_s, error_rate=stat.error_rate,
                        width_ui=stat.width_ui, sigma_v=sigma, jitter_s=jitter, target=TARGET_BER,
                        corner=corner.name, seed=seed)
    for number, reason in failed.items():
        print(f"# seed {number} failed: {reason}")
    print_figures({name: figures[name] for name in figures if name not in worst_figures})
    print(f"# eye, timing and codes below are those of seed {seed}, the worst frozen eye "
          f"of {len(heights)}")
    print_figures(worst_figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, loop.ModelError, rtl.LogicError, ValueError, KeyError,
            FileNotFoundError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
