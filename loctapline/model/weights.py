import argparse
import json
import sys
from pathlib import Path

from loctapline import spice
from loctapline.benches import model
from loctapline.model import loop

OUT = spice.ROOT / "data" / "trained_weights.json"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COMMAND = "python3 -m loctapline.model.weights"


def record(folder, path=OUT):
    corners = {}
    for name in CORNERS:
        corner = spice.corner_named(name)
        params_file = spice.ROOT / "model" / "params" / f"{name}.txt"
        training = model.train(corner, Path(folder) / name, params_file)
        if not training.settle.settled:
            raise loop.ModelError(f"{name}: the logic does not settle on {params_file}")
        corners[name] = {"weights": [training.codes[f"weight{k}"] for k in range(5)],
                         "dlev": training.codes["dlev"]}
    Path(path).write_text(json.dumps({
        "generator": COMMAND,
        "about": ("Weights that the logic trains on the model from reset with noise seed 1, on "
                  "the recorded parameters of each corner (model/params), and the target level "
                  "(dlev) that it set from the cursor. The mismatch benches hold the taps at "
                  "these codes."),
        "corners": corners}, indent=2) + "\n")


def weights(corner, path=OUT):
    """The five signed weights recorded for the corner."""
    entry = model.corner_entry(corner, path, "trained weights")
    values = entry.get("weights") if isinstance(entry, dict) else None
    if (not isinstance(values, list) or len(values) != 5
            or any(isinstance(v, bool) or not isinstance(v, int) or not -31 <= v <= 31 for v in values)):
        raise spice.SimulationError(f"{path}: the weights for {corner.name} are {values!r}, "
                                    "not five codes of -31 to 31")
    return values


def level(corner, path=OUT):
    """The target level that the logic set from the cursor at the corner."""
    entry = model.corner_entry(corner, path, "trained weights")
    value = entry.get("dlev") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= model.DLEV_MAX:
        raise spice.SimulationError(f"{path}: the level for {corner.name} is {value!r}, "
                                    f"not a code of 0 to {model.DLEV_MAX}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(spice.ROOT / "build/runs/trained_weights"))
    args = parser.parse_args(argv)
    try:
        record(args.folder)
    except (loop.ModelError, spice.SimulationError, OSError) as error:
        print(f"Error: trained weights: {error}", file=sys.stderr)
        return 1
    print(OUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
