"""Structural figures of the IP netlist: ideal elements, unscaled passives, unloaded nets,
transistors without junction geometry and gates other than the kit's 20 nm."""

import re

IDEAL_PREFIXES = set("ABEFGHILOSTUVWY")
GROUND = {"0", "gnd"}
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
GATE_M = 20e-9
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map of subcircuit name to (ports, element lines)."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise ValueError("a .subckt line with no name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return found


def _nodes(line):
    """Nodes of an element line: the words between the name and the model or value."""
    words = [word for word in line.split() if "=" not in word]
    prefix = words[0][0].upper()
    if prefix == "X":
        return words[1:-1]
    if prefix in "NMET" or (prefix in "GS" and len(words) > 5):
        return words[1:5]
    if prefix in "RCLVIDBFHW" or prefix in "GS":
        return words[1:3]
    if prefix == "A":
        return re.findall(r"[\w.\-]+", " ".join(words[1:-1]))
    raise ValueError(f"element of unknown kind: {line}")


def ideal_elements(text, tops):
    """Count ideal elements in the hierarchy under the given subcircuits."""
    return _count(text, tops, _count_ideal)


def unscaled_passives(text, tops):
    return _count(text, tops, _count_unscaled)


def devices_without_junctions(text, tops):
    """Transistors under the given subcircuits with no source and drain junction geometry."""
    return _count(text, tops, _count_bare)


def illegal_gates(text, tops):
    """Transistors under the given subcircuits whose gate is not exactly 20 nm (or not given)."""
    return _count(text, tops, _count_long)


def _count(text, tops, counter):
    circuits = subcircuits(text)
    return sum(_walk(circuits, top, counter, set()) for top in tops)


def spice_number(word):
    """A SPICE number with its scale suffix (20n, 1.5meg, 3e-9); anything else raises."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         word.strip().lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _parameters(line):
    found = {}
    for word in line.split()[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = value
    return found


def _transistors(lines):
    return [_parameters(line) for line in lines if line[0].upper() == "N"]


def _count_bare(lines):
    count = 0
    for parameters in _transistors(lines):
        if any(key not in parameters for key in JUNCTION_KEYS):
            count += 1
        elif all(spice_number(parameters[key]) == 0 for key in JUNCTION_KEYS):
            count += 1
    return count


def _count_long(lines):
    count = 0
    for parameters in _transistors(lines):
        if "l" not in parameters or abs(spice_number(parameters["l"]) - GATE_M) > 1e-12:
            count += 1
    return count


def add_fringe(text, cells, farad_per_fin, reference="vss", devices=None):
    """The netlist with a capacitor of farad_per_fin a fin from every source and every drain of
    the transistors of the named subcircuits to the reference, scaled with cscale. With devices,
    only the transistors of those names (any case) take it, and each must be found."""
    wanted = None if devices is None else {name.lower() for name in devices}
    taken = set()
    lines = text.splitlines()
    out = []
    current = None
    found = set()
    added = []
    for index, raw in enumerate(lines):
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and current is not None:
            raise ValueError(f".subckt {current} has no .ends")
        if keyword == ".subckt" and len(words) > 1 and words[1] in cells:
            current = words[1]
            found.add(current)
            ports = [word for word in words[2:] if "=" not in word]
            if reference not in ports:
                raise ValueError(f"{current} has no {reference} port for its fringe")
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise ValueError(f".subckt {current} continues on another line")
        elif keyword == ".ends" and current is not None:
            out.extend(added)
            current, added = None, []
        elif current is not None and keyword[:1] == "n" and (wanted is None or keyword in wanted):
            taken.add(keyword)
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise ValueError(f"{words[0]} continues on another line")
            parameters = _parameters(raw)
            if "nfin" not in parameters:
                raise ValueError(f"{words[0]} in {current} gives no nfin")
            fins = spice_number(parameters["nfin"]) * spice_number(parameters.get("nf", "1"))
            value = f"'{fins * farad_per_fin:.6g}*cscale'"
            added.append(f"Cfd_{words[0]} {words[1]} {reference} {value}")
            added.append(f"Cfs_{words[0]} {words[3]} {reference} {value}")
        out.append(raw)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    missing = set(cells) - found
    if missing:
        raise ValueError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    if wanted is not None and wanted - taken:
        raise ValueError(f"no transistor {', '.join(sorted(wanted - taken))} in {', '.join(cells)}")
    return "\n".join(out) + "\n"


def _walk(circuits, name, counter, seen):
    if name not in circuits:
        raise ValueError(f"subcircuit {name} is not defined")
    total = counter(circuits[name][1])
    for line in circuits[name][1]:
        if line[0].upper() == "X":
            child = [word for word in line.split() if "=" not in word][-1]
            total += _walk(circuits, child, counter, seen)
    return total


def _count_ideal(lines):
    return sum(1 for line in lines if line[0].upper() in IDEAL_PREFIXES)


def _count_unscaled(lines):
    count = 0
    for line in lines:
        prefix = line[0].upper()
        if prefix == "R" and "rscale" not in line.lower():
            count += 1
        elif prefix == "C" and "cscale" not in line.lower():
            count += 1
    return count


def unloaded_nets(text, cells, reference="vss"):
    """Nets of leaf cells with no wire-load capacitor Cw_NET from the net to the reference."""
    circuits = subcircuits(text)
    missing = []
    for cell in cells:
        if cell not in circuits:
            raise ValueError(f"leaf cell {cell} is not in the netlist")
        ports, lines = circuits[cell]
        nets = set(ports)
        loaded = set()
        for line in lines:
            nets.update(_nodes(line))
            words = line.split()
            if words[0].upper().startswith("CW_"):
                net = words[0][3:]
                if {words[1], words[2]} == {net, reference}:
                    loaded.add(net)
        nets -= {reference} | GROUND
        missing.extend(f"{cell}.{net}" for net in sorted(nets - loaded))
    return missing
