import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from loctapline import weight_step

OUTPUT = Path(__file__).resolve().parents[2] / "doc/img/weight_step.png"
GENERATOR = "python3 -m loctapline.plots.weight_step"
SHOWN_UI = 30


def deviation(runs, key, reference, name):
    t = runs[key]["x"]
    return t, runs[key][name] - np.interp(t, runs[reference]["x"], runs[reference][name])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot", choices=weight_step.CORNERS)
    parser.add_argument("--folder", default=str(weight_step.spice.ROOT / "build/runs/weight_step"))
    args = parser.parse_args(argv)

    corner = weight_step.spice.corner_named(args.corner)
    runs, _ = weight_step.run_all([corner], args.folder, 1, reuse=True)
    runs = runs[corner.name]
    t_step = weight_step.step_time()

    figure, (gates, bias, slicer) = plt.subplots(3, 1, figsize=(7.0, 6.4), dpi=110, sharex=True)
    for case, color in zip(weight_step.CASES, ("tab:red", "tab:blue")):
        code_from, code_to = weight_step.CASES[case]
        key = (code_from, code_to)
        t = runs[key]["x"]
        shown = (t >= t_step - 2 * weight_step.UI) & (t <= t_step + SHOWN_UI * weight_step.UI)
        x = (t[shown] - t_step) * 1e9
        label = f"{code_from} to {code_to}"
        if case == "segment":
            gates.plot(x, runs[key]["gate16"][shown] * 1e3, color=color, label="16-unit tail gate")
            gates.plot(x, runs[key]["gate8"][shown] * 1e3, color=color, linestyle="--", label="8-unit tail gate")
        _, vbf = deviation(runs, key, (code_from, code_from), "vbf")
        bias.plot(x, vbf[shown] * 1e3, color=color, label=label)
        _, held = deviation(runs, key, (code_to, code_to), "slicer")
        slicer.plot(x, held[shown] * 1e3, color=color, label=label)

    gates.set_ylabel("tap 2 tail gate (mV)")
    bias.set_ylabel("vbf less\nrun held (mV)")
    slicer.set_ylabel("slicer input less run\nheld at new code (mV)")
    slicer.set_xlabel("time after the code step (ns)")
    for axis in (gates, bias, slicer):
        axis.grid(alpha=0.3)
        axis.legend(frameon=False, fontsize=8)
    gates.set_title(f"{corner.name}, schematic", fontsize=9)

    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, metadata={"Software": GENERATOR})
    return 0


if __name__ == "__main__":
    sys.exit(main())
