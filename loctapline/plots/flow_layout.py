import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from loctapline import spice
from loctapline.benches import flow

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
PIXELS = 700
COLOURS = 48

# klayout's own Python draws the layout; this one adds the caption. Only the routing metals
# are drawn, solid and half transparent, because the kit's hatched layers wash out at this scale.
RENDER = """
import sys
import klayout.lay as lay
gds, png, pixels = sys.argv[1], sys.argv[2], int(sys.argv[3])
metals = [(19, "#9a9a9a"), (20, "#3a7bd5"), (30, "#2ca02c"), (40, "#d62728"), (50, "#9467bd"),
          (60, "#ff7f0e"), (70, "#8c564b")]
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, colour in metals:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/0@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, pixels, pixels)
"""


def render(gds, target):
    result = subprocess.run([PYTHON_EXE, "-c", RENDER, str(gds), str(target), str(PIXELS)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(target).is_file():
        raise OSError(f"klayout could not draw {gds}: {result.stderr.strip()[-400:]}")


def plot(folder, target):
    folder = Path(folder).resolve()
    gds = flow.flow_paths(folder / "orfs")["results"] / "6_final.gds"
    if not gds.is_file():
        raise OSError(f"{gds} is missing: run make flow")
    run = json.loads((folder / "run.json").read_text())
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "layout.png"
        render(gds, raw)
        image = plt.imread(raw)
    figure = plt.figure(figsize=(5.6, 6.0), dpi=100)
    axis = figure.add_axes([0.02, 0.07, 0.96, 0.88])
    axis.imshow(image)
    axis.set_axis_off()
    figure.suptitle(f"rx_logic after detailed routing, {run['cells']} cells, "
                    f"{run['core_area_um2']:.0f} um2 core", fontsize=9)
    figure.text(0.01, 0.01, f"python3 -m loctapline.plots.flow_layout, from {run['command']} "
                f"on commit {run['commit']}", fontsize=6, color="grey")
    with tempfile.TemporaryDirectory() as scratch:
        full = Path(scratch) / "full.png"
        figure.savefig(full)
        Image.open(full).convert("RGB").quantize(colors=COLOURS).save(target, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of the routed logic")
    parser.add_argument("folder", help="the flow bench's run folder")
    parser.add_argument("--target", default=str(spice.ROOT / "doc/img/flow_layout.png"))
    args = parser.parse_args(argv)
    try:
        plot(args.folder, args.target)
    except (OSError, KeyError, ValueError) as error:
        print(f"Error: flow layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
