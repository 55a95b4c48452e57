import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from loctapline import spice
from loctapline.model import loop

STEP_WORD = 8192


def plot(source, target, title):
    trace = loop.read_trace(source)
    words = trace["word"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=80, sharex=True)
    for k in range(5):
        upper.plot(words, trace[f"w{k}"], linewidth=0.9, label=f"w{k}")
    for name in ("strim", "etrim", "otrim", "rtrim"):
        lower.plot(words, trace[name], linewidth=0.9, label=name)

    # supply step and entry into DATA
    in_data = np.flatnonzero(trace["state"] == loop.DATA_STATE)
    for axis in (upper, lower):
        axis.axvline(STEP_WORD, color="grey", linestyle="--", linewidth=0.7)
        if in_data.size:
            axis.axvline(words[in_data[0]], color="grey", linestyle=":", linewidth=0.7)
        axis.legend(fontsize=6, ncol=5, loc="upper right")
        axis.tick_params(labelsize=7)
    upper.text(STEP_WORD, upper.get_ylim()[0], " supply step", fontsize=6, color="grey", va="bottom")
    if in_data.size:
        upper.text(words[in_data[0]], upper.get_ylim()[0], " DATA", fontsize=6, color="grey",
                   va="bottom")
    upper.set_ylabel("weight code", fontsize=8)
    lower.set_ylabel("trim code", fontsize=8)
    lower.set_xlabel("words of 1.6 ns from reset release", fontsize=8)
    upper.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, "python3 -m loctapline.plots.training", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", default=str(spice.ROOT / "build/runs/model_tt/seed1/loop/trace.txt"))
    parser.add_argument("--target", default=str(spice.ROOT / "doc/img/training.png"))
    parser.add_argument("--title", default="Training on the model at tt, 35 mV supply step")
    args = parser.parse_args(argv)
    plot(Path(args.source), Path(args.target), args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
