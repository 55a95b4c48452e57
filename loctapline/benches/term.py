import argparse
import copy
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loctapline import spice
from loctapline.measure import netlist
from loctapline.model import measure as blocks

CELLS = ["term", "bias", "dcell", "dload", "gilbert", "sumnode"]
REFERENCE_OHM = 100.0
BAND_HZ = (2.5e9, 3.75e9, 5e9)      # the points of every ac lin 3 run of term.sp
LEAK_HZ = 2.5e9
LOSS_HZ = 5e9
SLOW_HZ = 1e6
TEST_CURRENT = 1.0                  # A at AC into the pads
FREQUENCY_TOLERANCE = 1e-6
DRIVE_TOLERANCE = 1e-3              # the bare L-pad's output, muted run against open run
CLOSED_FRACTION = 0.01              # of the open level, around the closed level
FINAL_S = 1e-9                      # end of the transient that gives the closed level
FLAT_FRACTION = 1e-3                # of the open level, spread allowed over a flat stretch
OPEN_S = 0.5e-9                     # before the mute edge, the open level
FRINGE_F_PER_FIN = 16e-18
SWITCH_DEVICES = ["nswn", "nswp"]
OUTPUTS = ["impedance.txt", "pads.txt", "slow.txt", "open.txt", "muted.txt", "close.txt"]
PARALLEL_RUNS = 2


class TermError(RuntimeError):
    pass


# READING

def read_points(path, names, frequencies):
    """Complex columns of a wrdata file, one row at each of the frequencies given."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    data = spice.read_wrdata(path, columns)
    found = data["x"]
    if len(found) != len(frequencies) or np.any(
            np.abs(found / np.asarray(frequencies, dtype=float) - 1) > FREQUENCY_TOLERANCE):
        raise TermError(f"{path}: points at {list(found)} Hz, expected {list(frequencies)}")
    return {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names}


def at(values, frequency, frequencies=BAND_HZ):
    return complex(values[list(frequencies).index(frequency)])


# FIGURES

def return_loss_db(impedance, reference=REFERENCE_OHM):
    """Reflection of an impedance against the reference, in dB, negative for a good match."""
    impedance = complex(impedance)
    if not np.isfinite(impedance) or impedance == reference or impedance + reference == 0:
        raise TermError(f"no finite return loss for an impedance of {impedance} ohm")
    return float(20 * np.log10(abs((impedance - reference) / (impedance + reference))))


def leak_ratio(open_level, muted_level):
    """Muted over open output of the same drive, in size."""
    open_level, muted_level = complex(open_level), complex(muted_level)
    if not (np.isfinite(open_level) and np.isfinite(muted_level)) or open_level == 0:
        raise TermError("the open output is zero or not finite")
    return abs(muted_level) / abs(open_level)


def added_loss_db(bare_level, switched_level):
    """Loss of the output with the switch off against the bare L-pad's, in dB."""
    return float(-20 * np.log10(leak_ratio(bare_level, switched_level)))


def off_conductance(switched_level, bare_level, current=TEST_CURRENT):
    """Conductance that the open switch adds across the outputs, from both outputs under the
    same test current at a low frequency."""
    switched_level, bare_level = complex(switched_level), complex(bare_level)
    if switched_level == 0 or bare_level == 0:
        raise TermError("an output does not move under the test current")
    conductance = (current / switched_level - current / bare_level).real
    if not np.isfinite(conductance) or conductance <= 0:
        raise TermError(f"the open switch adds {conductance:g} S across the outputs")
    return float(conductance)


def crossing_time(time, values, level):
    """First time a rising waveform crosses level, interpolated."""
    above = np.nonzero(values >= level)[0]
    if not len(above) or above[0] == 0:
        raise TermError("the mute edge does not rise through half its swing inside the run")
    k = above[0]
    return float(time[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1])
                 * (time[k] - time[k - 1]))


def close_time(time, mute, level, fraction=CLOSED_FRACTION):
    """Seconds from mute rising through half its swing to the last time the output stands
    further than fraction of its open level from where it closes."""
    time = np.asarray(time, dtype=float)
    mute = np.asarray(mute, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.ndim != 1 or mute.shape != time.shape or level.shape != time.shape or time.size < 5:
        raise TermError("the transient's columns are too short or differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(mute)) and np.all(np.isfinite(level))):
        raise TermError("the transient holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise TermError("the transient's time does not rise")
    edge = crossing_time(time, mute, (mute.min() + mute.max()) / 2)

    before = (time >= edge - OPEN_S) & (time < edge)
    final = time >= time[-1] - FINAL_S
    if before.sum() < 2 or final.sum() < 2 or time[-1] - FINAL_S <= edge:
        raise TermError("the transient does not hold the open and closed levels around the edge")
    open_level = float(np.mean(level[before]))
    if open_level == 0:
        raise TermError("no input at the outputs before the mute edge")
    scale = abs(open_level)
    if np.ptp(level[before]) > FLAT_FRACTION * scale:
        raise TermError("the open level moves before the mute edge")
    closed = float(np.mean(level[final]))
    if np.ptp(level[final]) > FLAT_FRACTION * scale:
        raise TermError("the closed level still moves at the end of the run")

    outside = np.nonzero((time > edge) & (np.abs(level - closed) > fraction * scale))[0]
    if not len(outside):
        return 0.0
    k = outside[-1]
    if k + 1 >= len(time) or final[k]:
        raise TermError("the output settles only at the end of the run")
    band = closed + np.sign(level[k] - closed) * fraction * scale
    last = time[k] + (band - level[k]) / (level[k + 1] - level[k]) * (time[k + 1] - time[k])
    return float(last - edge)


def figures(folder):
    """The deck's figures from a run of benches/term.sp in folder."""
    folder = Path(folder)
    pads = read_points(folder / "pads.txt", ["switched", "bare"], BAND_HZ)
    slow = read_points(folder / "slow.txt", ["switched", "bare"], [SLOW_HZ])
    opened = read_points(folder / "open.txt", ["switched", "bare"], BAND_HZ)
    muted = read_points(folder / "muted.txt", ["switched", "bare"], BAND_HZ)
    if np.max(np.abs(muted["bare"] / opened["bare"] - 1)) > DRIVE_TOLERANCE:
        raise TermError(f"{folder}: the bare L-pad's output differs between the open and the "
                        "muted run, so the drive is not the same")
    close = spice.read_wrdata(folder / "close.txt", ["mute", "level"])
    return {
        "mute_leak": leak_ratio(at(opened["switched"], LEAK_HZ), at(muted["switched"], LEAK_HZ)),
        "return_loss_2g5_db": return_loss_db(at(pads["switched"], 2.5e9)),
        "return_loss_5g_db": return_loss_db(at(pads["switched"], 5e9)),
        "bare_return_loss_2g5_db": return_loss_db(at(pads["bare"], 2.5e9)),
        "bare_return_loss_5g_db": return_loss_db(at(pads["bare"], 5e9)),
        "added_loss_5g_db": added_loss_db(at(opened["bare"], LOSS_HZ),
                                          at(opened["switched"], LOSS_HZ)),
        "off_conductance": off_conductance(slow["switched"][0], slow["bare"][0]),
        "mute_close_s": close_time(close["x"], close["mute"], close["level"]),
    }


# RUNS

def run(corner, folder, codes):
    blocks.run_bench("term", corner, folder, {"codes.inc": codes}, OUTPUTS)
    return figures(folder)


def fringe_corner(corner, folder):
    """The corner on a netlist whose mute switch carries the layout's contact fringe, 16 aF a
    fin on every source and drain to vss."""
    if corner.netlist is not None:
        text = corner.netlist.read_text()
    else:
        text = "".join(spice.leaf_subckt(spice.ROOT / "build/netlist" / f"{cell}.spice").read_text()
                       for cell in CELLS)
    path = Path(folder) / "fringe.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.add_fringe(text, ["term"], FRINGE_F_PER_FIN, devices=SWITCH_DEVICES))
    fringe = copy.copy(corner)
    fringe.netlist = path
    return fringe


def measure(corner, folder):
    folder = Path(folder)
    codes = blocks.codes_include(*blocks.recorded_codes(corner.name))
    fringe = fringe_corner(corner, folder / "fringe")
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        plain = pool.submit(run, corner, folder / "plain", codes)
        laid_out = pool.submit(run, fringe, folder / "fringe", codes)
        found, with_fringe = plain.result(), laid_out.result()
    out = {
        "mute_leak_pct": found["mute_leak"] * 100,
        "return_loss_2g5_db": found["return_loss_2g5_db"],
        "return_loss_5g_db": found["return_loss_5g_db"],
        "bare_return_loss_2g5_db": found["bare_return_loss_2g5_db"],
        "bare_return_loss_5g_db": found["bare_return_loss_5g_db"],
        "added_loss_5g_db": found["added_loss_5g_db"],
    }
    for name in ["return_loss_2g5_db", "return_loss_5g_db", "added_loss_5g_db"]:
        out[f"fringe_{name}"] = with_fringe[name]
    out["off_conductance"] = found["off_conductance"]
    out["mute_close_ns"] = found["mute_close_s"] * 1e9
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Termination with its mute switch against a bare L-pad (benches/term.sp).")
    spice.corner_arguments(parser)
    parser.add_argument("--folder", help="keep the decks and their results here")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_from(args)
        with tempfile.TemporaryDirectory(prefix="term_") as scratch:
            folder = args.folder or os.environ.get("SIGNOFF_DIR") or scratch
            found = measure(corner, folder)
    except (TermError, spice.SimulationError, blocks.MeasureError, ValueError, OSError,
            KeyError) as error:
        print(f"Error: term: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
