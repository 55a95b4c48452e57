import argparse
import json
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loctapline import channel, spice
from loctapline.benches import clock_path as clock_bench
from loctapline.model import fits, params

BENCHES = spice.ROOT / "benches"
CODES = spice.ROOT / "data" / "delay_codes.json"
PARALLEL_RUNS = 4

SAMPLE_S = 6.25e-12
SUPPLY_STEP = 0.035
CLOCK_JITTER_S = 0.3e-12
SLICER_NOISE_V = 1.0e-3         # stated, see below

PULSE_START = 100e-12          # first driver edge in front.sp
PULSE_SAMPLES = 1280           # 8 ns
VCM_STEP_TIME = 20.05e-9       # middle of the supply step in front.sp

TAP_CODES = [0, 1, 2, 4, 8, 16, 31, 21, -1, -2, -4, -8, -16, -31, -11]
TRIM_CODES = [0, 1, 2, 4, 8, 16, 32, 63, 21, 42]
THRESHOLD_CODES = list(range(0, 128, 8)) + [127]
THRESHOLD_CHECKS = [21, 100]
THRESHOLD_ZERO = 21            # nominal zero code of the data slicers
THRESHOLD_TOLERANCE = 0.5e-3
PROBES_A_DECK = 7

IIR_DELAY_TOLERANCE = 1.5e-12
IIR_GAIN_TOLERANCE_DB = 0.3

CELLS = {
    "front": ["term", "bias", "dcell", "dload", "gilbert", "sumnode"],
    "term": ["term", "bias", "dcell", "dload", "gilbert", "sumnode"],
    "dcell": ["bias", "dcell", "dload", "gilbert", "sumnode"],
    "tap": ["bias", "gilbert", "sumnode"],
    "sumnode": ["bias", "gilbert", "sumnode", "strongarm"],
    "slicer": ["strongarm"],
    "clock": ["ckbuf", "strongarm", "deser"],
}


# ngspice has no device noise in a transient and no periodic noise analysis, and a
# StrongARM's decision noise is set during its integration window, which has no DC
# operating point for .noise to use. The slicer's input-referred noise is therefore a stated
# figure, like the clock jitter, and the model's timing margin names it.
NOT_MEASURED = {}


class MeasureError(RuntimeError):
    pass


# RUNS

def deck_text(name, corner):
    """The bench deck with the corner's header and netlist put behind its title line."""
    path = BENCHES / f"{name}.sp"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    title, body = path.read_text().split("\n", 1)
    return f"{title}\n{corner.header_text()}{corner.netlist_text(CELLS[name])}{body}"


def run_bench(name, corner, folder, includes=None, outputs=()):
    """Run benches/NAME.sp in its own folder with the include files given; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    for file_name, text in (includes or {}).items():
        (folder / file_name).write_text(text)
    log = spice.run(deck_text(name, corner), folder, name)
    for output in outputs:
        if not (folder / output).exists():
            raise MeasureError(f"{folder / output} was not written")
    return log


def figure(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        raise MeasureError(f"{name} is missing from the log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{name} = {match.group(1)} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def tagged_rows(log, tag, expected):
    """Rows 'TAG code value' from a log, one for each expected code."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != [tag]:
            continue
        if len(fields) != 3:
            raise MeasureError(f"cannot read {line!r}")
        try:
            rows[int(fields[1])] = float(fields[2])
        except ValueError:
            raise MeasureError(f"cannot read {line!r}") from None
    missing = [code for code in expected if code not in rows]
    if missing:
        raise MeasureError(f"{tag} rows missing for codes {missing}")
    return rows


def complex_data(path):
    data = spice.read_wrdata(path, ["re", "im"])
    return data["x"], data["re"] + 1j * data["im"]


def codes_include(dcode, gcode):
    return f".param dcode={dcode} gcode={gcode}\n"


def recorded_codes(name, path=CODES):
    table = json.loads(Path(path).read_text())["corners"]
    if name not in table:
        raise MeasureError(f"{path} records no delay-cell codes for corner {name}")
    return int(table[name]["dcode"]), int(table[name]["gcode"])


# BLOCKS

def front(corner, folder, codes):
    folder = Path(folder)
    log = run_bench("front", corner, folder,
                    {"channel.sub": channel.subckt_text(with_delay=False), "codes.inc": codes},
                    ["coupled.txt", "shorted.txt", "vcm.txt", "pulse.txt"])
    figure(log, "vcm_op")
    freq, coupled = complex_data(folder / "coupled.txt")
    freq_shorted, shorted = complex_data(folder / "shorted.txt")
    if not np.array_equal(freq, freq_shorted):
        raise MeasureError("front: the two sweeps differ")
    vcm = spice.read_wrdata(folder / "vcm.txt", ["vcm"])
    pulse = spice.read_wrdata(folder / "pulse.txt", ["diff"])
    baseline = float(np.mean(pulse["diff"][pulse["x"] < PULSE_START * 0.9]))
    return {
        "front_pulse": fits.sampled(pulse["x"], pulse["diff"] - baseline, PULSE_START,
                                    SAMPLE_S, PULSE_SAMPLES),
        "coupling_tau_s": fits.high_pass_tau(freq, coupled, shorted),
        "vcm_tau_s": fits.step_tau(vcm["x"], vcm["vcm"], VCM_STEP_TIME),
    }


def term(corner, folder, codes):
    """The mute switch's leak: the termination's output closed over open, live input, 2.5 GHz."""
    # the term bench runs its deck through this module, so it is imported here
    from loctapline.benches import term as term_bench

    try:
        found = term_bench.run(corner, folder, codes)
    except term_bench.TermError as error:
        raise MeasureError(f"term: {error}") from None
    if not 0 < found["mute_leak"] < 1:
        raise MeasureError(f"term: a mute leak of {found['mute_leak']:g}")
    return {"mute_leak": found["mute_leak"]}


def dcell(corner, folder, codes):
    folder = Path(folder)
    log = run_bench("dcell", corner, folder, {"codes.inc": codes}, ["ac.txt", "dc.txt"])
    freq, response = complex_data(folder / "ac.txt")
    b, a, _ = fits.fit_iir3(freq, response, SAMPLE_S)
    delay_error, gain_error = fits.iir_agreement(b, a, freq, response, SAMPLE_S)
    if delay_error > IIR_DELAY_TOLERANCE or gain_error > IIR_GAIN_TOLERANCE_DB:
        raise MeasureError(f"dcell: the IIR misses the cell by {delay_error * 1e12:.2f} ps "
                           f"and {gain_error:.2f} dB over 0.1 to 5 GHz")
    curve = spice.read_wrdata(folder / "dc.txt", ["inp", "out"])
    gain = abs(response[0])
    high, low = figure(log, "gain_high"), figure(log, "gain_low")
    return {
        "dcell_curve_in": curve["inp"],
        "dcell_curve_out": curve["out"],
        "dcell_iir_b": b,
        "dcell_iir_a": a,
        "dcell_gain_per_v": (high - low) / (2 * SUPPLY_STEP * gain),
        "dcell_iir_delay_error_s": delay_error,
        "dcell_iir_gain_error_db": gain_error,
    }


def tap(corner, folder):
    folder = Path(folder)
    log = run_bench("tap", corner, folder, outputs=["curve.txt"])
    table = fits.signed_table(tagged_rows(log, "GM", TAP_CODES))
    curve = spice.read_wrdata(folder / "curve.txt", ["current"])
    full_scale = table[-1]
    centre = float(np.interp(0.0, curve["x"], curve["current"]))
    high, low = figure(log, "gm_high"), figure(log, "gm_low")
    return {
        "tap_gm": table,
        "tap_curve_in": curve["x"],
        "tap_curve_out": (curve["current"] - centre) / full_scale,
        "tap_gm_per_v": (high - low) / (2 * SUPPLY_STEP * full_scale),
    }


def sumnode(corner, folder):
    folder = Path(folder)
    log = run_bench("sumnode", corner, folder, outputs=["ac.txt"])
    freq, response = complex_data(folder / "ac.txt")
    resistance, poles = fits.fit_two_poles(freq, response)
    table = fits.unsigned_table(tagged_rows(log, "TRIM", TRIM_CODES))
    high, low = figure(log, "offset_high"), figure(log, "offset_low")
    return {
        "sum_rt_ohm": resistance,
        "sum_poles_hz": poles,
        "sum_trim": table,
        "sum_supply_v_per_v": (high - low) / (2 * SUPPLY_STEP),
        "sum_noise_v": figure(log, "output_noise"),
        "sum_output_cm_v": figure(log, "output_cm"),
    }


def threshold_start(code):
    """Start of the slicer's input loop: the interface's nominal 1.9 mV a step from code 21."""
    return (code - THRESHOLD_ZERO) * 1.9e-3


def probes_include(probes, common_mode):
    lines = [f".param sa_cm={common_mode:.6f}"]
    for index, (code, supply) in enumerate(probes, 1):
        lines.append(f".param code{index}={code} start{index}={threshold_start(code):.6f} "
                     f"supply{index}={supply:.6f}")
    return "\n".join(lines) + "\n"


def slicer_thresholds(corner, folder, common_mode, probes):
    folder = Path(folder)
    if len(probes) != PROBES_A_DECK:
        raise MeasureError(f"slicer.sp takes {PROBES_A_DECK} probes, not {len(probes)}")
    run_bench("slicer", corner, folder, {"probes.inc": probes_include(probes, common_mode)},
              ["levels.txt"])
    levels = spice.read_wrdata(folder / "levels.txt", [f"level{k}" for k in range(1, 8)])
    time = levels["x"]
    if time[-1] < 3.55e-9:
        raise MeasureError(f"slicer: the run stops at {time[-1]:.3g} s")
    last = time >= time[-1] - 200e-12
    out = []
    for k in range(1, 8):
        settled = levels[f"level{k}"][last]
        if np.ptp(settled) > 0.2e-3:
            raise MeasureError(f"slicer: the loop of code {probes[k - 1][0]} has not settled")
        out.append(float(np.mean(settled)))
    return out


def slicer(corner, folder, common_mode, pool):
    vdd = corner.vdd
    probes = ([(code, vdd) for code in THRESHOLD_CODES + THRESHOLD_CHECKS]
              + [(THRESHOLD_ZERO, vdd + SUPPLY_STEP), (THRESHOLD_ZERO, vdd - SUPPLY_STEP)])
    groups = [probes[k:k + PROBES_A_DECK] for k in range(0, len(probes), PROBES_A_DECK)]
    jobs = [pool.submit(slicer_thresholds, corner, Path(folder) / f"probes{index}",
                        common_mode, group) for index, group in enumerate(groups)]
    levels = [level for job in jobs for level in job.result()]
    measured = dict(zip(THRESHOLD_CODES, levels[:len(THRESHOLD_CODES)]))
    checks = dict(zip(THRESHOLD_CHECKS, levels[len(THRESHOLD_CODES):-2]))
    table = fits.spline_table(measured, checks, list(range(128)), THRESHOLD_TOLERANCE)
    high, low = levels[-2], levels[-1]
    return {"sa_threshold": table, "sa_threshold_per_v": (high - low) / (2 * SUPPLY_STEP)}


# CLOCK PATH AND DESERIALISER

def clock_path(corner, folder):
    """Bench clock edge (ck0 source, 50 %) to the sampling instant at the slicer pins, searched by
    clock.sp itself, and the deserialiser's launch after the falling edge of ck1g25."""
    folder = Path(folder)
    log = run_bench("clock", corner, folder, outputs=["clock.txt"])
    wave = spice.read_wrdata(folder / "clock.txt", clock_bench.COLUMNS)
    try:
        delays = clock_bench.launches(wave["x"], wave["ck1g25"],
                                      [wave[port] for port in clock_bench.WORD_PORTS], corner.vdd / 2)
    except ValueError as error:
        raise MeasureError(f"clock: {error}") from None
    return {"sa_clock_path_s": figure(log, "clock_path_ps") * 1e-12,
            "deser_launch_s": float(np.median(delays)),
            "sa_clock_path_resolution_s": figure(log, "clock_resolution_ps") * 1e-12}


# WHOLE MEASUREMENT

def measure(corner, folder, log=print):
    folder = Path(folder)
    dcode, gcode = recorded_codes(corner.name)
    codes = codes_include(dcode, gcode)
    results = {}
    lock = threading.Lock()

    def keep(job_name, function, *args):
        found = function(*args)
        with lock:
            results.update(found)
        log(f"# {job_name} done")
        return found

    # The pool runs ngspice; the slicer runs that wait for the summing node's output common
    # mode are driven from a thread of their own so that they never hold a place in the pool
    # while they wait.
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool, ThreadPoolExecutor(1) as drivers:
        longest = pool.submit(keep, "front", front, corner, folder / "front", codes)
        summing = pool.submit(keep, "sumnode", sumnode, corner, folder / "sumnode")
        clocks = pool.submit(keep, "clock", clock_path, corner, folder / "clock")
        others = [pool.submit(keep, "tap", tap, corner, folder / "tap"),
                  pool.submit(keep, "dcell", dcell, corner, folder / "dcell", codes),
                  pool.submit(keep, "term", term, corner, folder / "term", codes)]
        common_mode = summing.result()["sum_output_cm_v"]
        thresholds = drivers.submit(keep, "slicer", slicer, corner, folder / "slicer",
                                    common_mode, pool)
        for job in [longest, clocks, thresholds] + others:
            job.result()

    out = {name: results[name] for name, _ in params.SCHEMA
           if name in results}
    out.update({"corner": corner.name, "vdd": corner.vdd, "sample_s": SAMPLE_S,
                "channel_delay_s": channel.DELAY_S, "clock_jitter_s": CLOCK_JITTER_S,
                "sa_noise_v": SLICER_NOISE_V})
    extras = {name: value for name, value in results.items() if name not in out}
    return out, extras


def write_params(corner, folder, path=None, command=None, figures=None):
    """Measure at the corner in folder and write the parameter file (folder/CORNER.txt unless
    path is given) and return its path. The figures that are not parameters go into figures."""
    folder = Path(folder)
    path = Path(path) if path else folder / f"{corner.name}.txt"
    found, extras = measure(corner, folder)
    missing = [name for name, _ in params.SCHEMA if name not in found]
    if missing:
        raise MeasureError("not measured: " + ", ".join(
            f"{name} ({NOT_MEASURED[name]})" if name in NOT_MEASURED else name
            for name in missing))
    command = command or f"python3 -m loctapline.model.measure --corner {corner.name} --out {path}"
    params.write(path, found, command)
    if figures is not None:
        figures.update(extras)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run standalone at this corner on the built netlists")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--folder", help="run folder (default build/runs/model_measure/CORNER)")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_named(args.corner) if args.corner else spice.Corner.from_env()
        folder = Path(args.folder or spice.run_folder(f"model_measure/{corner.name}"))
        command = f"python3 -m loctapline.model.measure --corner {corner.name} --out {args.out}"
        extras = {}
        write_params(corner, folder, args.out, command, extras)
    except (MeasureError, spice.SimulationError, fits.FitError, params.ParameterError,
            OSError, KeyError, ValueError) as error:
        print(f"Error: model measurement: {error}", file=sys.stderr)
        return 1
    for name, value in extras.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
