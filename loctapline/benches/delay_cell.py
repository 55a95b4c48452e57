import argparse
import copy
import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from loctapline import spice
from loctapline.measure import netlist
from loctapline.measure.group_delay import delay_at, group_delay, ripple
from loctapline.model import measure as blocks

CODES = blocks.CODES
DELAY_HZ = 1e8
RIPPLE_BAND = (1e8, 5e9)
SMALL_VPPD = 0.03
LARGE_VPPD = 0.3
PHASES = 1024
FRINGE_F_PER_FIN = 16e-18
FRINGE_CELLS = ["dcell", "dload"]


def fundamental(values):
    """Amplitude of the first harmonic of one period sampled at equal steps."""
    values = np.asarray(values, dtype=float)
    phase = 2 * np.pi * np.arange(values.size) / values.size
    return float(2 * abs(np.mean(values * np.exp(-1j * phase))))


def compression_pct(source, pins, out, small_vppd=SMALL_VPPD, large_vppd=LARGE_VPPD):
    """Gain lost by a large sine against a small one, both driven through the DC transfer
    curve and taken at their fundamental, output over the cell's own input pins."""
    source, pins, out = (np.asarray(values, dtype=float) for values in (source, pins, out))
    if source.ndim != 1 or pins.shape != source.shape or out.shape != source.shape:
        raise ValueError("the DC curve's columns differ in length")
    if source.size < 5 or not np.all(np.isfinite(pins)) or not np.all(np.isfinite(out)):
        raise ValueError("the DC curve is too short or holds values that are not finite")
    if np.any(np.diff(source) <= 0):
        raise ValueError("the DC sweep does not rise")
    if not small_vppd < large_vppd:
        raise ValueError("the small swing must be below the large one")
    if source[0] > -large_vppd / 2 or source[-1] < large_vppd / 2:
        raise ValueError(f"the DC sweep does not cover +-{large_vppd / 2:g} V")
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    gains = []
    for vppd in (small_vppd, large_vppd):
        drive = vppd / 2 * np.sin(phase)
        swing_in = fundamental(np.interp(drive, source, pins))
        if swing_in == 0:
            raise ValueError("the cell's input does not move")
        gains.append(fundamental(np.interp(drive, source, out)) / swing_in)
    return (1 - gains[1] / gains[0]) * 100


def figures(folder, log):
    """The bench's figures from a run of benches/dcell.sp in folder, with its log text."""
    folder = Path(folder)
    freq, response = blocks.complex_data(folder / "ac.txt")
    delay = group_delay(freq, response)
    curve = spice.read_wrdata(folder / "dc.txt", ["pins", "out"])
    return {
        "delay_ps": delay_at(freq, delay, DELAY_HZ) * 1e12,
        "ripple_ps": ripple(freq, delay, *RIPPLE_BAND) * 1e12,
        "compression_pct": compression_pct(curve["x"], curve["pins"], curve["out"]),
        "dc_gain_db": 20 * np.log10(abs(response[0])),
        "current_ma": blocks.figure(log, "dut_current") * 1e3,
    }


def measure(corner, dcode, gcode, folder):
    log = blocks.run_bench("dcell", corner, folder, {"codes.inc": blocks.codes_include(dcode, gcode)},
                           ["ac.txt", "dc.txt"])
    return figures(folder, log)


def fringe_corner(corner, folder):
    """The corner on a netlist whose delay cells carry the layout's contact fringe, 16 aF a fin
    on every source and drain to vss."""
    if corner.netlist is not None:
        text = corner.netlist.read_text()
    else:
        text = "".join(spice.leaf_subckt(spice.ROOT / "build/netlist" / f"{cell}.spice").read_text()
                       for cell in blocks.CELLS["dcell"])
    path = Path(folder) / "fringe.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.add_fringe(text, FRINGE_CELLS, FRINGE_F_PER_FIN))
    fringe = copy.copy(corner)
    fringe.netlist = path
    return fringe


def fringe_figures(corner, folder):
    """The codes that the code sweep picks with the fringe on, against tt's recorded gain."""
    # the code sweep measures through this module, so it is imported here
    from loctapline.benches.code_sweep import Search, sweep

    reference = json.loads(CODES.read_text())["corners"]["tt"]["dc_gain_db"]
    folder = Path(folder) / "fringe"
    fringe = fringe_corner(corner, folder)
    picked = sweep(Search(lambda dcode, gcode: measure(fringe, dcode, gcode, folder)), float(reference),
                   clamp=True)
    return {"fringe_code": picked["dcode"], "fringe_gcode": picked["gcode"],
            "fringe_delay_ps": picked["delay_ps"], "fringe_ripple_ps": picked["ripple_ps"]}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Delay cell at its corner's recorded codes, loaded by its next stages (benches/dcell.sp).")
    spice.corner_arguments(parser)
    parser.add_argument("--folder", help="keep the deck and its results here")
    args = parser.parse_args(argv)
    # the code sweep measures through this module, so it is imported here
    from loctapline.benches.code_sweep import GainWindowError

    try:
        corner = spice.corner_from(args)
        dcode, gcode = blocks.recorded_codes(corner.name)
        with tempfile.TemporaryDirectory(prefix="delay_cell_") as scratch:
            folder = args.folder or os.environ.get("SIGNOFF_DIR") or scratch
            found = measure(corner, dcode, gcode, folder)
            try:
                found.update(fringe_figures(corner, folder))
            except GainWindowError as reason:
                # The cell's own figures stand, and the fringe rows read no value, which fails
                # them. An error line would void every figure of the run.
                print(f"delay_cell: the fringe sweep has {reason}, so no fringe figure is printed",
                      file=sys.stderr)
    except (spice.SimulationError, blocks.MeasureError, ValueError, OSError, KeyError) as error:
        print(f"Error: delay_cell: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    print(f"dcode = {dcode}")
    print(f"gcode = {gcode}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
