"""Pick the delay code and the termination trim code at each locked corner and record them."""

import argparse
import json
import math
import sys
import tempfile

from loctapline import spice
from loctapline.benches.delay_cell import CODES, fringe_corner, measure
from loctapline.model.measure import MeasureError

TARGET_PS = 50.0
GCODE_NOMINAL = 4
GAIN_WINDOW_DB = 1.0
DCODE_TOP = 31
GCODE_TOP = 7
FIGURES = ("delay_ps", "ripple_ps", "dc_gain_db")


class GainWindowError(ValueError):
    """No gcode brings the DC gain inside the window of the reference."""


class Search:
    """Codes from measured figures. A higher dcode gives a longer delay."""

    def __init__(self, evaluate, log=None):
        self.evaluate = evaluate
        self.log = log
        self.results = {}

    def figures(self, dcode, gcode):
        if (dcode, gcode) not in self.results:
            figures = self.evaluate(dcode, gcode)
            missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
            if missing:
                raise spice.SimulationError(f"dcode {dcode} gcode {gcode}: no figure for {', '.join(missing)}")
            self.results[dcode, gcode] = figures
            if self.log:
                self.log(f"dcode {dcode:2d} gcode {gcode} delay {figures['delay_ps']:6.2f} ps "
                         f"ripple {figures['ripple_ps']:5.2f} ps gain {figures['dc_gain_db']:+6.2f} dB")
        return self.results[dcode, gcode]

    def delay(self, dcode, gcode):
        return self.figures(dcode, gcode)["delay_ps"]

    def nearest(self, gcode, codes):
        return min(codes, key=lambda code: abs(self.delay(code, gcode) - TARGET_PS))

    def bisect(self, gcode, clamp=False):
        """The dcode nearest the target; with clamp, the nearer end where the target is out of reach."""
        low, high = 0, DCODE_TOP
        while high - low > 1:
            middle = (low + high) // 2
            if self.delay(middle, gcode) < TARGET_PS:
                low = middle
            else:
                high = middle

        # the ends are taken without a measurement, so check that they bracket the target
        if self.delay(low, gcode) >= TARGET_PS or self.delay(high, gcode) < TARGET_PS:
            if clamp:
                return self.nearest(gcode, [0, DCODE_TOP])
            raise spice.SimulationError(
                f"{TARGET_PS} ps is out of reach at gcode {gcode}: {self.delay(0, gcode):.2f} ps at "
                f"dcode 0 and {self.delay(DCODE_TOP, gcode):.2f} ps at dcode {DCODE_TOP}")
        return self.nearest(gcode, [low, high])

    def walk(self, gcode, start):
        """The dcode nearest the target at this gcode, stepping from a nearby code."""
        code = start
        if self.delay(code, gcode) < TARGET_PS:
            while code < DCODE_TOP and self.delay(code, gcode) < TARGET_PS:
                code += 1
            pair = [code - 1, code]
        else:
            while code > 0 and self.delay(code, gcode) >= TARGET_PS:
                code -= 1
            pair = [code, code + 1]
        return self.nearest(gcode, pair)

    def table(self, clamp=False):
        """The dcode nearest the target for every gcode."""
        start = self.bisect(GCODE_NOMINAL, clamp)
        best = {GCODE_NOMINAL: start}
        for direction in (range(GCODE_NOMINAL + 1, GCODE_TOP + 1), range(GCODE_NOMINAL - 1, -1, -1)):
            code = start
            for gcode in direction:
                code = self.walk(gcode, code)
                best[gcode] = code
        return {gcode: (best[gcode], self.figures(best[gcode], gcode)) for gcode in sorted(best)}


def pick_gcode(table, reference_gain_db):
    """Least ripple among the gcodes whose DC gain lies within the window of the reference."""
    if reference_gain_db is None or not math.isfinite(reference_gain_db):
        raise ValueError("no reference gain: the tt codes must be recorded first")
    allowed = [gcode for gcode, (_, figures) in table.items()
               if abs(figures["dc_gain_db"] - reference_gain_db) <= GAIN_WINDOW_DB]
    if not allowed:
        gains = ", ".join(f"{figures['dc_gain_db']:+.2f}" for _, figures in table.values())
        raise GainWindowError(f"no gcode within {GAIN_WINDOW_DB} dB of {reference_gain_db:+.2f} dB (gains {gains})")
    return min(allowed, key=lambda gcode: table[gcode][1]["ripple_ps"])


def sweep(search, reference_gain_db=None, clamp=False):
    """Codes for one corner. Without a reference the corner is tt and its own nominal gcode sets it.
    With clamp a delay out of reach gives the end code nearest it, for the figures to show."""
    table = search.table(clamp)
    if reference_gain_db is None:
        reference_gain_db = table[GCODE_NOMINAL][1]["dc_gain_db"]
    gcode = pick_gcode(table, reference_gain_db)
    dcode, figures = table[gcode]
    return {"dcode": dcode, "gcode": gcode,
            "delay_ps": round(figures["delay_ps"], 3), "ripple_ps": round(figures["ripple_ps"], 3),
            "dc_gain_db": round(figures["dc_gain_db"], 3)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(spice.corner_table()),
                        help="corner to sweep, repeatable (default every locked corner)")
    parser.add_argument("--folder", help="keep the decks here")
    args = parser.parse_args(argv)
    names = args.corner or list(spice.corner_table())
    names.sort(key=lambda name: name != "tt")
    table = json.loads(CODES.read_text()) if CODES.exists() else {}
    corners = table.get("corners", {})

    # a corner that fails keeps no codes from an earlier sweep
    for name in names:
        corners.pop(name, None)

    status = 0
    try:
        with tempfile.TemporaryDirectory(prefix="code_sweep_") as scratch:
            for name in names:
                corner = spice.corner_named(name)
                folder = args.folder or scratch
                search = Search(lambda dcode, gcode: measure(corner, dcode, gcode, folder),
                                log=lambda line: print(f"{name} {line}", flush=True))
                reference = None
                if name != "tt":
                    if "tt" not in corners or "dc_gain_db" not in corners["tt"]:
                        raise ValueError("sweep tt first: its gain is the reference of the other corners")
                    reference = float(corners["tt"]["dc_gain_db"])
                corners[name] = sweep(search, reference)
                print(f"{name}: " + " ".join(f"{key} = {value}" for key, value in corners[name].items()),
                      flush=True)

                # again with the layout's contact fringe, recorded beside the codes
                if reference is None:
                    reference = corners[name]["dc_gain_db"]
                fringe = fringe_corner(corner, folder)
                search = Search(lambda dcode, gcode: measure(fringe, dcode, gcode, folder),
                                log=lambda line: print(f"{name} fringe {line}", flush=True))
                corners[name]["fringe"] = sweep(search, reference, clamp=True)
                print(f"{name} fringe: " + " ".join(f"{key} = {value}"
                                                    for key, value in corners[name]["fringe"].items()),
                      flush=True)
                write(corners)
    except (spice.SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"code_sweep: {error}", file=sys.stderr)
        status = 1
    write(corners)
    return status


def write(corners):
    table = {"generator": "python3 -m loctapline.benches.code_sweep",
             "corners": {name: corners[name] for name in spice.corner_table() if name in corners}}
    CODES.write_text(json.dumps(table, indent=2) + "\n")


if __name__ == "__main__":
    sys.exit(main())
