"""Pick the delay-bias and gm3 trim codes at each corner and record them."""

import argparse
import json
import sys
import tempfile

from loctapline import spice
from loctapline.benches.delay_cell import CODES, CORNERS, measure, standalone_corner

TARGET_PS = 50.0
GCODE_NOMINAL = 4


def sweep(name, folder, log):
    corner = standalone_corner(name)
    results = {}

    def run(dcode, gcode):
        if (dcode, gcode) not in results:
            results[dcode, gcode] = measure(corner, dcode, gcode, folder, transient=False)
            figures = results[dcode, gcode]
            print(f"{name} dcode {dcode:2d} gcode {gcode} delay {figures['delay_ps']:6.2f} ps "
                  f"ripple {figures['ripple_ps']:5.2f} ps gain {figures['dc_gain_db']:6.2f} dB",
                  file=log, flush=True)
        return results[dcode, gcode]

    def nearest(gcode, dcodes):
        return min(dcodes, key=lambda dcode: abs(run(dcode, gcode)["delay_ps"] - TARGET_PS))

    # Delay falls as dcode rises, so a bisection finds the neighbourhood and the
    # neighbours settle it.
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if run(middle, GCODE_NOMINAL)["delay_ps"] > TARGET_PS:
            low = middle
        else:
            high = middle
    dcode = nearest(GCODE_NOMINAL, [low, high])

    gcode = min(range(8), key=lambda code: run(dcode, code)["ripple_ps"])
    dcode = nearest(gcode, [code for code in (dcode - 1, dcode, dcode + 1) if 0 <= code <= 31])
    figures = run(dcode, gcode)
    return {"dcode": dcode, "gcode": gcode,
            "delay_ps": round(figures["delay_ps"], 3), "ripple_ps": round(figures["ripple_ps"], 3)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to sweep, repeatable (default tt)")
    parser.add_argument("--folder", help="keep the decks here")
    args = parser.parse_args(argv)
    names = args.corner or ["tt"]
    table = json.loads(CODES.read_text()) if CODES.exists() else {}
    corners = table.get("corners", {})
    try:
        with tempfile.TemporaryDirectory(prefix="code_sweep_") as scratch:
            for name in names:
                corners[name] = sweep(name, args.folder or scratch, sys.stdout)
    except (spice.SimulationError, ValueError) as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        return 1
    for name in CORNERS:
        if name not in corners and "tt" in corners:
            corners[name] = {key: corners["tt"][key] for key in ("dcode", "gcode")}
            corners[name]["note"] = "not swept; the codes of tt are entered"
    for name, entry in corners.items():
        if name in names:
            entry.pop("note", None)
    table = {"generator": "python3 -m loctapline.benches.code_sweep",
             "corners": {name: corners[name] for name in CORNERS if name in corners}}
    CODES.write_text(json.dumps(table, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
