import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import logic_reset, rtl, spice
from loctapline.benches import model as model_bench
from loctapline.model import loop

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PARAMS = spice.ROOT / "model/params"
CHANNELS = {"channel_12db": "channels/tt_12db.txt", "channel_16db": "channels/tt_16db.txt"}
UI = 100e-12
PROCESSES = 3
SEED = 1

RUN_WORDS = 40000
SHORT_WORDS = 6000               # long enough for every first trim
STEP_WORD = 8192
DATA_STEP_WORD = 32768           # well inside DATA, with 7,232 words after it
END_READ_WORDS = 8              # a block end reaches the weight outputs 5 words later
SETTLE_LIMIT_WORDS = 31250
CLOCK_OFFSETS = {"clock_late": 12.5e-12, "clock_early": -12.5e-12}
PULSE_UI = 80
SHORT_SCHEDULE = {"adapt_words": 600, "adapt2_words": 300, "adapt3_words": 300}
TRIM_TOLERANCE = 2               # codes between the trims of a live and a quiet line

# The summing-node offset that the weights carry, at SHIFT_CODES: the extremes of either sign
# over the mismatch seeds of the slicer trim bench at the ss_hot codes that it was measured on.
# The codes are fixed here so that new trained weights do not move the stimulus.
SHIFT_CORNER = "ss_hot"
SHIFT_CODES = [-6, 5, 16, 1, -13]
WEIGHT_SHIFTS = {"shift_low": -26.1e-3, "shift_high": 43.4e-3}
WEIGHT_LIMIT = 23                # codes, on another channel or under the shift
SHIFT_TOLERANCE = 2              # codes from the unshifted run's weights in DATA

# Cases that fail on the design as it stands, each kept in the bench and printed as a miss with
# its reason (signoff/pending). A listed case that passes, or a listed name that no case has, is
# a failure, so the list cannot go stale.
LISTED_MISSES = {}

WEIGHT_END = 31
SLICER_ZERO = 21
SLICER_MAX = 42
SLICER_CODE_MAX = 127
CURSOR_TAP = 2

# states and fail causes of the sequencer
TRIM_SUM = 2
TRIM_EVEN = 3
ADAPT = 6
ADAPT2 = 8
RETRIM2 = 9
DATA = 10
ADAPT3 = 11
FAIL = 15
TRIM_STATES = (2, 3, 4, 5, 7, 9, 12)
ADAPT_STATES = (6, 8, 11)
CAUSE_SUM_RANGE = 1
CAUSE_EVEN_RANGE = 2

# LMS, its tracks and its freeze, as rx_pkg sets them
PIPELINE_WORDS = 8
BLOCK_WORDS = 64
AVERAGE_WORDS = 2048
TRACK_WORDS = 1024
TRACK_MUTE_MAX = 100             # words, four halvings and a check of 16 words each, with margin
ADAPT_WORDS = 6000
ADAPT2_WORDS = 8000
ADAPT3_WORDS = 4000
DLEV_RESET = 20
CURSOR_TARGET = rtl.package_constant("CURSOR_TARGET")
DLEV_USED_MIN = 8

# how far the offset of a failing calibration lies past the trim range
BEYOND_SUM_V = 0.030
BEYOND_SLICER_V = 0.015

# Slicer offsets of the midpoint runs. SA_EVEN sits above SA_ODD in the first and below it
# in the second, where SA_ERROR sets the top. The mean of the three misses the first midpoint
# by 6 mV and the midpoint of the data slicers alone misses the second by 10 mV, more than two
# codes each.
MIDPOINT_OFFSETS = {
    "c2_a": {"even": 0.032, "odd": -0.008, "error": -0.006},
    "c2_b": {"even": -0.024, "odd": 0.000, "error": 0.020},
}


class Case(NamedTuple):
    name: str
    figure: str
    value: float
    reasons: list                # empty when the case passed


class LoopResult(NamedTuple):
    trace: dict
    start: loop.StartUp
    assertion_errors: int
    log: str
    tracking: dict = None        # trace of the same run with LMS left running in DATA


# PARAMETER FILES

def parameter_files(folder=PARAMS, corners=CORNERS):
    """The committed parameter file of every corner; a missing or foreign one is an error."""
    folder = Path(folder)
    files = {}
    for corner in corners:
        path = folder / f"{corner}.txt"
        if not path.is_file():
            raise loop.ModelError(f"parameter file {path} is missing")
        recorded = loop.read_params(path).get("corner")
        if recorded != corner:
            raise loop.ModelError(f"{path} is for corner {recorded}, not {corner}")
        files[corner] = path
    return files


# TRIM ARITHMETIC

def null_code(trim_v, level_v):
    """First summing-node code whose trim reaches level_v, or the top code when none does.

    This is where the binary search ends: below it the slicer decides more zeros and asks
    for a higher code.
    """
    trim_v = np.asarray(trim_v, dtype=float)
    if trim_v.ndim != 1 or trim_v.size < 2 or not np.all(np.isfinite(trim_v)):
        raise ValueError("the trim table must be a finite list of two or more values")
    if np.any(np.diff(trim_v) < 0):
        raise ValueError("the trim table must not fall")
    if not np.isfinite(level_v):
        raise ValueError("the level must be finite")
    return int(min(np.searchsorted(trim_v, level_v, side="left"), trim_v.size - 1))


def muted_level(params):
    """Slicer input with the line muted and every weight at code 0, trim left out.

    Only the delay cells' DC offsets reach it, through the residual gm of code 0.
    """
    cell_gain = float(np.sum(params["dcell_iir_b"]) / np.sum(params["dcell_iir_a"]))
    code_zero_gm = float(params["tap_gm"][WEIGHT_END])
    line = 0.0
    current = 0.0
    for _ in range(4):
        line = cell_gain * float(np.interp(line, params["dcell_curve_in"], params["dcell_curve_out"]))
        current += code_zero_gm * float(np.interp(line, params["tap_curve_in"], params["tap_curve_out"]))
    return params["sum_rt_ohm"] * current


def sum_midpoint(sum_trim, thresholds, offsets, base_v=0.0):
    """strim that TRIM_SUM must reach, and the null code against each slicer.

    Each slicer sits at code 21 with its own added offset, and base_v is the slicer input
    apart from the trim (muted level and any summing-node offset). The result is the midpoint
    of the lowest and highest null, rounded down as the logic does.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size <= SLICER_ZERO:
        raise ValueError("the slicer threshold table is too short")
    if set(offsets) != {"even", "odd", "error"}:
        raise ValueError("offsets must name the even, odd and error slicers")
    nulls = {name: null_code(sum_trim, thresholds[SLICER_ZERO] + offset - base_v)
             for name, offset in offsets.items()}
    return (min(nulls.values()) + max(nulls.values())) // 2, nulls


# RIGHT SIGN OF THE ODD TAPS

def symbol_samples(t, pulse, t_cursor, ui=UI):
    """A pulse response at every symbol instant of its record; offsets in UI from the cursor."""
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.shape != pulse.shape or t.size < 2:
        raise ValueError("time and pulse must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and every value must be finite")
    if not t[0] <= t_cursor <= t[-1]:
        raise ValueError("the cursor instant lies outside the record")
    first = int(np.ceil((t[0] - t_cursor) / ui - 1e-9))
    last = int(np.floor((t[-1] - t_cursor) / ui + 1e-9))
    offsets = np.arange(first, last + 1)
    return offsets, np.interp(t_cursor + offsets * ui, t, pulse)


def odd_tap_reference(offsets, responses, weights):
    """Least-squares w1 and w3 with the even taps held at their trained codes.

    responses holds the slicer input per code of each tap (columns 0 to 4) at the symbol
    offsets. The target is the trained cursor amplitude at offset 0 and nothing elsewhere,
    so the result is the minimum-mean-square-error choice of the two fractionally spaced
    taps for independent equiprobable symbols.

    The even taps are held because a free fit of all five can ask for codes far outside
    +-31, and its odd taps then take signs that no reachable setting shares.
    """
    offsets = np.asarray(offsets)
    responses = np.asarray(responses, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if responses.ndim != 2 or responses.shape != (offsets.size, 5) or weights.shape != (5,):
        raise ValueError("responses must hold five taps at every offset, and weights five codes")
    if not (np.all(np.isfinite(responses)) and np.all(np.isfinite(weights))):
        raise ValueError("responses and weights must be finite")
    if np.count_nonzero(offsets == 0) != 1:
        raise ValueError("the offsets must hold the cursor exactly once")

    cursor = float((responses @ weights)[offsets == 0][0])
    target = np.where(offsets == 0, cursor, 0.0)
    even, odd = [0, 2, 4], [1, 3]
    residual = target - responses[:, even] @ weights[even]
    solution, *_ = np.linalg.lstsq(responses[:, odd], residual, rcond=None)
    return float(solution[0]), float(solution[1])


def sign_reasons(name, trained, reference):
    """Why a trained odd weight does not have the reference's sign; empty when it does."""
    if abs(reference) < 1.0:
        return [f"{name} reference {reference:.2f} is under one code, so its sign is not defined"]
    if trained == 0:
        return [f"{name} trained to zero"]
    if np.sign(trained) != np.sign(reference):
        return [f"{name} trained to {trained}, reference {reference:.2f} has the other sign"]
    return []


# WEIGHT SHIFT

def shift_offsets(trained, shift_v):
    """Summing-node offset a code of each tap that adds up to shift_v at the trained codes, each
    tap's share in proportion to the size of its weight."""
    trained = [int(code) for code in trained]
    total = sum(abs(code) for code in trained)
    if len(trained) != 5 or total == 0:
        raise ValueError(f"trained weights {trained} cannot carry a shift")
    return {f"weight_offset{tap}_v": shift_v * float(np.sign(code)) / total
            for tap, code in enumerate(trained)}


# FREEZE AT THE MEAN

def round_half_away(value):
    value = Fraction(value)
    magnitude = math.floor(abs(value) + Fraction(1, 2))
    return magnitude if value >= 0 else -magnitude


def expected_tracks(limit):
    """Tracks in an ADAPT of limit LMS words: one every TRACK_WORDS outside the means' words."""
    return max(0, (limit - AVERAGE_WORDS - 1) // TRACK_WORDS)


def track_runs(trace, state):
    """Start index and length of every muted stretch that lies wholly inside a state."""
    indices = np.flatnonzero(trace["state"] == state)
    if indices.size == 0:
        raise loop.ModelError(f"the trace never enters state {state}")
    first, last = int(indices[0]), int(indices[-1])
    muted = np.asarray(trace["mute"][first:last + 1]) == 1
    edges = np.diff(np.concatenate([[0], muted.astype(int), [0]]))
    rises, falls = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    return [(first + int(rise), int(fall - rise)) for rise, fall in zip(rises, falls)
            if rise > 0 and fall < muted.size]


def block_ends(trace, state, limit):
    """Every weight at each block end that LMS averages in the last AVERAGE_WORDS of a state.

    LMS runs from PIPELINE_WORDS into the state, in blocks of BLOCK_WORDS, and a weight moves
    only at a block's end. The state's count holds through each track and the PIPELINE_WORDS
    after it, so each track delays the later ends by its muted words and those. Each end is
    read END_READ_WORDS later, once the weight outputs have taken it through the LMS pipeline
    and before the next end or the freeze.
    """
    indices = np.flatnonzero(trace["state"] == state)
    if indices.size == 0:
        raise loop.ModelError(f"the trace never enters state {state}")
    first = int(indices[0])
    runs = track_runs(trace, state)
    ends = [end for end in range(PIPELINE_WORDS + BLOCK_WORDS - 1, limit, BLOCK_WORDS)
            if end >= limit - AVERAGE_WORDS]
    reads, delay, taken = [], 0, 0
    for end in ends:
        while taken < len(runs) and runs[taken][0] <= first + end + END_READ_WORDS + delay:
            delay += runs[taken][1] + PIPELINE_WORDS
            taken += 1
        reads.append(first + end + END_READ_WORDS + delay)
    if not ends or reads[-1] >= len(trace["state"]) or np.any(trace["state"][reads] != state):
        raise loop.ModelError(f"state {state} does not hold its {limit} words on the trace")
    return np.array([[int(trace[name][index]) for name in loop.WEIGHTS] for index in reads])


def mean_codes(ends, dlev=None, level=None):
    """Rounded means of the block ends, halves away from zero, scaled by level / dlev when given
    and held to +-31."""
    count = len(ends)
    scale = Fraction(1) if level is None else Fraction(level, dlev)
    return [max(-WEIGHT_END, min(WEIGHT_END, round_half_away(Fraction(int(total), count) * scale)))
            for total in np.sum(ends, axis=0)]


def level_from(ends, dlev, error_null):
    """The level that the logic sets from the cursor's block ends."""
    total = int(np.sum(ends[:, CURSOR_TAP]))
    if 2 * total < len(ends):
        raise loop.ModelError("the cursor's mean is at zero or below")
    level = round_half_away(Fraction(dlev * CURSOR_TARGET * len(ends), total))
    return max(DLEV_USED_MIN, min(SLICER_CODE_MAX - error_null, level))


# RUNS

def closed_loop(binary, params_file, folder, corner, step_v, words=RUN_WORDS, step_word=STEP_WORD,
                extra=None, track=False):
    dcode, gcode = model_bench.delay_codes(corner)
    trace, start, log = loop.run_loop(binary, params_file, folder, dcode, gcode, step_v, words=words,
                                      seed=SEED, step_word=step_word, extra=extra, track=track)
    if len(trace["word"]) != words:
        raise loop.ModelError(f"{folder}: the trace holds {len(trace['word'])} words, not {words}")
    if start.corner != corner.name:
        raise loop.ModelError(f"{folder}: the model ran corner {start.corner}, not {corner.name}")
    return LoopResult(trace, start, loop.assertion_errors(log), log)


def tap_responses(binary, params_file, folder, step_v):
    """Slicer input per code of each tap alone at code +31, at the symbol instants."""
    columns = []
    offsets = None
    for tap in range(5):
        codes = {f"weight{k}": WEIGHT_END if k == tap else 0 for k in range(5)}
        codes.update(strim=32, etrim=SLICER_ZERO, otrim=SLICER_ZERO, rtrim=SLICER_ZERO)
        t, v, start = loop.run_open(binary, params_file, folder, codes, PULSE_UI, f"tap{tap}",
                                    pattern="pulse", supply_step_v=step_v)
        rest = loop.rest_level(t, v, start)
        t_cursor = model_bench.IDLE_UI * UI + start.cursor_delay_s
        tap_offsets, samples = symbol_samples(t, v - rest, t_cursor)
        if offsets is not None and not np.array_equal(offsets, tap_offsets):
            raise loop.ModelError(f"tap {tap}: its record does not match the other taps'")
        offsets = tap_offsets
        columns.append(samples / WEIGHT_END)
    return offsets, np.column_stack(columns)


# JUDGING

def data_reasons(result):
    trace = result.trace
    reasons = []
    if not np.any(trace["state"] == DATA) or trace["state"][-1] != DATA:
        reasons.append(f"ends in state {trace['state'][-1]}, not DATA")
    if trace["prbs_errors"][-1] != 0:
        reasons.append(f"{trace['prbs_errors'][-1]} PRBS errors")
    return reasons


def training_reasons(result, run_words=RUN_WORDS):
    """What stops a run from counting as trained: DATA, errors, settling, rails, assertions."""
    trace = result.trace
    reasons = data_reasons(result)
    if result.tracking is None:
        raise loop.ModelError("settling needs the tracking run beside the run")
    settle = loop.settle(trace, result.tracking)
    if not settle.settled or settle.word > SETTLE_LIMIT_WORDS:
        reasons.append(f"settle time {loop.settle_us(settle, run_words):.1f} us, above 50 us")
    in_data = trace["state"] == DATA
    for name in loop.WEIGHTS:
        railed = int(np.count_nonzero(in_data & (np.abs(trace[name]) >= WEIGHT_END)))
        if railed:
            reasons.append(f"{name} at a range end for {railed} words in DATA")
    if result.assertion_errors:
        reasons.append(f"{result.assertion_errors} assertion errors")
    return reasons, settle


def judge_corner(name, result):
    reasons, settle = training_reasons(result)
    return Case(name, "settle_us", loop.settle_us(settle, RUN_WORDS), reasons)


def judge_fail(name, result, cause, state):
    """A calibration that must end in FAIL with this cause, raised in this state."""
    trace = result.trace
    reasons = []
    failed = np.flatnonzero(trace["state"] == FAIL)
    if failed.size == 0 or trace["state"][-1] != FAIL:
        reasons.append(f"ends in state {trace['state'][-1]}, not FAIL")
    elif failed[0] == 0:
        reasons.append("FAIL from the first word")
    else:
        before = int(trace["state"][failed[0] - 1])
        if before != state:
            reasons.append(f"failed in state {before}, not {state}")
    if trace["cause"][-1] != cause:
        reasons.append(f"fail cause {trace['cause'][-1]}, not {cause}")
    if f"loop_top: FAIL with cause {cause} " not in result.log:
        reasons.append(f"the harness did not assert FAIL with cause {cause}")
    return Case(name, "fail_cause", int(trace["cause"][-1]), reasons)


def judge_clock_offset(name, result):
    reasons, _ = training_reasons(result)
    trace = result.trace
    final = {tap: int(trace[f"w{tap}"][-1]) for tap in range(5)}
    if final[CURSOR_TAP] <= 0 or any(abs(final[tap]) > final[CURSOR_TAP] for tap in final):
        reasons.append(f"the cursor left tap 2 (weights {list(final.values())})")
    return Case(name, "prbs_errors", int(trace["prbs_errors"][-1]), reasons)


def judge_supply_step(name, result, step_word):
    """A step in DATA: the link stays in DATA without errors and every code is held."""
    trace = result.trace
    reasons = []
    index = int(np.searchsorted(trace["word"], step_word))
    if index >= len(trace["word"]) or trace["word"][index] != step_word:
        raise loop.ModelError(f"{name}: the trace does not reach word {step_word}")
    after = slice(index, None)
    errors = int(trace["prbs_errors"][-1] - trace["prbs_errors"][index])
    if np.any(trace["state"][after] != DATA):
        reasons.append("not in DATA from the step to the end")
    elif errors:
        reasons.append(f"{errors} PRBS errors after the step")
    for column in loop.WEIGHTS + ["strim", "etrim", "otrim", "rtrim"]:
        moved = np.unique(trace[column][after])
        if moved.size != 1:
            reasons.append(f"{column} moved after the step ({moved.min()} to {moved.max()})")
    if result.assertion_errors:
        reasons.append(f"{result.assertion_errors} assertion errors")
    return Case(name, "prbs_errors_after_step", errors, reasons)


def judge_odd_taps(result, offsets, responses):
    settle = loop.settle(result.trace, result.tracking)
    trained = [settle.final[name] for name in loop.WEIGHTS]
    reference = odd_tap_reference(offsets, responses, trained)
    untrained = [] if result.trace["state"][-1] == DATA else ["the tt run did not end in DATA"]
    cases = []
    for tap, value in zip((1, 3), reference):
        name = f"w{tap}"
        reasons = untrained + sign_reasons(name, trained[tap], value)
        cases.append(Case(f"c1_{name}", "code", trained[tap], reasons))
    return cases, reference


def judge_midpoint(name, result, expected):
    trace = result.trace
    entered = np.flatnonzero(trace["state"] == TRIM_EVEN)
    if entered.size == 0:
        error = int(trace["strim"][-1]) - expected
        return Case(name, "strim_error_codes", error, ["TRIM_EVEN never reached"])
    error = int(trace["strim"][entered[0]]) - expected
    reasons = [f"strim {expected + error}, midpoint {expected}"] if abs(error) > 1 else []
    return Case(name, "strim_error_codes", error, reasons)


def judge_short_schedule(name, result, run_words=RUN_WORDS):
    """A schedule too short to converge reaches DATA and must not read as settled."""
    reasons = [] if result.trace["state"][-1] == DATA else [
        f"ends in state {result.trace['state'][-1]}, not DATA"]
    settle = loop.settle(result.trace, result.tracking)
    if settle.settled:
        reasons.append(f"reads settled at {loop.settle_us(settle, run_words):.2f} us")
    return Case(name, "settle_us", loop.settle_us(settle, run_words), reasons), settle


def judge_bounded(name, result):
    """DATA without PRBS errors and every weight inside WEIGHT_LIMIT codes throughout DATA. The
    figure is the largest weight in DATA, or in the whole run when DATA was never reached."""
    reasons = data_reasons(result)
    in_data = result.trace["state"] == DATA
    where = "in DATA"
    if not np.any(in_data):
        in_data = np.ones(in_data.shape, dtype=bool)
        where = "in the run"
    largest = max(int(np.max(np.abs(result.trace[column][in_data]))) for column in loop.WEIGHTS)
    if largest > WEIGHT_LIMIT:
        reasons.append(f"a weight reaches {largest} codes {where}, past {WEIGHT_LIMIT}")
    if result.assertion_errors:
        reasons.append(f"{result.assertion_errors} assertion errors")
    return Case(name, "largest_weight", largest, reasons)


def judge_shift(name, result, unshifted):
    """As judge_bounded, with every weight in DATA within SHIFT_TOLERANCE codes of the run
    without the shift."""
    case = judge_bounded(name, result)
    reasons = list(case.reasons)
    found = [int(result.trace[column][-1]) for column in loop.WEIGHTS]
    wanted = [int(unshifted.trace[column][-1]) for column in loop.WEIGHTS]
    apart = max(abs(a - b) for a, b in zip(found, wanted))
    if apart > SHIFT_TOLERANCE:
        reasons.append(f"weights {found} with the shift, {wanted} without it")
    return case._replace(reasons=reasons)


def judge_frozen_mean(name, result):
    """ADAPT2's freeze and DATA's weights against the means of their block ends on the trace.

    The end of ADAPT2 sets the level from the cursor's block ends and scales every mean by
    level / DLEV, and RETRIM2 holds the result. DATA holds the plain means of ADAPT3.
    """
    trace = result.trace
    reasons = []
    try:
        ends = block_ends(trace, ADAPT2, ADAPT2_WORDS)
        error_null = int(trace["rtrim"][np.flatnonzero(trace["state"] == ADAPT2)[0]]) - DLEV_RESET
        level = level_from(ends, DLEV_RESET, error_null)
        expected = {"ADAPT2": mean_codes(ends, DLEV_RESET, level),
                    "ADAPT3": mean_codes(block_ends(trace, ADAPT3, ADAPT3_WORDS))}
        for holder in (RETRIM2, DATA):
            if not np.any(trace["state"] == holder):
                raise loop.ModelError(f"the trace never enters state {holder}")
    except loop.ModelError as error:
        return Case(name, "mismatched_codes", len(loop.WEIGHTS) + 1, [str(error)]), 0
    held = {}
    for state, holder in (("ADAPT2", RETRIM2), ("ADAPT3", DATA)):
        index = int(np.flatnonzero(trace["state"] == holder)[0]) + 4
        held[state] = [int(trace[column][index]) for column in loop.WEIGHTS]
    misses = 0
    for state in expected:
        for tap, (found, wanted) in enumerate(zip(held[state], expected[state])):
            if found != wanted:
                misses += 1
                reasons.append(f"w{tap} frozen at {found} after {state}, its block ends give {wanted}")
    found_level = int(trace["level"][np.flatnonzero(trace["state"] == RETRIM2)[-1]])
    if found_level != level:
        misses += 1
        reasons.append(f"level used {found_level}, ADAPT2's cursor gives {level}")
    return Case(name, "mismatched_codes", misses, reasons), level


def judge_live_trims(name, live, quiet, tracks=None):
    """Trims with the far end sending: mute in every trim state, out of it in DATA and in ADAPT
    but for its tracks, and the first trims within TRIM_TOLERANCE of those with the far end
    quiet."""
    reasons = []
    trace = live.trace
    state, mute = trace["state"], trace["mute"]
    # the mute output leaves one register stage after the state
    steady = np.concatenate([[False, False], (state[2:] == state[1:-1]) & (state[1:-1] == state[:-2])])
    trimming = np.isin(state, TRIM_STATES) & steady
    running = (state == DATA) & steady
    if not np.all(mute[trimming] == 1):
        reasons.append(f"unmuted for {int(np.count_nonzero(mute[trimming] != 1))} words of trims")
    if not np.all(mute[running] == 0):
        reasons.append(f"muted for {int(np.count_nonzero(mute[running] != 0))} words of DATA")
    if tracks is None:
        tracks = {adapt: expected_tracks(words)
                  for adapt, words in zip(ADAPT_STATES, (ADAPT_WORDS, ADAPT2_WORDS, ADAPT3_WORDS))}
    for adapt, count in tracks.items():
        try:
            runs = track_runs(trace, adapt)
        except loop.ModelError as error:
            reasons.append(str(error))
            continue
        if len(runs) != count:
            reasons.append(f"{len(runs)} muted stretches in state {adapt}, not its {count} tracks")
        longest = max((length for _, length in runs), default=0)
        if longest > TRACK_MUTE_MAX:
            reasons.append(f"a track of state {adapt} mutes for {longest} words")
    reasons += data_reasons(live)

    largest = 0
    entries = []
    for result in (live, quiet):
        entered = np.flatnonzero(result.trace["state"] == ADAPT)
        entries.append(None if entered.size == 0 else
                       [int(result.trace[column][entered[0]]) for column in ("strim", "etrim", "otrim", "rtrim")])
    if None in entries:
        reasons.append("a run never reached ADAPT")
    else:
        largest = max(abs(a - b) for a, b in zip(*entries))
        if largest > TRIM_TOLERANCE:
            reasons.append(f"trims {entries[0]} with the line live, {entries[1]} with it quiet")
    return Case(name, "trim_difference_codes", largest, reasons)


# BENCH

def offsets_past_range(params):
    """Summing-node offset past the bottom of strim, and slicer offsets past SA_EVEN's top."""
    threshold = params["sa_threshold"]
    base = muted_level(params)
    sum_offset = threshold[SLICER_ZERO] - base - params["sum_trim"][0] + BEYOND_SUM_V
    slicer_offset = threshold[SLICER_MAX] - threshold[SLICER_ZERO] + BEYOND_SLICER_V

    # The summing node must still reach both slicers, so that the failure falls in TRIM_EVEN.
    low = null_code(params["sum_trim"], threshold[SLICER_ZERO] - slicer_offset - base)
    high = null_code(params["sum_trim"], threshold[SLICER_ZERO] + slicer_offset - base)
    if low == 0 or high == len(params["sum_trim"]) - 1:
        raise loop.ModelError(f"strim cannot null slicer offsets of +-{slicer_offset * 1e3:.0f} mV")
    return sum_offset, slicer_offset


def run_bench(folder, params_folder=PARAMS):
    folder = Path(folder).resolve()
    files = parameter_files(params_folder)
    channel_files = {name: Path(params_folder) / path for name, path in CHANNELS.items()}
    for name, path in channel_files.items():
        if loop.read_params(path).get("corner") != "tt":
            raise loop.ModelError(f"{path} is not a tt parameter file")
    params = {name: loop.read_params(path) for name, path in files.items()}
    corners = {name: spice.corner_named(name) for name in CORNERS}
    steps = {name: model_bench.supply_step(corners[name]) for name in CORNERS}
    tt, tt_file, tt_step = corners["tt"], files["tt"], steps["tt"]
    sum_offset, slicer_offset = offsets_past_range(params["tt"])
    shifted = corners[SHIFT_CORNER]

    pool = ThreadPoolExecutor(max_workers=PROCESSES)
    try:
        reset = pool.submit(logic_reset.run, folder / "reset")
        binary = loop.build(folder / "build")

        runs, tracking = {}, {}

        def submit(name, params_file, corner, step_v, tracked=False, **settings):
            runs[name] = pool.submit(closed_loop, binary, params_file, folder / name, corner,
                                     step_v, **settings)
            if tracked:
                tracking[name] = pool.submit(closed_loop, binary, params_file,
                                             folder / f"{name}_tracking", corner, step_v,
                                             track=True, **settings)

        for name in CORNERS:
            submit(name, files[name], corners[name], steps[name], tracked=True)
        for name, offset in CLOCK_OFFSETS.items():
            submit(name, tt_file, tt, tt_step, tracked=True, extra={"clock_offset_s": offset})
        submit("short_schedule", tt_file, tt, tt_step, tracked=True, extra=SHORT_SCHEDULE)
        submit("supply_step", tt_file, tt, tt_step, step_word=DATA_STEP_WORD)
        for name, shift in WEIGHT_SHIFTS.items():
            submit(name, files[SHIFT_CORNER], shifted, steps[SHIFT_CORNER],
                   extra=shift_offsets(SHIFT_CODES, shift))
        for name, path in channel_files.items():
            submit(name, path, tt, tt_step)
        submit("quiet_line", tt_file, tt, 0.0, words=SHORT_WORDS, extra={"pattern": "pulse"})
        submit("sum_range", tt_file, tt, 0.0, words=SHORT_WORDS, extra={"offset_sum_v": sum_offset})
        submit("even_range", tt_file, tt, 0.0, words=SHORT_WORDS,
               extra={"offset_even_v": slicer_offset, "offset_odd_v": -slicer_offset})
        for name, offsets in MIDPOINT_OFFSETS.items():
            submit(name, tt_file, tt, 0.0, words=SHORT_WORDS,
                   extra={f"offset_{slicer}_v": value for slicer, value in offsets.items()})
        pulses = pool.submit(tap_responses, binary, tt_file, folder / "pulses", tt_step)

        results = {}
        for name, future in runs.items():
            result = future.result()
            if name in tracking:
                twin = tracking[name].result()
                result = result._replace(tracking=twin.trace,
                                         assertion_errors=result.assertion_errors
                                         + twin.assertion_errors)
            results[name] = result
        offsets, responses = pulses.result()
        reset_figures = reset.result()
    finally:
        pool.shutdown(cancel_futures=True)

    # Every expectation is judged from the trace and from the harness's own assertions.
    cases = [judge_corner(name, results[name]) for name in CORNERS]
    cases.append(judge_fail("sum_range", results["sum_range"], CAUSE_SUM_RANGE, TRIM_SUM))
    cases.append(judge_fail("even_range", results["even_range"], CAUSE_EVEN_RANGE, TRIM_EVEN))
    cases.extend(judge_clock_offset(name, results[name]) for name in CLOCK_OFFSETS)
    cases.append(judge_supply_step("supply_step", results["supply_step"], DATA_STEP_WORD))
    odd_cases, reference = judge_odd_taps(results["tt"], offsets, responses)
    cases.extend(odd_cases)

    base = muted_level(params["tt"])
    expected = {}
    for name, slicer_offsets in MIDPOINT_OFFSETS.items():
        expected[name], _ = sum_midpoint(params["tt"]["sum_trim"], params["tt"]["sa_threshold"],
                                         slicer_offsets, base)
        cases.append(judge_midpoint(name, results[name], expected[name]))

    short, short_settle = judge_short_schedule("short_schedule", results["short_schedule"])
    cases.append(short)
    cases.extend(judge_shift(name, results[name], results[SHIFT_CORNER]) for name in WEIGHT_SHIFTS)
    cases.extend(judge_bounded(name, results[name]) for name in CHANNELS)
    frozen, level = judge_frozen_mean("frozen_mean", results["tt"])
    cases.append(frozen)
    cases.append(judge_live_trims("live_trims", results["tt"], results["quiet_line"]))

    notes = {"c1_w1_reference": reference[0], "c1_w3_reference": reference[1],
             "c2_a_midpoint": expected["c2_a"], "c2_b_midpoint": expected["c2_b"],
             "sum_range_offset_mv": sum_offset * 1e3, "even_range_offset_mv": slicer_offset * 1e3,
             "frozen_mean_level": level}
    for column, offset in short_settle.frozen_offset.items():
        notes[f"short_schedule_frozen_{column}_off"] = offset
    for name in CORNERS + list(WEIGHT_SHIFTS) + list(CHANNELS):
        notes[f"{name}_dlev_used"] = int(results[name].trace["level"][-1])
        for column in loop.WEIGHTS:
            notes[f"{name}_{column}"] = int(results[name].trace[column][-1])
    return cases, reset_figures["reset_unknown_outputs"], notes


def report(cases, reset_unknown, notes, listed=LISTED_MISSES):
    names = {case.name for case in cases}
    failed = [case for case in cases if case.reasons and case.name not in listed]
    missed = [case for case in cases if case.reasons and case.name in listed]
    stale = [f"case {case.name} is listed as a miss but passes" for case in cases
             if not case.reasons and case.name in listed]
    stale += [f"listed miss {name} names no case" for name in listed if name not in names]
    lines = [f"cases = {len(cases)}",
             f"failures = {len(failed) + len(stale)}",
             f"listed_misses = {len(missed)}",
             f"reset_unknown_outputs = {reset_unknown}"]
    for case in cases:
        value = f"{case.value:.4g}" if isinstance(case.value, float) else f"{case.value}"
        lines.append(f"case_{case.name}_{case.figure} = {value}")
    for name, value in notes.items():
        lines.append(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for case in failed:
        lines.append(f"case {case.name} failed: {'; '.join(case.reasons)}")
    lines += stale
    for case in missed:
        lines.append(f"case {case.name} missed, listed ({listed[case.name]}): "
                     f"{'; '.join(case.reasons)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop logic bench on the model of every corner")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR or build/runs/logic_bench)")
    parser.add_argument("--params", default=str(PARAMS), help="folder of the corners' parameter files")
    args = parser.parse_args(argv)

    folder = Path(args.folder) if args.folder else rtl.run_folder("logic_bench")
    cases, reset_unknown, notes = run_bench(folder, args.params)
    lines = report(cases, reset_unknown, notes)
    (folder / "cases.json").write_text(json.dumps(
        [{"name": case.name, "figure": case.figure, "value": case.value, "reasons": case.reasons}
         for case in cases], indent=1))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, loop.ModelError, rtl.LogicError, ValueError, KeyError,
            OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
