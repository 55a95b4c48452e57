"""Delay-cell bench: one dcell with its bias, loaded by a real next stage, at the recorded codes."""

import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from loctapline import spice
from loctapline.measure.group_delay import delay_at, group_delay, ripple

CODES = spice.ROOT / "data" / "delay_codes.json"

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss_hot": dict(process="ss", vdd=0.665, temp=100, rscale=1.15, cscale=1.10),
    "ss_cold": dict(process="ss", vdd=0.665, temp=0, rscale=1.15, cscale=1.10),
    "ff_cold": dict(process="ff", vdd=0.735, temp=0, rscale=0.85, cscale=0.90),
}

CELLS = ["bias", "dcell", "dload", "gilbert"]
TRIMS = "dcode4 dcode3 dcode2 dcode1 dcode0 gcode2 gcode1 gcode0"
SMALL_VPPD = 0.03
LARGE_VPPD = 0.3
SINE_HZ = 1e9


def standalone_corner(name, wire_scale=1.0):
    if name not in CORNERS:
        raise spice.SimulationError(f"unknown corner {name}; known: {', '.join(CORNERS)}")
    return spice.Corner(name=name, wire_scale=wire_scale, **CORNERS[name])


def recorded_codes(name):
    table = json.loads(CODES.read_text())["corners"]
    if name not in table:
        raise spice.SimulationError(f"{CODES} has no codes for corner {name}")
    return int(table[name]["dcode"]), int(table[name]["gcode"])


def has_gilbert(corner):
    if corner.netlist is not None:
        return re.search(r"^\s*\.subckt\s+gilbert\b", corner.netlist.read_text(), re.I | re.M) is not None
    return (spice.ROOT / "build/netlist/gilbert.spice").exists()


def deck(corner, dcode, gcode, stimulus):
    gilbert = has_gilbert(corner)
    cells = [cell for cell in CELLS if cell != "gilbert" or gilbert]
    codes = "".join(f"vdcode{bit} dcode{bit} 0 {{{'vdd' if dcode >> bit & 1 else 0}}}\n" for bit in range(5))
    codes += "".join(f"vgcode{bit} gcode{bit} 0 {{{'vdd' if gcode >> bit & 1 else 0}}}\n" for bit in range(3))
    if gilbert:
        # tap at code 0 (w5..w0 low) into the summing-node level
        tap = ("Xtap outp outn tapp tapn 0 0 0 0 0 0 vbf vdd 0 gilbert\n"
               "vtapp tapp 0 0.4\nvtapn tapn 0 0.4\n")
    else:
        tap = "Xtap outp outn vcm vbd vdd 0 dload\n"
    return ("* delay cell bench\n" + corner.header_text() + corner.netlist_text(cells)
            + f"""
vsup vdd 0 {{vdd}}
vdut vdd vdd_dut 0
vvcm vcm 0 {{0.71*vdd}}
vmute mute 0 0
{codes}
Xbias vbd vbf vdd 0 bias
{stimulus}
Xdut inp inn outp outn vcm mute {TRIMS} vbd vdd_dut 0 dcell
Xnext outp outn nextp nextn vcm mute {TRIMS} vbd vdd 0 dcell
{tap}""")


def ac_run(corner, dcode, gcode, folder):
    stimulus = "vinp inp 0 dc {0.71*vdd} ac 0.5\nvinn inn 0 dc {0.71*vdd} ac -0.5\n"
    text = deck(corner, dcode, gcode, stimulus) + """
.control
op
print i(vdut)
ac dec 400 1e6 2e10
set wr_singlescale
let h = v(outp) - v(outn)
wrdata ac.txt real(h) imag(h)
.endc
.end
"""
    (Path(folder) / "ac.txt").unlink(missing_ok=True)
    log = spice.run(text, folder, "ac")
    current = spice.measured(log, "i(vdut)")
    data = spice.read_wrdata(Path(folder) / "ac.txt", ["re", "im"])
    return current, data["x"], data["re"] + 1j * data["im"]


def sine_gain(corner, dcode, gcode, folder, vppd, name):
    amplitude = vppd / 4
    stimulus = (f"vinp inp 0 dc {{0.71*vdd}} sin({{0.71*vdd}} {amplitude} {SINE_HZ:g})\n"
                f"vinn inn 0 dc {{0.71*vdd}} sin({{0.71*vdd}} {-amplitude} {SINE_HZ:g})\n")
    periods_settle, periods_kept = 3, 4
    stop = (periods_settle + periods_kept) / SINE_HZ
    text = deck(corner, dcode, gcode, stimulus) + f"""
.control
tran 2p {stop:g} 0 2p
linearize v(outp) v(outn) v(inp) v(inn)
set wr_singlescale
wrdata {name}.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
"""
    (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
    spice.run(text, folder, name)
    data = spice.read_wrdata(Path(folder) / f"{name}.txt", ["out", "in"])
    time = data["x"]
    kept = time >= periods_settle / SINE_HZ
    if np.count_nonzero(kept) < 100 or time[-1] < stop * 0.999:
        raise spice.SimulationError(f"{name}: the transient stopped at {time[-1]:g} s")
    phasor = np.exp(-2j * np.pi * SINE_HZ * time[kept])
    out = abs(np.trapezoid(data["out"][kept] * phasor, time[kept]))
    inp = abs(np.trapezoid(data["in"][kept] * phasor, time[kept]))
    return out / inp


def measure(corner, dcode, gcode, folder, transient=True):
    current, freq, response = ac_run(corner, dcode, gcode, folder)
    delay = group_delay(freq, response)
    figures = {
        "delay_ps": delay_at(freq, delay, 1e8) * 1e12,
        "ripple_ps": ripple(freq, delay, 1e8, 5e9) * 1e12,
        "dc_gain_db": 20 * np.log10(abs(response[0])),
        "current_ma": current * 1e3,
    }
    if transient:
        small = sine_gain(corner, dcode, gcode, folder, SMALL_VPPD, "small")
        large = sine_gain(corner, dcode, gcode, folder, LARGE_VPPD, "large")
        figures["compression_pct"] = (1 - large / small) * 100
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run standalone at this corner with the built netlists")
    parser.add_argument("--folder", help="keep the decks and results here")
    args = parser.parse_args(argv)
    try:
        corner = standalone_corner(args.corner) if args.corner else spice.Corner.from_env()
        dcode, gcode = recorded_codes(corner.name)
        with tempfile.TemporaryDirectory(prefix="delay_cell_") as scratch:
            figures = measure(corner, dcode, gcode, args.folder or scratch)
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"delay_cell: {error}", file=sys.stderr)
        return 1
    names = ["delay_ps", "ripple_ps", "compression_pct", "dc_gain_db", "current_ma"]
    if any(name not in figures or not np.isfinite(figures[name]) for name in names):
        print("delay_cell: a figure is missing", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.4g}")
    print(f"dcode = {dcode}")
    print(f"gcode = {gcode}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
