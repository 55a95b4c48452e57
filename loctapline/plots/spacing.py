import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from loctapline import spacing, spice

DELAYS = [("delay_minus10", -10), ("delay_minus7", -7.5), ("delay_minus5", -5), ("delay_minus2", -2),
          (spacing.NOMINAL, 0), ("delay_plus2", 2), ("delay_plus5", 5), ("delay_plus7", 7.5),
          ("delay_plus10", 10)]
LINES = [(spacing.NOMINAL, "T/2, 4 cells"), ("t_spaced_two_cells", "T, 8 cells"),
         ("t_spaced_one_cell", "T, 4 cells of 100 ps")]


def held_series(results, corner):
    entries = results[corner]
    return [(change, entries[name]["held"]["eye_height_mv"]) for name, change in DELAYS]


def plot(source, target):
    table = json.loads(Path(source).read_text())
    results = table["results"]
    corners = [corner for corner in spacing.CORNERS if corner in results]
    if not corners:
        raise ValueError(f"{source} holds no corner")
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=80)

    for corner in corners:
        changes, heights = zip(*held_series(results, corner))
        axes[0].plot(changes, heights, marker="o", label=corner)
    axes[0].set_xlabel("delay of every cell (%)")
    axes[0].set_ylabel("eye height at trained codes (mVppd)", fontsize=8)
    axes[0].legend(fontsize=7)

    width = 0.8 / len(LINES)
    for index, (name, label) in enumerate(LINES):
        heights = [results[corner][name]["best"]["eye_height_mv"] for corner in corners]
        axes[1].bar([k + (index - 1) * width for k in range(len(corners))], heights, width, label=label)
    axes[1].set_xticks(range(len(corners)))
    axes[1].set_xticklabels(corners)
    axes[1].set_ylabel("eye height at best codes (mVppd)", fontsize=8)
    axes[1].legend(fontsize=7)

    figure.suptitle("Tap spacing on the model, noise off", fontsize=9)
    figure.text(0.01, 0.01, f"model, {table['generator']} at commit {table['commit']}; "
                "python3 -m loctapline.plots.spacing", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", default=str(spacing.DATA))
    parser.add_argument("--target", default=str(spice.ROOT / "doc/img/tap_spacing.png"))
    args = parser.parse_args(argv)
    try:
        plot(args.source, args.target)
    except (OSError, KeyError, ValueError) as error:
        print(f"Error: tap-spacing plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
