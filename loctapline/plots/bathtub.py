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
    phases, rates = data["phases_s"], data["error_rate"]
    if phases.size == 0 or phases.shape != rates.shape or not np.all(np.isfinite(rates)):
        raise ValueError(f"{source} holds no usable bathtub")
    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=80)
    axis.semilogy(phases / UI, np.maximum(rates, 1e-30), color="tab:blue", linewidth=1.0)
    axis.axhline(float(data["target"]), color="grey", linestyle="--", linewidth=0.7)
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("sampling phase from the cursor instant (UI)", fontsize=8)
    axis.set_ylabel("estimated error rate", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(f"{title}\n{float(data['width_ui']):.2f} UI at 1e-12, "
                   f"{float(data['sigma_v']) * 1e3:.2f} mV rms noise, "
                   f"{float(data['jitter_s']) * 1e12:.1f} ps rms jitter", fontsize=8)
    figure.text(0.01, 0.01, "python3 -m loctapline.plots.bathtub", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", default=str(spice.ROOT / "build/runs/model_tt/bathtub.npz"))
    parser.add_argument("--target", default=str(spice.ROOT / "doc/img/bathtub.png"))
    parser.add_argument("--title", default="Statistical eye of the trained model at tt")
    args = parser.parse_args(argv)
    plot(Path(args.source), Path(args.target), args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
