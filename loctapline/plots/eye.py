import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from loctapline import spice

UI = 100e-12


def plot(source, target, title):
    data = np.load(source)
    t, v, t_first = data["t"], data["v"], float(data["t_first"])
    if t.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError(f"{source} holds no usable waveform")

    # fold two UI around each sampling instant
    grid = np.linspace(-UI, UI, 201)
    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=80)
    start = t_first + 8 * UI
    count = int((t[-1] - start) / UI) - 2
    for index in range(count):
        centre = start + index * UI
        axis.plot(grid * 1e12, 1e3 * np.interp(centre + grid, t, v), color="tab:blue",
                  alpha=0.25, linewidth=0.6)
    axis.axvline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("time from sampling instant (ps)")
    axis.set_ylabel("slicer input (mV, differential)")
    axis.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, "python3 -m loctapline.plots.eye", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", default=str(spice.ROOT / "build/signoff/loctapline.sim.lane/spec/lane/tt/eye.npz"))
    parser.add_argument("--target", default=str(spice.ROOT / "doc/img/eye_tt.png"))
    parser.add_argument("--title", default="Slicer input at tt, PRBS7, transistor lane")
    args = parser.parse_args(argv)
    plot(Path(args.source), Path(args.target), args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
