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
BARS = [("trained T/2", lambda entries: entries[spacing.NOMINAL]["held"]),
        ("best T/2, cursor tap 2", lambda entries: entries[spacing.NOMINAL]["best_cursor_tap2"]),
        ("best T, cursor tap 2", lambda entries: entries["t_spaced_two_cells"]["best_cursor_tap2"]),
        ("best T/2, any cursor", lambda entries: entries[spacing.NOMINAL]["best"]),
        ("best T, any cursor", lambda entries: entries["t_spaced_two_cells"]["best"])]


def held_series(results, corner):
    entries = results[corner]
    return [(change, entries[name]["held"]["eye_height_mv"]) for name, change in DELAYS]


def plot(source, target):
    table = json.loads(Path(source).read_text())
    results = table["results"]
    corners = [corner for corner in spacing.CORNERS if corner in results]
    if not corners:
        raise ValueError(f"{source} holds no corner")
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=80)

    for corner in corners:
        changes, heights = zip(*held_series(results, corner))
        axes[0].plot(changes, heights, marker="o", label=corner)
    axes[0].set_xlabel("delay of every cell against its own (%)")
    axes[0].set_ylabel("eye height at trained codes (mVppd)", fontsize=8)
    axes[0].legend(fontsize=7)

    width = 0.85 / len(BARS)
    tallest = 0.0
    for index, (label, pick) in enumerate(BARS):
        heights = [pick(results[corner])["eye_height_mv"] for corner in corners]
        places = [k + (index - (len(BARS) - 1) / 2) * width for k in range(len(corners))]
        axes[1].bar(places, heights, width, label=label)
        tallest = max(tallest, *heights)
    axes[1].set_ylim(0, 1.45 * tallest)
    axes[1].set_xticks(range(len(corners)))
    axes[1].set_xticklabels(corners)
    axes[1].set_ylabel("eye height (mVppd)", fontsize=8)
    axes[1].legend(fontsize=6, ncol=2, loc="upper left")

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
