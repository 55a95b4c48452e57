"""Tap and summing-node bench: five gilberts on one source into one sumnode with slicer loads."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from loctapline import spice
from loctapline.benches.delay_cell import standalone_corner
from loctapline.measure.fit import code_bits

CELLS = ["gilbert", "sumnode"]
TAPS = 5
CURSOR = 2
FULL_SCALE = 31
TRIM_ZERO = 32
SOURCE_OHMS = 25            # the L-pad's shunt leg, a side
SLICER_LOAD = "9f"          # three StrongARM inputs a side, their wire is inside sumnode
SWING = 0.15                # V peak differential, 300 mVppd
GM_STEP = 0.005
TRIM_CODES = [0, 1, 2, 4, 8, 16, 32, 63]   # the steps follow from the weight of each bit
CAP_HZ = 5e9
ZIN_HZ = 1e9


# DECKS

def _code_sources(prefix, code):
    names = [f"{prefix}w{bit}" for bit in range(5, -1, -1)]
    lines = [f"V{name} {name} 0 {{{'vdd' if level else 0}}}"
             for name, level in zip(names, code_bits(code))]
    return " ".join(names), lines


def _trim_sources(code):
    return [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if (code >> bit) & 1 else 0}}}" for bit in range(6)]


def _bias_lines():
    return ["Vtap vdd 0 {vdd}", "Vsum vdd_sum 0 {vdd}", "Vtap_return tap_vss 0 0",
            "Ibf vdd vbf 20u", "Nbf vbf vbf 0 0 nmos_lvt l=20n nfin=2",
            "Vcm vcm 0 {0.71*vdd}"]


def path_deck(corner, weights, trim=TRIM_ZERO, source_ac=1, extra=()):
    """Every tap on one source through the termination's impedance, into sumnode."""
    lines = ["* tap and summing-node path", corner.header_text() + corner.netlist_text(CELLS)]
    lines += _bias_lines()
    lines += [f"Vin vin 0 dc 0 ac {source_ac}", "Ep sp vcm vin 0 0.5", "En sn vcm vin 0 -0.5",
              f"Rsp sp inp {SOURCE_OHMS}", f"Rsn sn inn {SOURCE_OHMS}"]
    for tap, weight in enumerate(weights):
        bits, sources = _code_sources(f"t{tap}", weight)
        lines += sources
        lines.append(f"Xtap{tap} inp inn busp busn {bits} vbf vdd tap_vss gilbert")
    lines += _trim_sources(trim)
    lines += ["Xsum busp busn outp outn trim5 trim4 trim3 trim2 trim1 trim0 vbf vdd_sum 0 sumnode",
              f"Cslicer_p outp 0 {SLICER_LOAD}", f"Cslicer_n outn 0 {SLICER_LOAD}"]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def gain_control():
    points = int(round(2 * SWING / GM_STEP))
    middle = points // 2
    return [".control", "op",
            "echo OP $&v(busp) $&v(busn) $&v(outp) $&v(outn) $&i(Vsum) $&i(Vtap_return) >> result.txt",
            "ac dec 40 1e7 1e11",
            "let gain = v(outp) - v(outn)",
            "let magnitude = abs(gain)",
            "meas ac gain_low find magnitude at=1e7",
            "meas ac gain_sign find vr(gain) at=1e7",
            "meas ac gain_peak max magnitude",
            "let corner_level = gain_low / sqrt(2)",
            "meas ac bandwidth when magnitude=corner_level fall=1",
            f"dc vin {-SWING} {SWING} {GM_STEP}",
            "let out = v(outp) - v(outn)",
            f"let slope = (out[{middle + 1}] - out[{middle - 1}]) / {2 * GM_STEP}",
            f"let span = out[{points}] - out[0]",
            "echo DC $&slope $&span >> result.txt",
            ".endc", ".end"]


def zin_control():
    return [".control", f"ac lin 1 {ZIN_HZ} {ZIN_HZ}",
            "let zin = abs(v(busp) - v(busn))",
            "echo ZIN $&zin >> result.txt",
            "ac lin 1 1e7 1e7",
            "let zt = -real(v(outp) - v(outn)) / 2",
            "echo ZT $&zt >> result.txt",
            ".endc", ".end"]


def trim_control(vdd):
    lines = [".control"]
    for code in TRIM_CODES:
        lines += [f"alter Vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += ["op", f"echo TRIM {code} $&v(outp) $&v(outn) >> result.txt"]
    return lines + [".endc", ".end"]


def gilbert_deck(corner, bus_volts):
    """One gilbert with its outputs held at the summing node's input voltage."""
    bits, sources = _code_sources("t", 0)
    lines = ["* gilbert transconductance", corner.header_text() + corner.netlist_text(["gilbert"])]
    lines += _bias_lines()
    lines += sources
    lines += ["Vin vin 0 dc 0 ac 1", "Ep sp vcm vin 0 0.5", "En sn vcm vin 0 -0.5",
              "Vprobe_p sp gate_p 0", "Vprobe_n sn gate_n 0",
              f"Vbus_p busp 0 {bus_volts[0]:.5f}", f"Vbus_n busn 0 {bus_volts[1]:.5f}",
              f"Xtap gate_p gate_n busp busn {bits} vbf vdd tap_vss gilbert"]
    return "\n".join(lines) + "\n"


def gilbert_control(vdd):
    points = int(round(2 * SWING / GM_STEP))
    middle = points // 2
    lines = [".control"]
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        levels = code_bits(code)
        lines += [f"alter Vtw{bit} dc={vdd if level else 0}"
                  for bit, level in zip(range(5, -1, -1), levels)]
        lines += [f"dc vin {-SWING} {SWING} {GM_STEP}",
                  "let drawn = i(Vbus_p) - i(Vbus_n)",
                  f"let slope = (drawn[{middle + 1}] - drawn[{middle - 1}]) / {2 * GM_STEP}",
                  f"let span = drawn[{points}] - drawn[0]",
                  f"let supply = -i(Vbus_p)[{middle}] - i(Vbus_n)[{middle}]",
                  f"echo GM {code} $&slope $&span $&supply >> result.txt"]
        if code in (0, FULL_SCALE):
            lines += [f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
                      f"let cap = imag(i(Vprobe_p)) / (2 * pi * {CAP_HZ:g} * 0.5)",
                      f"echo CAP {code} $&cap >> result.txt"]
    return lines + [".endc", ".end"]


# RUNS

def _run(text, folder, name):
    folder = Path(folder) / name
    result = folder / "result.txt"
    if result.exists():
        result.unlink()
    log = spice.run(text, folder, name)
    if not result.exists():
        raise spice.SimulationError(f"{folder}: no results written")
    return log, result.read_text()


def _rows(text, tag):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if not rows:
        raise spice.SimulationError(f"no {tag} results")
    return [[float(value) for value in row] for row in rows]


def measure_path(corner, weight, folder, name):
    weights = [0] * TAPS
    weights[CURSOR] = weight
    log, result = _run(path_deck(corner, weights) + "\n".join(gain_control()), folder, name)
    busp, busn, outp, outn, sum_supply, tap_return = _rows(result, "OP")[0]
    slope, span = _rows(result, "DC")[0]
    return {"bus_v": (busp, busn), "output_cm_v": (outp + outn) / 2,
            "sum_supply_ma": -sum_supply * 1e3, "taps_ma": tap_return * 1e3,
            "gain": spice.measured(log, "gain_low") * np.sign(spice.measured(log, "gain_sign")),
            "peak": spice.measured(log, "gain_peak"),
            "bandwidth_ghz": spice.measured(log, "bandwidth") / 1e9,
            "dc_slope": slope, "compression_pct": (1 - span / (2 * SWING * slope)) * 100}


def trim_figures(rows):
    """Trim output over all 64 codes, built from the measured weight of every bit."""
    measured = {int(code): (outp - outn) * 1e3 for code, outp, outn in rows}
    if set(measured) != set(TRIM_CODES):
        raise spice.SimulationError("trim codes missing from the results")
    weights = [measured[1 << bit] - measured[0] for bit in range(6)]
    built = np.array([measured[0] + sum(weights[bit] for bit in range(6) if code >> bit & 1)
                      for code in range(64)])
    return {"trim_low_mv": measured[0], "trim_high_mv": measured[63],
            "trim_zero_mv": measured[TRIM_ZERO], "trim_step_mv": (measured[63] - measured[0]) / 63,
            "trim_step_min_mv": float(np.diff(built).min()),
            "trim_step_max_mv": float(np.diff(built).max()),
            "trim_superposition_mv": float(built[63] - measured[63])}


def measure(corner, folder):
    folder = Path(folder)
    figures = {}
    positive = measure_path(corner, FULL_SCALE, folder, "positive")
    negative = measure_path(corner, -FULL_SCALE, folder, "negative")
    figures.update({
        "path_gain": positive["gain"], "path_gain_negative": negative["gain"],
        "path_peak": positive["peak"], "path_bandwidth_ghz": positive["bandwidth_ghz"],
        "path_compression_pct": positive["compression_pct"],
        "polarity_ok": float(positive["gain"] > 0 and positive["dc_slope"] > 0
                             and negative["gain"] < 0 and negative["dc_slope"] < 0),
        "output_cm_v": positive["output_cm_v"], "bus_v": float(np.mean(positive["bus_v"])),
        "sum_supply_ma": positive["sum_supply_ma"],
        "sum_own_ma": positive["sum_supply_ma"] - positive["taps_ma"],
        "taps_ma": positive["taps_ma"]})

    deck = path_deck(corner, [0] * TAPS, source_ac=0, extra=["Izin busp busn dc 0 ac 1"])
    _, result = _run(deck + "\n".join(zin_control()), folder, "zin")
    figures["zin_ohm"] = _rows(result, "ZIN")[0][0]
    figures["sum_transresistance_ohm"] = _rows(result, "ZT")[0][0]

    _, result = _run(path_deck(corner, [0] * TAPS) + "\n".join(trim_control(corner.vdd)),
                     folder, "trim")
    figures.update(trim_figures(_rows(result, "TRIM")))

    _, result = _run(gilbert_deck(corner, positive["bus_v"]) + "\n".join(gilbert_control(corner.vdd)),
                     folder, "gilbert")
    rows = np.array(_rows(result, "GM"))
    if len(rows) != 2 * FULL_SCALE + 1:
        raise spice.SimulationError(f"{len(rows)} tap codes of {2 * FULL_SCALE + 1}")
    codes, slopes, spans, supplies = rows.T
    full = slopes[codes == FULL_SCALE][0]
    line = full * codes / FULL_SCALE
    caps = {int(code): value for code, value in _rows(result, "CAP")}
    figures.update({
        "gm_table": dict(zip(codes.astype(int), slopes * 1e3)),
        "gm_full_scale_ms": full * 1e3,
        "gm_full_scale_negative_ms": slopes[codes == -FULL_SCALE][0] * 1e3,
        "gm_zero_us": abs(slopes[codes == 0][0]) * 1e6,
        "gm_nonlinearity_pct": float(np.max(np.abs(slopes - line)) / abs(full) * 100),
        "tap_compression_pct": (1 - spans[codes == FULL_SCALE][0] / (2 * SWING * full)) * 100,
        "tap_current_ma": float(np.mean(supplies)) * 1e3,
        "tap_current_spread_ua": float(np.ptp(supplies)) * 1e6,
        "tap_input_cap_ff": max(caps.values()) * 1e15,
        "tap_input_cap_zero_ff": caps[0] * 1e15})
    return figures


NAMES = ["gm_full_scale_ms", "gm_full_scale_negative_ms", "gm_zero_us", "gm_nonlinearity_pct",
         "tap_compression_pct", "tap_current_ma", "tap_current_spread_ua", "tap_input_cap_ff",
         "tap_input_cap_zero_ff", "path_gain", "path_gain_negative", "path_peak",
         "path_bandwidth_ghz", "path_compression_pct", "polarity_ok", "bus_v", "output_cm_v",
         "zin_ohm", "sum_transresistance_ohm", "trim_low_mv", "trim_zero_mv", "trim_high_mv",
         "trim_step_mv", "trim_step_min_mv", "trim_step_max_mv", "trim_superposition_mv", "sum_supply_ma", "sum_own_ma",
         "taps_ma"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run standalone at this corner with the built netlists")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--folder", help="keep the decks and results here")
    args = parser.parse_args(argv)
    try:
        corner = (standalone_corner(args.corner, args.wire_scale) if args.corner
                  else spice.Corner.from_env())
        with tempfile.TemporaryDirectory(prefix="taps_") as scratch:
            figures = measure(corner, args.folder or scratch)
    except (spice.SimulationError, ValueError, OSError, KeyError, IndexError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    if any(not np.isfinite(figures[name]) for name in NAMES):
        print("taps: a figure is not finite", file=sys.stderr)
        return 1
    print(f"# gilbert Gm at {corner.name}, outputs at {figures['bus_v']:.3f} V (code, mS)")
    for code in range(0, FULL_SCALE + 1):
        print(f"#  {code:2d}  {figures['gm_table'][code]:7.4f}   {-code:3d}  "
              f"{figures['gm_table'][-code]:7.4f}")
    for name in NAMES:
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
