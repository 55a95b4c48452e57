"""Running ngspice decks and reading their results."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


CONFIG = ROOT / "signoff" / "loctapline.toml"
SEED = 1                      # signoff's seed of a run without mismatch


class SimulationError(RuntimeError):
    pass


def configuration_options():
    """The ngspice options that signoff puts in every header, from the configuration."""
    try:
        with open(CONFIG, "rb") as handle:
            options = tomllib.load(handle).get("spice", {}).get("options")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the options of {CONFIG}: {error}") from None
    if not isinstance(options, str):
        raise SimulationError(f"{CONFIG} has no [spice] options")
    return options


class Corner:
    """The corner a bench runs at, from signoff's environment or given directly."""

    def __init__(self, name="tt", process="tt", vdd=0.7, temp=25.0,
                 rscale=1.0, cscale=1.0, wire_scale=1.0, header=None, netlist=None):
        self.name = name
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.rscale = float(rscale)
        self.cscale = float(cscale)
        self.wire_scale = float(wire_scale)
        self.header = Path(header) if header else None
        self.netlist = Path(netlist) if netlist else None

    @classmethod
    def from_env(cls):
        env = os.environ
        if "SIGNOFF_CORNER" not in env:
            raise SimulationError("SIGNOFF_CORNER is not set: run this bench through signoff")
        return cls(
            name=env["SIGNOFF_CORNER"],
            process=env.get("SIGNOFF_PROCESS", "tt"),
            vdd=env["SIGNOFF_VDD"],
            temp=env["SIGNOFF_TEMP"],
            rscale=env.get("SIGNOFF_RSCALE", 1.0),
            cscale=env.get("SIGNOFF_CSCALE", 1.0),
            wire_scale=env.get("SIGNOFF_WIRE_SCALE", 1.0),
            header=env["SIGNOFF_HEADER"],
            netlist=env["SIGNOFF_NETLIST"],
        )

    def header_text(self):
        """signoff's header, or a standalone one with the same models, parameters, seed and
        options, so that a standalone run solves as the signoff run does."""
        if self.header is not None:
            return f".include {self.header}\n"
        model = PDK_ROOT / "asap7/models/ngspice" / MODEL_FILES[self.process]
        return (f".include {model}\n.temp {self.temp}\n.param vdd={self.vdd}\n"
                f".param rscale={self.rscale}\n.param cscale={self.cscale}\n"
                f".param wire_scale={self.wire_scale}\n"
                f".option seed={SEED} {configuration_options()}\n")

    def netlist_text(self, cells=None):
        """Include lines for the leaf cells: signoff's netlist, or the built ones."""
        if self.netlist is not None:
            return f".include {self.netlist}\n"
        lines = []
        for cell in cells or []:
            path = ROOT / "build/netlist" / f"{cell}.spice"
            if not path.exists():
                raise SimulationError(f"{path} is missing: run make netlist")
            lines.append(f".include {leaf_subckt(path)}\n")
        return "".join(lines)


def leaf_subckt(path):
    """xschem comments out the top cell's .subckt and .ends lines; restore them."""
    path = Path(path)
    out = path.with_suffix(".sub")
    text = path.read_text()
    text = re.sub(r"^\*\*\.subckt(.*\n)((?:\*\+.*\n)*)",
                  lambda m: ".subckt" + m.group(1) + re.sub(r"^\*\+", "+", m.group(2), flags=re.M),
                  text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)

    # runs in parallel read this file, so it is replaced whole and only when it changes
    if not out.exists() or out.read_text() != text:
        scratch = out.with_suffix(f".sub.{os.getpid()}.{threading.get_ident()}")
        scratch.write_text(text)
        os.replace(scratch, out)
    return out


def run(deck_text, folder, name="deck"):
    """Run one deck in batch mode in its own folder; fail on any sign of a bad run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {OSDI}\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, HOME=str(folder))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)\b(?!\s+[-+]?[0-9.])", line, re.I) or "simulation(s) aborted" in line
           or "Timestep too small" in line or "doAnalyses: iteration limit" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed (exit {result.returncode}): "
                              + "; ".join(bad[:5]))
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with 'set wr_singlescale' into named columns."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    # ngspice writes a breakpoint twice; keep the later point of each pair
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: the first column does not increase")
    out = {"x": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, index + 1]
    return out


def measured(log_text, name):
    """A .meas result from a log; a failed measure is an error, never an old value."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    if not match:
        raise SimulationError(f"measure {name} is missing from the log")
    return float(match.group(1))


def corner_table():
    """The corners of the locked limits, for standalone runs."""
    with open(ROOT / "signoff/loctapline.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["name"]: entry for entry in limits["corner"]}


def corner_named(name, wire_scale=1.0):
    """A standalone corner from the project's corner table, on the built leaf netlists."""
    table = corner_table()
    if name not in table:
        raise SimulationError(f"unknown corner {name}")
    entry = table[name]
    params = entry.get("params", {})
    return Corner(name=name, process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                  rscale=params.get("rscale", 1.0), cscale=params.get("cscale", 1.0),
                  wire_scale=wire_scale * params.get("wire_scale", 1.0))


def corner_arguments(parser):
    parser.add_argument("--corner", help="run standalone at this corner of the corner table")
    parser.add_argument("--wire-scale", type=float, default=1.0,
                        help="wire-load scale of a standalone run")


def corner_from(args):
    """The standalone corner named on the command line, else signoff's."""
    return corner_named(args.corner, args.wire_scale) if args.corner else Corner.from_env()


def run_folder(name):
    """signoff's run folder when there is one, else a folder under build/runs."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/runs" / name
