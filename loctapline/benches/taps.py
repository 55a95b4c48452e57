import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import spice
from loctapline.benches import slicer_trim
from loctapline.model import measure as blocks

FULL_SCALE = 31
GM_CODES = blocks.TAP_CODES
CAP_CODES = [FULL_SCALE, 0]
SWING = 0.15                  # V peak differential at the source, 300 mVppd

SATURATION_STATES = {         # file key of each operating point: what it holds
    "-31": "-31 on the tap under test",
    "0": "0 on every tap",
    "31": "+31 on the tap under test",
    "all-31": "-31 on every tap",
    "all31": "+31 on every tap",
}
SIGNAL_PATH = {               # device name prefixes, any case
    "gilbert": ("nq", "nt"),                # quad, tail source
    "sumnode": ("nb", "na", "nl"),          # bus source, amplifier, load
}
OFF_DENSITY = 0.1e-6          # A a fin, below which a segment counts as switched off
GROUNDS = {"0", "gnd"}


def slope_at_zero(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not x[0] < 0 < x[-1]:
        raise ValueError("the sweep does not straddle zero")
    return float(np.interp(0.0, x, np.gradient(y, x)))


def compression_pct(x, y, swing=SWING):
    """Span of y over +-swing against the small-signal slope times the same span of x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape or x.size < 5:
        raise ValueError("the curve is too short or its columns differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise ValueError("the curve holds values that are not finite or does not rise")
    if x[0] > -swing or x[-1] < swing:
        raise ValueError(f"the curve does not cover +-{swing:g} V")
    slope = slope_at_zero(x, y)
    if slope == 0:
        raise ValueError("the curve is flat at zero")
    span = np.interp(swing, x, y) - np.interp(-swing, x, y)
    return float((1 - span / (2 * swing * slope)) * 100)


def nonlinearity_pct(gm, full_scale=FULL_SCALE):
    """Largest departure of the measured codes from the line through zero and full scale."""
    full = gm[full_scale]
    if full == 0:
        raise ValueError("the tap has no gm at full scale")
    return max(abs(value - full * code / full_scale) for code, value in gm.items()) / abs(full) * 100


def figures(folder, log):
    """The bench's figures from a run of benches/tap.sp in folder, with its log text."""
    folder = Path(folder)
    gm = blocks.tagged_rows(log, "GM", GM_CODES)
    current = blocks.tagged_rows(log, "CURRENT", GM_CODES)
    path = blocks.tagged_rows(log, "PATH", GM_CODES)
    caps = blocks.tagged_rows(log, "CAP", CAP_CODES)
    curve = spice.read_wrdata(folder / "curve.txt", ["current"])
    output = spice.read_wrdata(folder / "path.txt", ["output"])
    drawn = [current[code] for code in GM_CODES]
    positive, negative = path[FULL_SCALE], path[-FULL_SCALE]
    return {
        "gm_full_scale_ms": gm[FULL_SCALE] * 1e3,
        "gm_full_scale_negative_ms": gm[-FULL_SCALE] * 1e3,
        "gm_zero_us": abs(gm[0]) * 1e6,
        "gm_nonlinearity_pct": nonlinearity_pct(gm),
        "tap_compression_pct": compression_pct(curve["x"], curve["current"]),
        "tap_current_ma": float(np.mean(drawn)) * 1e3,
        "tap_current_spread_ua": float(np.ptp(drawn)) * 1e6,
        "tap_input_cap_ff": max(caps.values()) * 1e15,
        "tap_input_cap_zero_ff": caps[0] * 1e15,
        "path_gain": positive,
        "path_gain_negative": negative,
        "path_compression_pct": compression_pct(output["x"], output["output"]),
        "polarity_ok": float(gm[FULL_SCALE] > 0 > gm[-FULL_SCALE] and positive > 0 > negative),
    }


# SATURATION

class Device(NamedTuple):
    instance: str
    name: str
    model: str
    code: str
    vds: float
    vdssat: float
    current: float
    fins: int

    @property
    def margin(self):
        return self.vds - self.vdssat

    @property
    def label(self):
        return f"{self.instance}.{self.name}"


class Saturation(NamedTuple):
    measured: list
    off: list

    @property
    def worst(self):
        return min(self.measured, key=lambda device: device.margin)

    def figures(self):
        return {
            "saturation_margin_mv": self.worst.margin * 1e3,
            "saturation_devices": len(self.measured),
            "saturation_off_devices": len(self.off),
        }

    def line(self):
        worst = self.worst
        return (f"least saturation margin: {worst.label} ({worst.model}) at {SATURATION_STATES.get(worst.code, worst.code)}, "
                f"vds {worst.vds * 1e3:.1f} mV against vdssat {worst.vdssat * 1e3:.1f} mV")


def netlist_lines(path):
    """Lines of a SPICE file as lowercase fields, continuations joined, comments dropped."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: a continuation line opens the file")
            lines[-1].extend(text[1:].split())
        else:
            lines.append(text.split())
    return lines


def read_cells(path):
    """Ports and transistors (name, drain, gate, source, model, fins) of each subcircuit."""
    cells, current = {}, None
    for fields in netlist_lines(path):
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"{path}: a .subckt line without a name")
            current = fields[1]
            ports = fields[2:fields.index("params:")] if "params:" in fields else fields[2:]
            cells[current] = ([port for port in ports if "=" not in port], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("n"):
            if len(fields) < 6:
                raise ValueError(f"{path}: cannot read the device line {' '.join(fields)!r}")
            name, drain, gate, source, _bulk, model = fields[:6]
            cells[current][1].append((name, drain, gate, source, model, fins(fields, path)))
    return cells


def fins(fields, path):
    """nfin times nf of a device line; a line without nfin is an error."""
    values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    try:
        return int(float(values["nfin"])) * int(float(values.get("nf", "1")))
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no fin count on the device line {' '.join(fields)!r}") from None


def read_instances(path, cells=None):
    """Top-level instances of the given subcircuits, or of every one when cells is None:
    instance name to (nodes, subcircuit)."""
    instances, depth = {}, 0
    for fields in netlist_lines(path):
        if fields[0] == ".subckt":
            depth += 1
        elif fields[0] == ".ends":
            depth -= 1
        elif depth == 0 and fields[0].startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            if words and (cells is None or words[-1] in cells):
                instances[fields[0]] = (words[:-1], words[-1])
    return instances


def read_nodes(path):
    """Node voltages of the last point of an ASCII raw file, the end of a state's power-up
    sweep."""
    try:
        nodes = slicer_trim.raw_solutions(path)[-1]
    except slicer_trim.TrimError as error:
        raise ValueError(str(error)) from None
    if not nodes:
        raise ValueError(f"{path} holds no node voltages")
    return nodes


def read_show(path):
    """Operating-point parameters from 'show all', as text: device to {parameter: value}."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    devices, names = {}, None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields:
            names = None
        elif fields[0] == "device":
            names = [name.lower() for name in fields[1:]]
            for name in names:
                if name in devices:
                    raise ValueError(f"{path}: {name} is listed twice")
                devices[name] = {}
        elif names is None:
            continue                # a device type's title line
        elif len(fields) != len(names) + 1:
            raise ValueError(f"{path}: cannot read {line.strip()!r}")
        else:
            for name, value in zip(names, fields[1:]):
                devices[name][fields[0].lower()] = value
    if not devices:
        raise ValueError(f"{path} lists no devices")
    return devices


def show_value(show, device, parameter):
    text = show.get(device, {}).get(parameter)
    if text is None:
        raise ValueError(f"{device} has no {parameter}")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{device}: cannot read {parameter} {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{device}: {parameter} is {text}")
    return value


def polarity(model):
    if model.startswith("nmos"):
        return 1
    if model.startswith("pmos"):
        return -1
    raise ValueError(f"model {model} is neither nmos nor pmos")


def signal_path(cells):
    """The selected transistors of each signal-path cell; a cell with none is an error."""
    selected = {}
    for cell, prefixes in SIGNAL_PATH.items():
        if cell not in cells:
            raise ValueError(f"cells.spice holds no subcircuit {cell}")
        selected[cell] = [device for device in cells[cell][1] if device[0].startswith(prefixes)]
        if not selected[cell]:
            names = ", ".join(f"{prefix.capitalize()}*" for prefix in prefixes)
            raise ValueError(f"{cell} has no signal-path device (named {names})")
    return selected


def operating_points(instances, selected, cells, nodes, show, code):
    """Every selected transistor of every instance at one code."""
    out = []
    for instance, (outer, cell) in instances.items():
        ports = cells[cell][0]
        if len(outer) != len(ports):
            raise ValueError(f"{instance} has {len(outer)} nodes, {cell} has {len(ports)} ports")

        def volts(node):
            if node in ports:
                node = outer[ports.index(node)]
            elif node not in GROUNDS:
                node = f"{instance}.{node}"
            if node in GROUNDS:
                return 0.0
            if node not in nodes:
                raise ValueError(f"no voltage of node {node} at code {code}")
            return nodes[node]

        for name, drain, _gate, source, model, count in selected[cell]:
            device = f"n.{instance}.{name}"
            shown = show.get(device, {}).get("model")
            if shown is not None and shown.lower() != model:
                raise ValueError(f"{device} is {shown} at code {code}, {model} in cells.spice")
            out.append(Device(instance, name, model, code,
                              polarity(model) * (volts(drain) - volts(source)),
                              show_value(show, device, "vdssat"),
                              show_value(show, device, "ids"), count))
    return out


def saturation(folder, codes=tuple(SATURATION_STATES), deck="run.sp"):
    """vds - vdssat of the signal-path transistors from the deck's operating points at rest."""
    folder = Path(folder)
    cells = read_cells(folder / "cells.spice")
    selected = signal_path(cells)
    instances = read_instances(folder / deck, cells)
    for cell in SIGNAL_PATH:
        if not any(used == cell for _, used in instances.values()):
            raise ValueError(f"{deck} has no instance of {cell}")
    instances = {name: value for name, value in instances.items() if value[1] in SIGNAL_PATH}

    measured, off = [], []
    for code in codes:
        nodes = read_nodes(folder / f"sat_nodes_{code}.txt")
        show = read_show(folder / f"sat_show_{code}.txt")
        for device in operating_points(instances, selected, cells, nodes, show, code):
            (off if abs(device.current) < OFF_DENSITY * device.fins else measured).append(device)
    if not measured:
        raise ValueError("every signal-path device is off")
    return Saturation(measured, off)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Gilbert tap into the summing node, from a run of benches/tap.sp.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--log", default="run.log", help="the run's ngspice log, in the folder")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise ValueError("no run folder: give --folder or run as the bench's post under signoff")
        found = figures(args.folder, (Path(args.folder) / args.log).read_text(errors="replace"))
        margin = saturation(args.folder)
        found.update(margin.figures())
        for name, value in found.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except (spice.SimulationError, blocks.MeasureError, ValueError, OSError) as error:
        print(f"Error: taps: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    print(margin.line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
