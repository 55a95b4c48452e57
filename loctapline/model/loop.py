import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import rtl
from loctapline.model import params

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
BLOCKS = ["rx_params.sv", "rx_driver.sv", "rx_channel.sv", "rx_term.sv", "rx_dcell.sv",
          "rx_tap.sv", "rx_sumnode.sv", "rx_slicer.sv", "rx_deser.sv", "rx_model.sv"]
WORD_S = 1.6e-9                  # one 16-bit word at 625 MHz
TRACE_COLUMNS = ["word", "state", "cause", "w0", "w1", "w2", "w3", "w4", "strim", "etrim",
                 "otrim", "rtrim", "prbs_errors", "mute", "level"]
WEIGHTS = ["w0", "w1", "w2", "w3", "w4"]
DATA_STATE = 10
TAIL_WORDS = 5000                # the final value is the mode over this many last words
BAND = 2                         # codes a settled weight may move
REST_FROM_S = 0.2e-9
REST_TOLERANCE_V = 1e-6             # four decades below the smallest pulse measured


class ModelError(RuntimeError):
    pass


# BUILD AND RUN

def model_sources():
    paths = [MODEL / name for name in BLOCKS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    return paths


def build(folder, top="loop_top"):
    """A Verilator binary of the harness with the model and the logic."""
    files = rtl.sources() + model_sources() + [MODEL / f"{top}.sv"]
    try:
        return rtl.verilator(top, files, Path(folder).resolve(), timescale="1ps/1fs",
                             flags=["-Wno-ZERODLY"])
    except rtl.LogicError as error:
        raise ModelError(str(error)) from None


def simulate(binary, folder, plusargs, extra=()):
    """Run the harness; its output."""
    arguments = [f"+{key}={value}" for key, value in plusargs.items()] + list(extra)
    result = rtl.run([binary, *arguments], folder, f"{Path(binary).name}.log")
    try:
        rtl.checked(result, Path(binary).name)
    except rtl.LogicError as error:
        raise ModelError(str(error)) from None
    log = result.stdout + result.stderr
    if "$finish" not in log:
        raise ModelError(f"{Path(binary).name} ended without $finish")
    return log


class StartUp(NamedTuple):
    corner: str
    cursor_delay_s: float        # symbol launch to the chosen sampling instant, T line included
    clock_path_s: float
    bench_clock_s: float


def start_up(log):
    match = re.search(r"^rx_model: corner (\S+) cursor_delay_s (\S+) clock_path_s (\S+) "
                      r"bench_clock_s (\S+)\s*$", log, re.M)
    if not match:
        raise ModelError("the model's start-up line is missing from the log")
    try:
        values = [float(value) for value in match.groups()[1:]]
    except ValueError:
        raise ModelError(f"garbled start-up line: {match.group(0)!r}") from None
    return StartUp(match.group(1), *values)


def assertion_errors(log):
    """Immediate assertions that failed; the harness runs on past them."""
    return len(re.findall(r"^.*%Error: .*Assertion failed.*$", log, re.M))


# TRACE

def read_trace(path):
    """The closed-loop trace as integer columns by name; any damage is an error."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"{path} is missing or empty")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    missing = [name for name in TRACE_COLUMNS if name not in header]
    if missing:
        raise ModelError(f"{path}: columns missing: {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header) or not all(re.fullmatch(r"-?[0-9]+", f) for f in fields):
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        rows.append([int(f) for f in fields])
    if not rows:
        raise ModelError(f"{path} holds no words")
    data = np.array(rows, dtype=np.int64)
    trace = {name: data[:, header.index(name)] for name in header}
    if np.any(np.diff(trace["word"]) != 1):
        raise ModelError(f"{path}: words are not consecutive")
    return trace


# SETTLING

class Settle(NamedTuple):
    settled: bool
    word: int                    # first word from which every condition holds
    final: dict                  # final code of each weight, from the tracking run
    last_unsettled: dict         # latest tracking word outside the band, per weight (0 if none)
    frozen_offset: dict = None   # frozen code of the product run less the final code


def final_code(values):
    """The mode; a tie goes to the value held at the end."""
    codes, counts = np.unique(values, return_counts=True)
    tied = codes[counts == counts.max()]
    if len(tied) == 1:
        return int(tied[0])
    for value in values[::-1]:
        if value in tied:
            return int(value)
    raise AssertionError("unreachable")


def _first_word_after(words, bad):
    """The first word after the last one flagged bad, or the first word when none is."""
    if not np.any(bad):
        return int(words[0])
    return int(words[np.flatnonzero(bad)[-1]]) + 1


def settle(product, tracking, tail=TAIL_WORDS, band=BAND):
    """Settling of LMS from a product run and a tracking run of the same seed.

    The final value of each weight is the mode of the tracking run's tail, where LMS still
    runs in DATA. The loop has settled from the first word after which every tracking weight
    stays within band of its final value while the product run is in DATA with its PRBS error
    count still. The product run's frozen weights must also lie within band of the final
    values, so a schedule that freezes LMS too early never reads as settled.
    """
    for trace, run in ((product, "product"), (tracking, "tracking")):
        for name in ["word", "state", "prbs_errors"] + WEIGHTS:
            if name not in trace:
                raise ModelError(f"the {run} trace has no column {name}")
    words = product["word"]
    if not np.array_equal(words, tracking["word"]):
        raise ModelError("the product and tracking traces do not cover the same words")
    if len(words) <= tail:
        raise ModelError(f"the trace holds {len(words)} words, not more than the {tail} of its tail")

    final = {}
    latest = {}
    frozen = {}
    candidates = []
    for name in WEIGHTS:
        values = tracking[name]
        final[name] = final_code(values[-tail:])
        outside = np.abs(values - final[name]) > band
        latest[name] = int(words[np.flatnonzero(outside)[-1]]) if np.any(outside) else 0
        candidates.append(_first_word_after(words, outside))
        frozen[name] = int(product[name][-1]) - final[name]

    candidates.append(_first_word_after(words, product["state"] != DATA_STATE))
    rises = np.concatenate([[False], np.diff(product["prbs_errors"]) > 0])
    candidates.append(_first_word_after(words, rises))

    word = max(candidates)
    settled = (word <= int(words[-1]) and product["state"][-1] == DATA_STATE
               and tracking["state"][-1] == DATA_STATE
               and all(abs(offset) <= band for offset in frozen.values()))
    return Settle(bool(settled), word, final, latest, frozen)


def settle_us(result, run_words):
    """Settle time in us; a run that never settles reads as its whole length plus one word."""
    word = result.word if result.settled else run_words + 1
    return word * WORD_S * 1e6


# PARAMETER FILE

def read_params(path):
    """A model parameter file, checked against the model's own list of names and counts."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        values = params.read(path)
    except params.ParameterError as error:
        raise ModelError(f"{path}: {error}") from None
    return {name: np.array(value) if isinstance(value, list) else value
            for name, value in values.items()}


# CLOSED LOOP AND OPEN-LOOP RUNS

def run_loop(binary, params_file, folder, dcode, gcode, supply_step_v, words=40000, seed=1,
             step_word=8192, dlev=None, extra=None, track=False):
    """Train the logic on the model; the trace, the model's start-up figures and the log.

    DLEV keeps its reset value unless dlev is given, and track leaves LMS running in DATA.
    extra holds further plusargs of the model by name (offset_sum_v, clock_offset_s).
    """
    folder = Path(folder)
    trace_path = folder / "trace.txt"
    if trace_path.exists():
        trace_path.unlink()
    plusargs = {"params": Path(params_file).resolve(), "trace": trace_path.resolve(),
                "dcode": dcode, "gcode": gcode, "words": words, "seed": seed,
                "supply_step_word": step_word, "supply_step_v": f"{supply_step_v:.6g}"}
    if dlev is not None:
        plusargs["dlev"] = dlev
    if track:
        plusargs["track"] = 1
    for key, value in (extra or {}).items():
        if key in plusargs or key == "mode":
            raise ModelError(f"plusarg {key} is set by run_loop itself")
        plusargs[key] = f"{value:.6g}" if isinstance(value, float) else value

    # A failed loop check is counted, not fatal, so the run still reports how far it got.
    log = simulate(binary, folder, dict(plusargs, mode="loop"), ["+verilator+error+limit+1000000"])
    return read_trace(trace_path), start_up(log), log


def trained_codes(trace):
    """Codes at the end of the run, weights signed."""
    codes = {f"weight{k}": int(trace[f"w{k}"][-1]) for k in range(5)}
    codes.update({name: int(trace[name][-1]) for name in ("strim", "etrim", "otrim", "rtrim")})
    codes["state"] = int(trace["state"][-1])
    return codes


def rest_level(t, v, start):
    """The slicer input before a pulse arrives, which must be flat.

    The model's summing node and taps start from zero and settle in under 100 ps, so the
    first REST_FROM_S of a run is left out.
    """
    quiet = v[(t >= REST_FROM_S) & (t < 0.5 * start.cursor_delay_s)]
    if quiet.size == 0 or np.ptp(quiet) > REST_TOLERANCE_V:
        raise ModelError("the slicer input is not at rest before the pulse arrives")
    return float(quiet[0])


def run_open(binary, params_file, folder, codes, ui_count, name, pattern="prbs", noise=False,
             supply_step_v=0.0):
    """The model at fixed codes from its operating point; time and slicer input a sample."""
    folder = Path(folder)
    wave = folder / f"{name}.txt"
    if wave.exists():
        wave.unlink()
    plusargs = {"mode": "open", "params": Path(params_file).resolve(), "wave": wave.resolve(), "ui": ui_count,
                "pattern": pattern, "noise": int(noise), "settled": 1}
    for k in range(5):
        plusargs[f"w{k}"] = codes[f"weight{k}"]
    for key in ("strim", "etrim", "otrim", "rtrim"):
        plusargs[key] = codes[key]
    if supply_step_v:
        plusargs["supply_step_word"] = 0
        plusargs["supply_step_v"] = f"{supply_step_v:.6g}"
    log = simulate(binary, folder / name, plusargs)
    if not wave.is_file():
        raise ModelError(f"{wave} was not written")
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] != 2 or len(data) < ui_count or not np.all(np.isfinite(data)):
        raise ModelError(f"{wave} is not a complete waveform")
    return data[:, 0], data[:, 1], start_up(log)
