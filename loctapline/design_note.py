"""Operating points, headroom, densities, node capacitance and common-mode loop gain of the
front, for the design note."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loctapline import spice
from loctapline.benches import slicer_trim, taps

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
OUT = ROOT / "data" / "design_note.json"
CELLS = ["term", "bias", "dcell", "dload", "gilbert", "sumnode", "strongarm", "ckbuf"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HEADROOM_CORNER = "ss_hot"
SIZING_CORNER = "tt"
SIGNAL_RULE = 0.025           # V beyond vdssat for a signal-path device
OFF_DENSITY = taps.OFF_DENSITY
GROUNDS = taps.GROUNDS
SIGNOFF_RUN = ROOT / "build/signoff/loctapline"


class NoteError(RuntimeError):
    pass


# DEVICE ROLES
# Every transistor of a cell has a role. A stack of 20 nm gates (suffixes a to d) is read at
# its drain-end gate, and the inner gates run in triode by design. Roles marked False are
# switches, logic, start-up or idle devices, which are not meant to saturate.

ROLES = {
    "term": [
        (r"nsw[np]", "mute switch", False),
        (r"nbuf\d[np]", "mute driver", False),
    ],
    "bias": [
        (r"nr1", "constant-gm diode", True),
        (r"nr2", "constant-gm degenerated device", True),
        (r"nrp[12]", "constant-gm PMOS mirror", True),
        (r"nst[12]", "start-up", False),
        (r"nfpa", "vbf source", True),
        (r"nfd", "vbf diode", True),
        (r"nat", "amplifier tail", True),
        (r"nap[12]a", "amplifier pair", True),
        (r"nam1a", "amplifier mirror diode", True),
        (r"nam2a", "amplifier mirror output", True),
        (r"nvna", "V/R driver", True),
        (r"nvpda", "V/R mirror diode", True),
        (r"nvpa", "V/R source into Rv", True),
        (r"nvma", "vbd source", True),
        (r"ndd", "vbd diode", True),
        (r"n(fp|ap[12]|am[12]|vn|vpd|vp|vm)[bcd]", "inner stack gate", False),
    ],
    "dcell": [
        (r"ngm0[pn]", "gm0 pair", True),
        (r"ngm0t[pn]", "gm0 tail", True),
        (r"ngm(1a|1b|2a|2b)[pn]", "gyrator pair", True),
        (r"ngm(1a|1b|2a|2b)t[pn]", "gyrator tail", True),
        (r"nxc[pn]", "node 2 cross-coupled pair", True),
        (r"nxct[pn]", "cross-coupled tail", True),
        (r"nln2[pn]a", "node 2 load", True),
        (r"nlout[pn]a", "output load", True),
        (r"ncs(n2|out)[pn]", "CMFB sense", True),
        (r"ncr(n2|out)[pn]", "CMFB reference", True),
        (r"nct(n2|out)[pn]", "CMFB tail", True),
        (r"ncd(n2|out)a", "CMFB diode", True),
        (r"n(ln2[pn]|lout[pn]|cdn2|cdout)[bcd]", "inner stack gate", False),
        (r"nt[13][0-2]", "gcode switch", False),
        (r"nsw[123][0-4][pn]", "dcode switch", False),
        (r"nmip?|nm0p?|nm1", "mute logic", False),
        (r"nk[pn]", "mute keeper switch", False),
        (r"nks[pn]", "mute keeper source", False),
    ],
    "dload": [
        (r"ngm0[pn]", "gm0 pair", True),
        (r"ngm0t[pn]", "gm0 tail", True),
        (r"nld[pn]", "resistive load", False),
    ],
    "gilbert": [
        (r"nq\d+[ab][pn]", "quad", True),
        (r"nt\d+[ab][pn]", "DAC unit tail", True),
        (r"n(sp|sn|d[ab]\d+[pn]\d|g[ab]\d+[pn])", "DAC gate logic", False),
    ],
    "sumnode": [
        (r"nb[pn]", "bus source", True),
        (r"na[pn]", "amplifier", True),
        (r"nl[pn]", "load", True),
        (r"n9", "CMFB sense", True),
        (r"n10", "CMFB reference", True),
        (r"n11", "CMFB tail", True),
        (r"n12", "CMFB mirror diode", True),
        (r"n13", "CMFB mirror output", True),
        (r"n14", "load bias sink", True),
        (r"n15", "load bias diode", True),
        (r"n16", "trim bias source", True),
        (r"n17", "trim bias diode", True),
        (r"n(22|27|32|37|42|47)", "trim unit source", True),
        (r"n(20|21|25|26|30|31|35|36|40|41|45|46)", "trim steering switch", False),
        (r"n(18|19|23|24|28|29|33|34|38|39|43|44)", "trim inverter", False),
        (r"n(4[89]|5[0-9])", "trim driver on vdrv", False),
        (r"nlb[pn]", "load trim diode", True),
        (r"nlq[pn]", "load trim load", True),
        (r"n(60|63|66|69|72|75)", "load trim unit source", True),
        (r"n(61|62|64|65|67|68|70|71|73|74|76|77)", "load trim steering switch", False),
        (r"n7[89]", "load trim base source", True),
    ],
    "strongarm": [(r"n\d+", "clocked latch (dynamic)", False)],
    "ckbuf": [(r"n\d+", "clock inverter", False)],
}


def role(cell, name):
    for pattern, text, saturated in ROLES.get(cell, []):
        if re.fullmatch(pattern, name):
            return text, saturated
    raise NoteError(f"{cell}.{name} has no role")


# NETLISTS

def read_library(paths):
    """Subcircuits of SPICE files: name to (ports, devices, instances, capacitors)."""
    cells, current = {}, None
    for path in paths:
        for fields in taps.netlist_lines(path):
            if fields[0] == ".subckt":
                ports = fields[2:fields.index("params:")] if "params:" in fields else fields[2:]
                current = fields[1]
                cells[current] = ([p for p in ports if "=" not in p], [], [], [])
            elif fields[0] == ".ends":
                current = None
            elif current is None:
                continue
            elif fields[0].startswith("n"):
                if len(fields) < 6:
                    raise NoteError(f"{path}: cannot read {' '.join(fields)!r}")
                name, drain, gate, source, _bulk, model = fields[:6]
                cells[current][1].append((name, drain, gate, source, model, taps.fins(fields, path)))
            elif fields[0].startswith("x"):
                words = [field for field in fields[1:] if "=" not in field]
                cells[current][2].append((fields[0], words[:-1], words[-1]))
            elif fields[0].startswith("c") and len(fields) >= 4:
                cells[current][3].append((fields[0], fields[1], fields[2], fields[3].strip("'")))
    return cells


def top_instances(path):
    """Instances at the top of a deck: (name, nodes, subcircuit)."""
    return [(name, nodes, cell) for name, (nodes, cell) in taps.read_instances(path).items()]


def flatten(cells, instances, prefix="", mapping=None):
    """Every transistor and capacitor under the instances, with flat node names as ngspice
    writes them: (leaf cell, instance path, kind, fields)."""
    out = []
    for name, nodes, cell in instances:
        if cell not in cells:
            raise NoteError(f"no subcircuit {cell} for {prefix}{name}")
        ports, devices, children, capacitors = cells[cell]
        if len(nodes) != len(ports):
            raise NoteError(f"{prefix}{name} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        path = f"{prefix}{name}"
        outer = [(mapping or {}).get(node, node) for node in nodes]
        local = dict(zip(ports, outer))

        def flat(node):
            if node in GROUNDS:
                return "0"
            return local.get(node, f"{path}.{node}")

        for device in devices:
            device_name, drain, gate, source, model, fins = device
            out.append((cell, path, "n", (device_name, flat(drain), flat(gate), flat(source), model, fins)))
        for cap_name, plus, minus, value in capacitors:
            out.append((cell, path, "c", (cap_name, flat(plus), flat(minus), value)))
        for child in children:
            out += flatten(cells, [child], f"{path}.", {node: flat(node) for node in child[1]})
    return out


def capacitor_value(text, corner):
    """A capacitor value like '11.7f*cscale*wire_scale' at a corner, in farads."""
    scale = {"cscale": corner.cscale, "wire_scale": corner.wire_scale}
    factors = text.split("*")
    value = spice_number(factors[0])
    for factor in factors[1:]:
        if factor not in scale:
            raise NoteError(f"cannot read the capacitor value {text!r}")
        value *= scale[factor]
    return value


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NoteError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


# OPERATING POINT

def operating_point(folder, library, deck):
    """Flat devices with their node voltages, currents and show parameters."""
    folder = Path(folder)
    cells = read_library(library)
    flat = flatten(cells, top_instances(folder / deck))
    try:
        nodes = slicer_trim.raw_solutions(folder / "front_op.raw")[-1]
    except slicer_trim.TrimError as error:
        raise NoteError(str(error)) from None
    show = taps.read_show(folder / "front_show.txt")
    return flat, nodes, show


def volts(nodes, node):
    if node == "0":
        return 0.0
    if node not in nodes:
        raise NoteError(f"no voltage of node {node}")
    return nodes[node]


def devices(flat, nodes, show):
    """Every transistor: cell, path, name, role, saturated, model, fins, vds, vdssat, ids,
    gm and terminal nodes; vds and ids are positive for a conducting device of either type."""
    out = []
    for cell, path, kind, fields in flat:
        if kind != "n":
            continue
        name, drain, gate, source, model, fins = fields
        text, saturated = role(cell, name)
        key = f"n.{path}.{name}"
        sign = taps.polarity(model)
        out.append({
            "cell": cell, "path": path, "name": name, "role": text, "saturated": saturated,
            "model": model, "fins": fins, "drain": drain, "gate": gate, "source": source,
            "vds": sign * (volts(nodes, drain) - volts(nodes, source)),
            "vdssat": taps.show_value(show, key, "vdssat"),
            "ids": abs(taps.show_value(show, key, "ids")),
            "gm": taps.show_value(show, key, "gm"),
            "caps": {term: taps.show_value(show, key, term) for term in
                     ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")},
        })
    return out


def least_margins(rows, blocks=None):
    """Each block's saturated device with the least vds - vdssat, among devices that conduct."""
    worst = {}
    for row in rows:
        if not row["saturated"] or row["ids"] < OFF_DENSITY * row["fins"]:
            continue
        margin = row["vds"] - row["vdssat"]
        block = (blocks or {}).get(row["path"], row["cell"])
        if block not in worst or margin < worst[block]["margin"]:
            worst[block] = dict(row, margin=margin, block=block)
    return worst


def node_capacitance(node, rows, flat, corner):
    """Capacitance on a node in farads: every transistor terminal on it, and its wire load
    (the capacitors named cw_)."""
    terminals = {"g": "gate", "d": "drain", "s": "source"}
    device_total = 0.0
    for row in rows:
        on = [t for t in terminals if row[terminals[t]] == node]
        for first in on:
            for second in on:
                value = row["caps"][f"c{first}{second}"]
                device_total += value if first == second else -value
    wire = sum(capacitor_value(fields[3], corner) for _cell, _path, kind, fields in flat
               if kind == "c" and fields[0].startswith("cw_") and node in fields[1:3])
    return device_total, wire


# LOOP GAIN

def loop_gain(forward_voltage, return_voltage, probe_current):
    """Return ratio from a Middlebrook double injection at one break. Voltage run: the probe
    source sets forward minus return to the injected voltage. Current run: 1 A goes into the
    forward side and probe_current flows from the return side into the forward side."""
    tv = -np.asarray(return_voltage) / np.asarray(forward_voltage)
    ti = -np.asarray(probe_current) / (1 + np.asarray(probe_current))
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freq, gain):
    """Unity-gain frequency and phase margin of a return ratio; None where |T| stays below 1."""
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(gain)):
        raise NoteError("a loop-gain sweep must rise in frequency and be finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        return None, None, 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise NoteError("the loop gain stays above 1 to the end of the sweep")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    unity = 10 ** (x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise NoteError("the loop feeds back positively at the start of the sweep")
    at = np.interp(math.log10(unity), np.log10(freq), phase)
    return unity, 180 + at, 20 * math.log10(magnitude[0])


LOOPS = {                     # name: cell, driven node, gated devices, instance broken
    "dcell_node2": ("dcell", "vcmfbn2", r"nln2[pn][abcd]", "xd2"),
    "dcell_output": ("dcell", "vcmfbout", r"nlout[pn][abcd]", "xd2"),
    "sumnode": ("sumnode", "supply_gate", r"nb[pn]", "xs"),
    "bias_vr": ("bias", "vao", r"nvn[abcd]", None),
}


def broken_cell(text, cell, node, gated):
    """A copy of a leaf subcircuit named CELL_probe whose gated devices take their gates from
    NODE_x, joined to NODE through the probe's voltage source and fed by its current source."""
    out, inside, moved = [], False, 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            line = line.replace(fields[1], f"{cell}_probe", 1)
            inside = True
        elif fields and fields[0].lower() == ".ends" and inside:
            out.append(f"vloopprobe {node}_x {node} dc 0 ac {{loopv}}")
            out.append(f"iloopprobe 0 {node}_x dc 0 ac {{loopi}}")
            inside = False
        elif inside and fields and re.fullmatch(gated, fields[0].lower()):
            if fields[2].lower() != node:
                raise NoteError(f"{cell}.{fields[0]} has its gate on {fields[2]}, not {node}")
            fields[2] = f"{node}_x"
            line = " ".join(fields)
            moved += 1
        out.append(line)
    if moved == 0:
        raise NoteError(f"no device of {cell} matches {gated}")
    return "\n".join(out) + "\n"


# RUNS

def codes(corner_name):
    table = json.loads((ROOT / "data/delay_codes.json").read_text())["corners"]
    if corner_name not in table:
        raise NoteError(f"no delay codes recorded for {corner_name}")
    return table[corner_name]["dcode"], table[corner_name]["gcode"]


def deck_text(deck, corner, extra=""):
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    return f"{title}\n{corner.header_text()}{corner.netlist_text(CELLS)}{extra}{body}"


def short_names(text):
    """ngspice's show cuts a device's name at 21 characters, so the FFE's instances take
    short names here: xd1 to xd4, xdm, xt0 to xt4 and xs."""
    for pattern, name in ((r"xdcell(\d)", r"xd\1"), (r"xdummy", "xdm"), (r"xtap(\d)", r"xt\1"),
                          (r"xsum", "xs")):
        text = re.sub(rf"^{pattern}\b", name, text, flags=re.M)
    return text


def prepare(folder, corner_name, ffe_text=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dcode, gcode = codes(corner_name)
    (folder / "codes.inc").write_text(f".param dcode={dcode} gcode={gcode}\n")
    (folder / "ffe.sp").write_text(short_names(ffe_text or (ROOT / "spice/ffe.sp").read_text()))
    return dcode, gcode


def library_paths(folder):
    return [spice.leaf_subckt(ROOT / "build/netlist" / f"{cell}.spice") for cell in CELLS] + \
        [Path(folder) / "ffe.sp"]


def run_front(corner_name, folder, deck="front_op"):
    """An operating-point deck (front_op or dcell_op) at a corner's recorded codes."""
    corner = spice.corner_named(corner_name)
    dcode, gcode = prepare(folder, corner_name)
    for name in ("front_op.raw", "front_show.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    log = spice.run(deck_text(f"{deck}.sp", corner), folder, deck)
    current = spice.measured(log, "supply_current")
    flat, nodes, show = operating_point(folder, library_paths(folder), f"{deck}.sp")
    return corner, flat, devices(flat, nodes, show), dict(dcode=dcode, gcode=gcode, supply_current=current)


def run_loop(corner_name, loop, folder):
    """Return ratio of one loop over frequency, at one corner."""
    cell, node, gated, instance = LOOPS[loop]
    corner = spice.corner_named(corner_name)
    ffe = (ROOT / "spice/ffe.sp").read_text()
    if cell in ("dcell", "sumnode"):
        ffe, count = re.subn(rf"^({instance} .* ){cell}$", rf"\1{cell}_probe", short_names(ffe), flags=re.M)
        if count != 1:
            raise NoteError(f"spice/ffe.sp has no single {instance} of {cell}")
    prepare(folder, corner_name, ffe)
    source = spice.leaf_subckt(ROOT / "build/netlist" / f"{cell}.spice").read_text()
    (Path(folder) / "probe.sp").write_text(broken_cell(source, cell, node, gated))
    text = deck_text("cmfb.sp", corner, ".include probe.sp\n")
    if instance is None:
        text = re.sub(rf"^(xbias .* ){cell}$", rf"\1{cell}_probe", text, flags=re.M)
    path = f"{'xf.' if cell in ('dcell', 'sumnode') else ''}{instance or 'xbias'}"
    text = text.replace("PROBE_FORWARD", f"{path}.{node}_x").replace("PROBE_RETURN", f"{path}.{node}")
    text = text.replace("PROBE_SOURCE", f"v.{path}.vloopprobe")
    spice.run(text, folder, "cmfb")
    voltage = spice.read_wrdata(Path(folder) / "loop_v.txt", ["fr", "fi", "rr", "ri", "ir", "ii"])
    current = spice.read_wrdata(Path(folder) / "loop_i.txt", ["fr", "fi", "rr", "ri", "ir", "ii"])
    if len(voltage["x"]) != len(current["x"]) or np.any(voltage["x"] != current["x"]):
        raise NoteError(f"{loop} at {corner_name}: the two runs differ in frequency")
    gain = loop_gain(voltage["fr"] + 1j * voltage["fi"], voltage["rr"] + 1j * voltage["ri"],
                     -(current["ir"] + 1j * current["ii"]))
    return voltage["x"], gain


def headroom(folder):
    corner, flat, rows, found = run_front(HEADROOM_CORNER, Path(folder) / f"front_{HEADROOM_CORNER}")
    worst = least_margins(rows)
    table = [dict(block=block, device=f"{row['path']}.{row['name']}", role=row["role"],
                  model=row["model"], drain=row["drain"], vds_mv=row["vds"] * 1e3,
                  vdssat_mv=row["vdssat"] * 1e3, margin_mv=row["margin"] * 1e3)
             for block, row in sorted(worst.items())]
    every = [dict(device=f"{row['path']}.{row['name']}", role=row["role"], drain=row["drain"],
                  margin_mv=(row["vds"] - row["vdssat"]) * 1e3, ids_ua=row["ids"] * 1e6)
             for row in rows if row["saturated"] and row["ids"] >= OFF_DENSITY * row["fins"]
             and row["cell"] in ("dcell", "dload", "bias", "sumnode")]
    _, _, cell_rows, cell_found = run_front(HEADROOM_CORNER, Path(folder) / f"dcell_{HEADROOM_CORNER}", "dcell_op")
    alone = least_margins([row for row in cell_rows if row["path"] == "xdut"])["dcell"]
    vcm = dict(front_v=volts(front_nodes(folder), "vcm"),
               dcell_bench_v=volts(front_nodes(folder, "dcell"), "vcm"))
    return dict(corner=HEADROOM_CORNER, **found, least=table,
                dcell_bench=dict(device=alone["name"], role=alone["role"], margin_mv=alone["margin"] * 1e3,
                                 vds_mv=alone["vds"] * 1e3, vdssat_mv=alone["vdssat"] * 1e3, **vcm),
                devices=sorted(every, key=lambda r: r["margin_mv"]))


def front_nodes(folder, deck="front"):
    try:
        return slicer_trim.raw_solutions(Path(folder) / f"{deck}_{HEADROOM_CORNER}" / "front_op.raw")[-1]
    except slicer_trim.TrimError as error:
        raise NoteError(str(error)) from None


def signoff_taps(run=SIGNOFF_RUN, corner=HEADROOM_CORNER):
    """Least margin of the taps and the summing node in each state of the sign-off run's taps
    bench, read from its own files."""
    folder = Path(run) / "spec/taps" / corner
    margin = taps.saturation(folder)
    if not any(d.instance == "xsum" for d in margin.measured):
        raise NoteError(f"no summing-node device conducts in {folder}")
    out = []
    for code, text in taps.SATURATION_STATES.items():
        for cell in ("gilbert", "sumnode"):
            chosen = [d for d in margin.measured if d.code == code and
                      (d.instance == "xsum") == (cell == "sumnode")]
            if not chosen:
                out.append(dict(state=text, cell=cell, device=None))
                continue
            worst = min(chosen, key=lambda d: d.margin)
            out.append(dict(state=text, cell=cell, device=worst.label, model=worst.model,
                            vds_mv=worst.vds * 1e3, vdssat_mv=worst.vdssat * 1e3,
                            margin_mv=worst.margin * 1e3))
    return out


def sizing(folder):
    corner, flat, rows, found = run_front(SIZING_CORNER, Path(folder) / f"front_{SIZING_CORNER}")
    density = [dict(device=row["name"], role=row["role"], model=row["model"], fins=row["fins"],
                    ids_ua=row["ids"] * 1e6, ua_per_fin=row["ids"] * 1e6 / row["fins"],
                    gm_over_id=row["gm"] / row["ids"] if row["ids"] > 0 else 0.0,
                    margin_mv=(row["vds"] - row["vdssat"]) * 1e3)
               for row in rows if row["path"] == "xf.xd2"]
    nodes = []
    for index in range(1, 5):
        cell, path = f"DCELL{index}", f"xf.xd{index}"
        for label, local, (device, terminal) in LADDER_NODES:
            found_node = [row[terminal] for row in rows if row["path"] == path and row["name"] == device]
            if len(found_node) != 1:
                raise NoteError(f"no device {device} in {path}")
            device_cap, wire = node_capacitance(found_node[0], rows, flat, corner)
            designed = designed_capacitance(path, local, flat, corner, found["dcode"])
            nodes.append(dict(cell=cell, node=label, net=found_node[0], devices_ff=device_cap * 1e15,
                              wire_ff=wire * 1e15, parasitic_ff=(device_cap + wire) * 1e15,
                              designed_ff=(designed["fixed"] + designed["bank"]) * 1e15))
    return dict(corner=SIZING_CORNER, **found, density=density, nodes=nodes)


LADDER_NODES = [              # label, local net, a device terminal on it
    ("node 1", "n1p", ("ngm0n", "drain")),
    ("node 2 (C2)", "n2p", ("ngm1an", "drain")),
    ("node 3 (output)", "outp", ("ngm1bp", "gate")),
]


def designed_capacitance(path, local, flat, corner, dcode):
    """The drawn capacitor of a ladder node and its bank at the code, in farads."""
    side = local[-1]
    index = {"n1p": "1", "n2p": "2", "outp": "3"}[local]
    fixed = bank = 0.0
    for cell, where, kind, fields in flat:
        if kind != "c" or where != path:
            continue
        if fields[0] == f"c{index}f{side}":
            fixed += capacitor_value(fields[3], corner)
        match = re.fullmatch(rf"c{index}b(\d){side}", fields[0])
        if match and (dcode >> int(match.group(1))) & 1:
            bank += capacitor_value(fields[3], corner)
    return dict(fixed=fixed, bank=bank)


def loops(folder, simulations=2):
    jobs = [(corner, loop) for loop in LOOPS for corner in CORNERS]

    def one(job):
        corner, loop = job
        freq, gain = run_loop(corner, loop, Path(folder) / f"loop_{loop}_{corner}")
        unity, margin, dc = crossover(freq, gain)
        return dict(loop=loop, corner=corner, dc_gain_db=dc, unity_hz=unity, phase_margin_deg=margin)

    with ThreadPoolExecutor(simulations) as pool:
        return list(pool.map(one, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the design note, from the built netlists.")
    parser.add_argument("--folder", default=str(ROOT / "build/runs/design_note"))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--signoff", default=str(SIGNOFF_RUN),
                        help="a sign-off run folder whose taps bench gives the full-scale margins")
    parser.add_argument("--simulations", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        found = {
            "generator": "python3 -m loctapline.design_note",
            "headroom": headroom(args.folder),
            "signoff_taps": signoff_taps(args.signoff),
            "sizing": sizing(args.folder),
            "loops": loops(args.folder, args.simulations),
        }
    except (NoteError, spice.SimulationError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(found, indent=1) + "\n")
    for row in found["headroom"]["least"]:
        print(f"{row['block']}: {row['device']} ({row['role']}) {row['margin_mv']:.1f} mV")
    alone = found["headroom"]["dcell_bench"]
    print(f"dcell alone: {alone['device']} ({alone['role']}) {alone['margin_mv']:.1f} mV")
    for row in found["loops"]:
        print(f"{row['loop']} {row['corner']}: {row['unity_hz']} Hz, {row['phase_margin_deg']} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
