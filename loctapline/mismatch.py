"""Threshold mismatch drawn on every transistor of a deck, one fixed seed a sample."""

import math
import re
from pathlib import Path

import numpy as np

from loctapline import spice

SIGMA_TWO_FIN_V = 12e-3
SEEDS = list(range(1, 21))
SIGMA_TOLERANCE = 0.05          # drawn sigma against the stated one, pooled over a run


class MismatchError(RuntimeError):
    pass


def sigma_v(nfin):
    """Threshold sigma of a device: 12 mV at two fins, scaled as 1/sqrt(nfin/2)."""
    if nfin <= 0:
        raise MismatchError(f"nfin = {nfin} is not a device")
    return SIGMA_TWO_FIN_V * math.sqrt(2.0 / nfin)


# NETLIST TEXT

def joined_lines(text):
    """Lines with their '+' continuations joined, comments kept as they are."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text):
    """Every .subckt of a text: name -> (header line, body lines)."""
    found, name, header, body = {}, None, None, []
    for line in joined_lines(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if name is not None:
                raise MismatchError(f"nested .subckt {words[1]} inside {name}")
            if len(words) < 2:
                raise MismatchError(f"cannot read {line!r}")
            name, header, body = words[1].lower(), line, []
        elif key == ".ends":
            if name is None:
                raise MismatchError(".ends without .subckt")
            found[name] = (header, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MismatchError(f".subckt {name} has no .ends")
    return found


def instance_cell(words):
    """The subcircuit named by an X line: the last word ahead of any name=value."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MismatchError(f"cannot read the instance {' '.join(words)!r}")
    return plain[-1].lower()


def fins(words):
    """Every fin of a device: fins a finger times fingers."""
    counts = {}
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in ("nfin", "nf"):
            try:
                counts[key.lower()] = int(value)
            except ValueError:
                raise MismatchError(f"{words[0]}: {word} is not a whole number") from None
    if "nfin" not in counts:
        raise MismatchError(f"{words[0]} has no nfin")
    return counts["nfin"] * counts.get("nf", 1)


# DRAWING

class Draw:
    """One seed's offsets, given to devices in the order in which the hierarchy is walked."""

    def __init__(self, library, seed):
        self.library = library
        self.random = np.random.default_rng(seed)
        self.devices = []           # (path, nfin, offset in volts)
        self.definitions = []
        self.memo = {}

    def has_devices(self, cell, seen=()):
        if cell in self.memo:
            return self.memo[cell]
        if cell in seen:
            raise MismatchError(f"{cell} instantiates itself")
        _, body = self.library[cell]
        result = False
        for line in body:
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Nn":
                result = True
            elif words[0][0] in "Xx" and instance_cell(words) in self.library:
                result = self.has_devices(instance_cell(words), seen + (cell,)) or result
        self.memo[cell] = result
        return result

    def line(self, line, path):
        """A device or instance line with its mismatch; any other line as it is."""
        words = line.split()
        if not words:
            return line
        if words[0][0] in "Nn":
            nfin = fins(words)
            offset = float(self.random.normal(0.0, sigma_v(nfin)))
            self.devices.append((f"{path}{words[0].lower()}", nfin, offset))
            return f"{line} delvtrand={offset:.6e}"
        if words[0][0] in "Xx":
            cell = instance_cell(words)
            if cell in self.library and self.has_devices(cell):
                copy = self.copy(cell, f"{path}{words[0].lower()}.")
                index = max(k for k, word in enumerate(words) if word.lower() == cell)
                words[index] = copy
                return " ".join(words)
        return line

    def copy(self, cell, path):
        name = f"{cell}__{path.rstrip('.').replace('.', '_')}"
        header, body = self.library[cell]
        head_words = header.split()
        head_words[1] = name
        lines = [" ".join(head_words)] + [self.line(line, path) for line in body] + [".ends"]
        self.definitions.append("\n".join(lines))
        return name


def apply(top_text, library_text, seed):
    """The top text with every instance below it given its own copy of its subcircuits, each
    transistor carrying a drawn delvtrand. Returns (definitions + top text, devices drawn)."""
    library = subckts(library_text)
    draw = Draw(library, seed)
    top = [draw.line(line, "") for line in joined_lines(top_text)]
    if not draw.devices:
        raise MismatchError("no transistor was found below the deck's instances")
    return "\n".join(draw.definitions + top) + "\n", draw.devices


def pooled_sigma_two_fin_v(devices):
    """Spread of the drawn offsets, each scaled to a two-fin device."""
    scaled = np.array([offset / math.sqrt(2.0 / nfin) for _, nfin, offset in devices])
    if len(scaled) < 100:
        raise MismatchError(f"only {len(scaled)} devices drawn, too few to check the spread")
    return float(np.std(scaled))


def check_sigma(devices):
    """The stated sigma in millivolts, once the draws are shown to follow it."""
    drawn = pooled_sigma_two_fin_v(devices)
    if abs(drawn / SIGMA_TWO_FIN_V - 1) > SIGMA_TOLERANCE:
        raise MismatchError(f"drawn sigma {drawn * 1e3:.2f} mV at two fins, stated "
                            f"{SIGMA_TWO_FIN_V * 1e3:.1f} mV")
    return SIGMA_TWO_FIN_V * 1e3


def library_text(corner, cells, extra=()):
    """Leaf subcircuits (signoff's netlist or the built ones) and the SPICE levels above them."""
    if corner.netlist is not None:
        text = Path(corner.netlist).read_text()
    else:
        parts = []
        for cell in cells:
            path = spice.ROOT / "build/netlist" / f"{cell}.spice"
            if not path.exists():
                raise MismatchError(f"{path} is missing: run make netlist")
            parts.append(spice.leaf_subckt(path).read_text())
        text = "\n".join(parts)
    for path in extra:
        text += "\n" + Path(path).read_text()
    return text

