import argparse
import hashlib
import json
import sys
from pathlib import Path

from loctapline import crossings, spice
from loctapline.margins import MarginError, commit_name

DATA = spice.ROOT / "data" / "deser_timing.json"
COMMAND = "make deser-timing"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SOURCES = ["cells/deser.sch", "benches/deser.sp"]
FIGURES = ["ck1g25_period_ps", "ck1g25_high_ps", "launch_delay_min_ps", "launch_delay_max_ps",
           "ck625_delay_ps", "setup_margin_ps", "data_errors", "error_errors"]


class TimingDataError(RuntimeError):
    pass


def source_digest(root=spice.ROOT, sources=SOURCES):
    """One hash over the deserialiser's schematic and its deck."""
    digest = hashlib.sha256()
    for name in sources:
        path = Path(root) / name
        if not path.is_file():
            raise TimingDataError(f"{path} is missing")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def measure(corner_name, folder):
    bench = crossings.bench_corner(crossings.corner(corner_name), "deser", folder)
    found = crossings.deser_figures(bench, folder)
    if found["data_errors"] or found["error_errors"]:
        raise TimingDataError(f"the deserialiser makes errors at {corner_name}, so its timing "
                              "cannot constrain the logic")
    return {name: round(float(found[name]), 3) for name in FIGURES}


# READING

def load(path=DATA, root=spice.ROOT):
    """The recorded corners, checked against the sources they were measured on."""
    path = Path(path)
    if not path.is_file():
        raise TimingDataError(f"{path} is missing: run {COMMAND}")
    try:
        record = json.loads(path.read_text())
        corners = record["corners"]
        digest = record["sources_digest"]
    except (ValueError, KeyError, TypeError) as error:
        raise TimingDataError(f"{path} cannot be read: {error}") from None
    if digest != source_digest(root):
        raise TimingDataError(f"{path} was measured on another deserialiser or deck: "
                              f"run {COMMAND}")
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise TimingDataError(f"{path} has no corner {', '.join(missing)}")
    for name in CORNERS:
        for figure in FIGURES:
            value = corners[name].get(figure)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise TimingDataError(f"{path}: {figure} at {name} is not a number")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the deserialiser's launch delays and ck625 offset at every locked corner")
    parser.add_argument("--folder", default=str(spice.ROOT / "build/runs/deser_timing"))
    parser.add_argument("--out", default=str(DATA))
    args = parser.parse_args(argv)
    try:
        corners = {name: measure(name, Path(args.folder) / name) for name in CORNERS}
        record = {"generator": f"{COMMAND} (python3 -m loctapline.deser_timing)",
                  "commit": commit_name(),
                  "source": "schematic, benches/deser.sp with loctapline.benches.deser",
                  "sources_digest": source_digest(),
                  "corners": corners}
    except (spice.SimulationError, crossings.CrossingError, TimingDataError, MarginError,
            ValueError, OSError) as error:
        print(f"Error: deser timing: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(record, indent=2) + "\n")
    for name, figures in corners.items():
        print(name, " ".join(f"{key}={value}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
