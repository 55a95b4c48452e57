import argparse
import copy
import json
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loctapline import mismatch, spice
from loctapline.benches import clock_path, delay_cell, deser, taps
from loctapline.benches import term as term_bench
from loctapline.benches.code_sweep import GainWindowError, Search, sweep
from loctapline.margins import MarginError, commit_name
from loctapline.model import fits
from loctapline.model import measure as blocks

# CORNERS
# The specification's ranges also allow slow transistors with fast passives and the other way
# round. These crossings are not locked corners, so they live here and not in the limits file.
CROSSINGS = {
    "X1": {"process": "ss", "vdd": 0.735, "temp": 0.0, "rscale": 1.15, "cscale": 1.10},
    "X2": {"process": "ff", "vdd": 0.665, "temp": 100.0, "rscale": 0.85, "cscale": 0.90},
    "X3": {"process": "ss", "vdd": 0.665, "temp": 100.0, "rscale": 0.85, "cscale": 0.90},
    "X4": {"process": "ff", "vdd": 0.735, "temp": 0.0, "rscale": 1.15, "cscale": 1.10},
}

BENCHES = spice.ROOT / "benches"
CODES = spice.ROOT / "data" / "crossing_codes.json"
DOC = spice.ROOT / "doc" / "crossings.rst"
COMMAND = "make crossings"
SWEEP_COMMAND = "python3 -m loctapline.crossings --sweep-codes"
SIMULATIONS = 3
SEED = spice.SEED

SUPPLY_STEP = blocks.SUPPLY_STEP
RETURN_LOSS_OHM = 100.0
RETURN_LOSS_HZ = (1e9, 5e9)
VBD_VDD_FRACTION = 0.25        # the V/R reference: 0.25 VDD across Rv
VBD_RV_OHM = 7.0e3             # Rv before rscale
TRIM_TOP = 63
THRESHOLD_TOP = 127

RT_CROSSING = "X3"
RT_REFERENCE = "ss_hot"
RT_WINDOW = 0.25

# deck, leaf cells; the longest decks come first so that they start first, and the summing
# node comes before the slicer, which waits for its output common mode
DECKS = {
    "clock": blocks.CELLS["clock"],
    "tap": blocks.CELLS["tap"],
    "deser": ["deser"],
    "front": blocks.CELLS["front"],
    "sumnode": blocks.CELLS["sumnode"],
    "slicer": blocks.CELLS["slicer"],
    "dcell": blocks.CELLS["dcell"],
    "term": term_bench.CELLS,
    "bias": ["bias"],
}
CODED = ["dcell", "front", "term"]         # decks that run the delay cells at their codes


class CrossingError(RuntimeError):
    pass


def corner_names():
    return list(spice.corner_table()) + list(CROSSINGS)


def corner(name):
    """A locked corner from the limits file, or a crossing, on the built leaf netlists."""
    if name in CROSSINGS:
        return spice.Corner(name=name, wire_scale=1.0, **CROSSINGS[name])
    return spice.corner_named(name)


def delay_codes(name):
    """dcode and gcode of a corner: recorded by the code sweep, or by --sweep-codes at a crossing."""
    path, target = (CODES, "crossing-codes") if name in CROSSINGS else (blocks.CODES, "code-sweep")
    if not path.exists():
        raise CrossingError(f"{path} is missing: run make {target}")
    return blocks.recorded_codes(name, path)


# MEASUREMENTS

def _sweep(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or response.shape != freq.shape or freq.size < 3:
        raise ValueError("the sweep is too short or its columns differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("the sweep holds values that are not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("the sweep's frequencies are not positive and rising")
    return freq, response


def impedance_at(freq, impedance, at):
    """Complex impedance at one frequency, interpolated on a log axis of frequency."""
    freq, impedance = _sweep(freq, impedance)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    axis = np.log(freq)
    return complex(np.interp(np.log(at), axis, impedance.real),
                   np.interp(np.log(at), axis, impedance.imag))


def return_loss_db(freq, impedance, at, reference=RETURN_LOSS_OHM):
    """Reflection against the reference resistance, in dB, negative for a good match."""
    z = impedance_at(freq, impedance, at)
    return float(20 * np.log10(abs((z - reference) / (z + reference))))


def bandwidth_hz(freq, response):
    """First frequency where the magnitude falls 3 dB below that of the sweep's first point."""
    freq, response = _sweep(freq, response)
    magnitude = np.abs(response)
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if magnitude[0] == 0 or not len(below):
        raise ValueError("the response never falls 3 dB inside the sweep")
    k = below[0]
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(freq[k - 1]) + fraction * (np.log(freq[k]) - np.log(freq[k - 1]))))


def steps_mv(table, top):
    """Mean and least step of a code table (V), both in mV; the mean runs end to end."""
    table = np.asarray(table, dtype=float)
    if table.shape != (top + 1,) or not np.all(np.isfinite(table)):
        raise ValueError(f"the table does not hold {top + 1} finite codes")
    return abs(table[-1] - table[0]) / top * 1e3, float(np.min(np.abs(np.diff(table)))) * 1e3


# RUNS

def leaf_netlist(cells, path):
    try:
        text = mismatch.library_text(spice.Corner(), cells)
    except mismatch.MismatchError as error:
        raise CrossingError(str(error)) from None
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def bench_corner(base, deck, folder):
    """The corner with a header and leaf netlist as signoff sim writes them: the models,
    temperature and parameters, seed 1 and the configuration's options, and the deck's cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(base.header_text())
    out = copy.copy(base)
    out.header = header
    out.netlist = leaf_netlist(DECKS[deck], folder / "cells.spice")
    return out


def run_deck(deck, corner, folder, includes=None, outputs=()):
    """benches/DECK.sp behind the corner's header and netlist; the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    for name, text in (includes or {}).items():
        (folder / name).write_text(text)
    title, body = (BENCHES / f"{deck}.sp").read_text().split("\n", 1)
    log = spice.run(f"{title}\n{corner.header_text()}{corner.netlist_text()}{body}", folder, deck)
    for output in outputs:
        if not (folder / output).exists():
            raise CrossingError(f"{folder / output} was not written")
    return log


def term_figures(corner, folder, codes):
    log = run_deck("term", corner, folder, {"codes.inc": codes}, term_bench.OUTPUTS)
    freq, impedance = blocks.complex_data(Path(folder) / "impedance.txt")
    low, high = RETURN_LOSS_HZ
    try:
        mute = term_bench.figures(folder)
    except term_bench.TermError as error:
        raise CrossingError(str(error)) from None
    return {"zin_ohm": impedance_at(freq, impedance, freq[0]).real,
            "return_loss_low_db": return_loss_db(freq, impedance, low),
            "return_loss_high_db": return_loss_db(freq, impedance, high),
            "vcm_ratio": blocks.figure(log, "vcm_op") / corner.vdd,
            "mute_leak_pct": mute["mute_leak"] * 100,
            "added_loss_db": mute["added_loss_5g_db"],
            "mute_close_ns": mute["mute_close_s"] * 1e9}


def front_figures(corner, folder, codes):
    found = blocks.front(corner, folder, codes)
    return {"coupling_tau_ns": found["coupling_tau_s"] * 1e9,
            "vcm_tau_us": found["vcm_tau_s"] * 1e6,
            "pulse_peak_mv": float(np.max(found["front_pulse"])) * 1e3}


def bias_figures(corner, folder):
    log = run_deck("bias", corner, folder)
    vbd = blocks.figure(log, "vbd_current")
    nominal = VBD_VDD_FRACTION * corner.vdd / (VBD_RV_OHM * corner.rscale)
    return {"vbd_ua": vbd * 1e6, "vbd_ratio": vbd / nominal,
            "vbf_ua": blocks.figure(log, "vbf_current") * 1e6,
            "supply_ua": blocks.figure(log, "supply_current") * 1e6}


def dcell_figures(corner, folder, dcode, gcode):
    return dict(delay_cell.measure(corner, dcode, gcode, folder), dcode=dcode, gcode=gcode)


def tap_figures(corner, folder):
    log = run_deck("tap", corner, folder, outputs=["curve.txt", "path.txt"])
    found = taps.figures(folder, log)
    full_scale = found["gm_full_scale_ms"] * 1e-3
    change = blocks.figure(log, "gm_high") - blocks.figure(log, "gm_low")

    # the saturation margin reads the leaf subcircuits beside the deck
    leaf_netlist(("bias", "gilbert", "sumnode"), Path(folder) / "cells.spice")
    margin = taps.saturation(folder, deck="tap.sp")
    return dict(found, gm_change_per_v=change / (2 * SUPPLY_STEP * full_scale),
                saturation_margin_mv=margin.worst.margin * 1e3)


def sumnode_figures(corner, folder):
    found = blocks.sumnode(corner, folder)
    freq, response = blocks.complex_data(Path(folder) / "ac.txt")
    step, least = steps_mv(found["sum_trim"], TRIM_TOP)
    return {"rt_ohm": found["sum_rt_ohm"], "bandwidth_ghz": bandwidth_hz(freq, response) * 1e-9,
            "output_cm_v": found["sum_output_cm_v"],
            "trim_low_mv": found["sum_trim"][0] * 1e3, "trim_high_mv": found["sum_trim"][-1] * 1e3,
            "trim_step_mv": step, "trim_least_mv": least,
            "noise_mv": found["sum_noise_v"] * 1e3,
            "offset_change_mv_per_v": found["sum_supply_v_per_v"] * 1e3}


def slicer_figures(corner, folder, common_mode, probes):
    found = blocks.slicer(corner, folder, common_mode, probes)
    table = found["sa_threshold"]
    step, least = steps_mv(table, THRESHOLD_TOP)
    return {"input_cm_v": common_mode,
            "threshold_low_mv": table[0] * 1e3,
            "threshold_zero_mv": table[blocks.THRESHOLD_ZERO] * 1e3,
            "threshold_high_mv": table[THRESHOLD_TOP] * 1e3,
            "step_mv": step, "least_step_mv": least,
            "change_mv_per_v": found["sa_threshold_per_v"] * 1e3}


def clock_figures(corner, folder):
    log = run_deck("clock", corner, folder, outputs=["clock.txt"])
    wave = spice.read_wrdata(Path(folder) / "clock.txt", clock_path.COLUMNS)
    return dict(clock_path.figures(wave), clock_path_ps=blocks.figure(log, "clock_path_ps"))


def deser_figures(corner, folder):
    run_deck("deser", corner, folder, outputs=["outputs.txt"])
    found = deser.figures(spice.read_wrdata(Path(folder) / "outputs.txt", deser.COLUMNS))
    return dict(found, power_uw=found["power_mw"] * 1e3)


MEASURES = {"term": term_figures, "front": front_figures, "bias": bias_figures,
            "tap": tap_figures, "sumnode": sumnode_figures, "clock": clock_figures,
            "deser": deser_figures}


class Gate:
    """A pool for blocks.slicer whose jobs hold a simulation slot while they run."""

    def __init__(self, pool, slots):
        self.pool = pool
        self.slots = slots

    def run(self, function, *args):
        with self.slots:
            return function(*args)

    def submit(self, function, *args):
        return self.pool.submit(self.run, function, *args)


def run_all(folder, names=None, decks=None, simulations=SIMULATIONS):
    """Every deck at every corner, at most simulations ngspice runs at once. Returns the
    figures as {corner: {"deck.figure": value}} and the failures as [(deck, corner, reason)]."""
    folder = Path(folder)
    names = names or corner_names()
    decks = decks or list(DECKS)
    started = time.monotonic()
    slots = threading.Semaphore(simulations)
    gate_pool = ThreadPoolExecutor(simulations * len(names))
    gate = Gate(gate_pool, slots)
    futures = {}

    def task(deck, name):
        try:
            found = measure(deck, name)
        except Exception as error:
            print(f"{deck} at {name}: failed after {time.monotonic() - started:.0f} s: {error}",
                  flush=True)
            raise
        print(f"{deck} at {name}: done after {time.monotonic() - started:.0f} s", flush=True)
        return found

    def measure(deck, name):
        place = folder / name / deck
        bench = bench_corner(corner(name), deck, place)
        if deck == "slicer":
            summing = futures.get(("sumnode", name))
            if summing is None:
                raise CrossingError("the slicer needs the summing-node deck at the same corner")
            if summing.exception() is not None:
                raise CrossingError("no output common mode, because benches/sumnode.sp failed")
            return slicer_figures(bench, place, summing.result()["output_cm_v"], gate)
        if deck not in CODED:
            return gate.run(MEASURES[deck], bench, place)
        dcode, gcode = delay_codes(name)
        if deck == "dcell":
            return gate.run(dcell_figures, bench, place, dcode, gcode)
        return gate.run(MEASURES[deck], bench, place, blocks.codes_include(dcode, gcode))

    with ThreadPoolExecutor(len(names) * len(decks)) as pool:
        for deck in [deck for deck in DECKS if deck in decks]:
            for name in names:
                futures[deck, name] = pool.submit(task, deck, name)
    gate_pool.shutdown()

    figures = {name: {} for name in names}
    failed = []
    for (deck, name), future in futures.items():
        error = future.exception()
        if error is not None:
            failed.append((deck, name, f"{type(error).__name__}: {error}"))
            continue
        for key, value in future.result().items():
            figures[name][f"{deck}.{key}"] = value
    return figures, failed


def failure_lines(failed):
    return [f"benches/{deck}.sp at {name}: {reason}" for deck, name, reason in failed]


# TABLES

CROSSING_COLUMNS = [
    ("process", "", "process", "{}"),
    ("VDD", "V", "vdd", "{:.3f}"),
    ("T", "C", "temp", "{:.0f}"),
    ("rscale", "", "rscale", "{:.2f}"),
    ("cscale", "", "cscale", "{:.2f}"),
]

# block, caption, then columns: heading, unit, figures, format
TABLES = [
    ("term", "Termination, loaded by DCELL1, DCELL2 and tap 0 (return loss against 100 ohm, "
     "mute switch off; its leak at 2.5 GHz, its loss against a bare L-pad at 5 GHz):", [
        ("Zin", "ohm", ["term.zin_ohm"], "{:.0f}"),
        ("RL", "1 GHz dB", ["term.return_loss_low_db"], "{:.1f}"),
        ("RL", "5 GHz dB", ["term.return_loss_high_db"], "{:.1f}"),
        ("VCM", "/ VDD", ["term.vcm_ratio"], "{:.3f}"),
        ("mute", "leak %", ["term.mute_leak_pct"], "{:.2f}"),
        ("switch", "loss dB", ["term.added_loss_db"], "{:.2f}"),
        ("closing", "ns", ["term.mute_close_ns"], "{:.2f}"),
        ("coupling", "tau ns", ["front.coupling_tau_ns"], "{:.1f}"),
        ("VCM", "tau us", ["front.vcm_tau_us"], "{:.2f}"),
        ("pulse", "peak mV", ["front.pulse_peak_mv"], "{:.1f}"),
    ]),
    ("bias", "Bias cell alone (vbd against 0.25 VDD / (7.0 kohm rscale)):", [
        ("vbd", "uA", ["bias.vbd_ua"], "{:.1f}"),
        ("vbd to", "nominal", ["bias.vbd_ratio"], "{:.3f}"),
        ("vbf", "uA", ["bias.vbf_ua"], "{:.1f}"),
        ("supply", "uA", ["bias.supply_ua"], "{:.0f}"),
    ]),
    ("dcell", "Delay cell at the codes recorded for each corner and crossing:", [
        ("dcode", "", ["dcell.dcode"], "{:.0f}"),
        ("gcode", "", ["dcell.gcode"], "{:.0f}"),
        ("delay", "ps", ["dcell.delay_ps"], "{:.2f}"),
        ("ripple", "ps", ["dcell.ripple_ps"], "{:.2f}"),
        ("compression", "%", ["dcell.compression_pct"], "{:.1f}"),
        ("DC gain", "dB", ["dcell.dc_gain_db"], "{:+.2f}"),
        ("current", "mA", ["dcell.current_ma"], "{:.2f}"),
    ]),
    ("tap", "Taps into the summing node (path gain and compression at full scale, 300 mVppd):", [
        ("gm at +31", "mS", ["tap.gm_full_scale_ms"], "{:.3f}"),
        ("tap", "compr. %", ["tap.tap_compression_pct"], "{:.1f}"),
        ("tap", "current mA", ["tap.tap_current_ma"], "{:.3f}"),
        ("path gain", "at +31", ["tap.path_gain"], "{:.2f}"),
        ("path", "compr. %", ["tap.path_compression_pct"], "{:.1f}"),
        ("gm change", "1/V", ["tap.gm_change_per_v"], "{:+.2f}"),
        ("saturation", "margin mV", ["tap.saturation_margin_mv"], "{:.0f}"),
    ]),
    ("sumnode", "Summing node with five taps at code 0 and three slicers:", [
        ("Rt", "ohm", ["sumnode.rt_ohm"], "{:.0f}"),
        ("bandwidth", "GHz", ["sumnode.bandwidth_ghz"], "{:.1f}"),
        ("output", "CM V", ["sumnode.output_cm_v"], "{:.3f}"),
        ("trim range", "mV", ["sumnode.trim_low_mv", "sumnode.trim_high_mv"], "{:+.0f}/{:+.0f}"),
        ("trim step", "mV (least)", ["sumnode.trim_step_mv", "sumnode.trim_least_mv"],
         "{:.2f} ({:.2f})"),
        ("noise", "mV rms", ["sumnode.noise_mv"], "{:.2f}"),
        ("offset change", "mV/V", ["sumnode.offset_change_mv_per_v"], "{:+.1f}"),
    ]),
    ("slicer", "Data slicer threshold against trim code at the summing node's output common mode:", [
        ("input", "CM V", ["slicer.input_cm_v"], "{:.3f}"),
        ("threshold", "code 0 mV", ["slicer.threshold_low_mv"], "{:.1f}"),
        ("threshold", "code 21 mV", ["slicer.threshold_zero_mv"], "{:.1f}"),
        ("threshold", "code 127 mV", ["slicer.threshold_high_mv"], "{:.1f}"),
        ("step", "mV (least)", ["slicer.step_mv", "slicer.least_step_mv"], "{:.2f} ({:.2f})"),
        ("threshold", "change mV/V", ["slicer.change_mv_per_v"], "{:.1f}"),
    ]),
    ("clock", "Clock path:", [
        ("clock path", "ps", ["clock.clock_path_ps"], "{:.2f}"),
        ("ckbuf delay", "ps", ["clock.ckbuf_delay_ps"], "{:.2f}"),
        ("ckbuf skew", "ps", ["clock.ckbuf_skew_ps"], "{:+.2f}"),
        ("ck0 duty", "%", ["clock.ck0_duty_pct"], "{:.1f}"),
        ("deser launch", "ps", ["clock.deser_launch_ps"], "{:.2f}"),
        ("ckbuf power", "uW", ["clock.ckbuf_power_uw"], "{:.1f}"),
    ]),
    ("deser", "Deserialiser:", [
        ("data errors", "of bits", ["deser.data_errors", "deser.data_bits"], "{:.0f} of {:.0f}"),
        ("flag errors", "of bits", ["deser.error_errors", "deser.error_bits"], "{:.0f} of {:.0f}"),
        ("setup margin", "ps", ["deser.setup_margin_ps"], "{:.1f}"),
        ("latest launch", "ps", ["deser.launch_delay_max_ps"], "{:.1f}"),
        ("ck625 delay", "ps", ["deser.ck625_delay_ps"], "{:.1f}"),
        ("power", "uW", ["deser.power_uw"], "{:.1f}"),
    ]),
]


def cell_text(figures, name, keys, pattern):
    values = []
    for key in keys:
        if key not in figures.get(name, {}):
            raise CrossingError(f"no figure {key} at {name}")
        value = figures[name][key]
        if isinstance(value, (int, float, np.number)) and not np.isfinite(value):
            raise CrossingError(f"{key} at {name} is not finite")
        values.append(value)
    return pattern.format(*values)


def table(columns, figures, names):
    """A reStructuredText table with a row for each corner and two heading lines a column."""
    headings = [["corner"] + [heading for heading, _, _, _ in columns],
                [""] + [unit for _, unit, _, _ in columns]]
    rows = [[name] + [cell_text(figures, name, keys, pattern) for _, _, keys, pattern in columns]
            for name in names]
    widths = [max(len(line[k]) for line in headings + rows) for k in range(len(columns) + 1)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule] + [line(cells) for cells in headings] + [rule]
                     + [line(cells) for cells in rows] + [rule])


def transresistance_check(figures, crossing=RT_CROSSING, reference=RT_REFERENCE, window=RT_WINDOW):
    """Whether the crossing's summing-node transresistance lies within the window of the
    reference corner's, and the line that says so."""
    values = {}
    for name in (crossing, reference):
        value = figures.get(name, {}).get("sumnode.rt_ohm")
        if value is None or not np.isfinite(value) or value <= 0:
            raise CrossingError(f"no summing-node transresistance at {name}")
        values[name] = float(value)
    ratio = values[crossing] / values[reference]
    within = abs(ratio - 1) <= window
    verdict = "within" if within else "not within"
    line = (f"At {crossing} the summing-node transresistance is {values[crossing]:.0f} ohm, "
            f"{ratio * 100:.0f} % of {values[reference]:.0f} ohm at {reference}, so it is "
            f"{verdict} {window * 100:.0f} % of {reference}'s.")
    return within, line


def crossing_table():
    figures = {name: {key: value for key, value in entry.items()} for name, entry in CROSSINGS.items()}
    columns = [(heading, unit, [key], pattern) for heading, unit, key, pattern in CROSSING_COLUMNS]
    return table(columns, figures, list(CROSSINGS))


def window_notes():
    """Crossings whose recorded codes missed the code sweep's gain window, with the reason."""
    if not CODES.exists():
        return {}
    recorded = json.loads(CODES.read_text())["corners"]
    return {name: entry["gain_window"] for name, entry in recorded.items() if "gain_window" in entry}


def document(figures, commit, cpu_s, wall_s, simulations=SIMULATIONS, notes=None):
    names = corner_names()
    _, check = transresistance_check(figures)
    text = [
        f".. This file is written by ``{COMMAND}`` (``python3 -m loctapline.crossings``) "
        "and is not edited by hand.",
        "",
        "We run each block's shortest bench once at the four locked corners and at the four",
        "crossings of the specification's ranges, with wire_scale 1 throughout:",
        "",
        crossing_table(),
        "",
        "Every deck is built as ``signoff sim`` builds it, from the corner's models, temperature",
        f"and parameters, seed {SEED}, the options of ``signoff/loctapline.toml`` and the leaf",
        "netlists of ``make netlist``. The delay cells run at ``data/delay_codes.json`` at the",
        "locked corners and at ``data/crossing_codes.json`` at the crossings, and no bench here",
        "reads trained weights. A deck that fails at any corner fails the whole run, so no table",
        "is written with a gap.",
        "",
        f"The tables below come from commit {commit}. The run took {cpu_s / 60:.0f} CPU minutes",
        f"and {wall_s / 60:.0f} minutes of wall time with {simulations} simulations at once.",
    ]
    for block, caption, columns in TABLES:
        text += ["", caption, "", table(columns, figures, names)]
        if block == "dcell":
            for name, reason in (notes or {}).items():
                text += ["", f"At {name} the code sweep finds {reason.removeprefix('missed: ')}, "
                         "so the cell runs there at the gcode whose gain lies nearest tt's."]
    text += ["", check]
    return "\n".join(text) + "\n"


# CODES AT THE CROSSINGS

def nearest_gain(search, reference, reason):
    """Codes for a corner where no gcode reaches the gain window: the gcode whose gain lies
    nearest the reference, at its dcode nearest the target delay, with the reason kept."""
    table = search.table()
    gcode = min(table, key=lambda code: abs(table[code][1]["dc_gain_db"] - reference))
    dcode, found = table[gcode]
    return {"dcode": dcode, "gcode": gcode, "delay_ps": round(found["delay_ps"], 3),
            "ripple_ps": round(found["ripple_ps"], 3), "dc_gain_db": round(found["dc_gain_db"], 3),
            "gain_window": f"missed: {reason}"}


def sweep_codes(names, folder, simulations=SIMULATIONS):
    """The code sweep of loctapline.benches.code_sweep at each crossing, against tt's gain;
    the codes are written to data/crossing_codes.json."""
    locked = json.loads(blocks.CODES.read_text())["corners"]
    if "tt" not in locked or "dc_gain_db" not in locked["tt"]:
        raise CrossingError(f"{blocks.CODES} holds no gain at tt, the reference of the crossings")
    reference = float(locked["tt"]["dc_gain_db"])
    recorded = json.loads(CODES.read_text())["corners"] if CODES.exists() else {}

    def one(name):
        base = corner(name)
        place = Path(folder) / "codes" / name
        search = Search(lambda dcode, gcode: delay_cell.measure(base, dcode, gcode, place),
                        log=lambda line: print(f"{name} {line}", flush=True))
        try:
            return sweep(search, reference)
        except GainWindowError as reason:
            return nearest_gain(search, reference, str(reason))

    with ThreadPoolExecutor(simulations) as pool:
        jobs = {name: pool.submit(one, name) for name in names}
    failed = []
    for name, job in jobs.items():
        error = job.exception()
        if error is not None:
            recorded.pop(name, None)
            failed.append(f"benches/dcell.sp at {name}: {type(error).__name__}: {error}")
        else:
            recorded[name] = job.result()
            print(f"{name}: " + " ".join(f"{key} = {value}" for key, value in recorded[name].items()))
            if "gain_window" in recorded[name]:
                print(f"{name}: the gain window was {recorded[name]['gain_window']}, so the gcode "
                      "nearest it is recorded")
    CODES.write_text(json.dumps({
        "generator": SWEEP_COMMAND,
        "reference": "dc_gain_db of tt in data/delay_codes.json",
        "corners": {name: recorded[name] for name in CROSSINGS if name in recorded}}, indent=2) + "\n")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Each block's shortest bench at the locked corners and the crossings X1 to X4.")
    parser.add_argument("--folder", default=str(spice.ROOT / "build/runs/crossings"))
    parser.add_argument("--simulations", type=int, default=SIMULATIONS,
                        help="ngspice runs at once")
    parser.add_argument("--corner", action="append", choices=corner_names(),
                        help="run only this corner, repeatable, and write no document")
    parser.add_argument("--deck", action="append", choices=list(DECKS),
                        help="run only this deck, repeatable, and write no document")
    parser.add_argument("--sweep-codes", action="store_true",
                        help="search the delay-cell codes at the crossings (all, or those of "
                             "--corner) and write data/crossing_codes.json")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.sweep_codes:
            names = [name for name in (args.corner or CROSSINGS) if name in CROSSINGS]
            if not names:
                raise CrossingError("the code sweep runs at the crossings only")
            failed = sweep_codes(names, args.folder, args.simulations)
            for line in failed:
                print(f"Error: crossings: {line}", file=sys.stderr)
            return 1 if failed else 0

        commit = commit_name()
        figures, failed = run_all(args.folder, args.corner, args.deck, args.simulations)
        wall = time.monotonic() - started
        usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        cpu = sum(use.ru_utime + use.ru_stime for use in usage)
        if failed:
            for line in failure_lines(failed):
                print(f"Error: crossings: {line}", file=sys.stderr)
            return 1
        if args.corner or args.deck:
            for name, found in figures.items():
                for key, value in found.items():
                    print(f"{name} {key} = {value:.6g}")
            return 0
        DOC.write_text(document(figures, commit, cpu, wall, args.simulations, window_notes()))
    except (CrossingError, MarginError, spice.SimulationError, blocks.MeasureError,
            fits.FitError, ValueError, OSError, KeyError) as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        return 1
    print(transresistance_check(figures)[1])
    print(f"{DOC.relative_to(spice.ROOT)} written: {cpu / 60:.1f} CPU minutes, "
          f"{wall / 60:.1f} minutes wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
