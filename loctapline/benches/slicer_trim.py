import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import mismatch, spice, trim_logic, trim_sequence
from loctapline.benches import lane, model
from loctapline.model import measure as blocks
from loctapline.model import weights

BENCHES = spice.ROOT / "benches"
FRONT = BENCHES / "trim_front.cir"
CELLS = ["term", "bias", "dcell", "dload", "gilbert", "sumnode", "strongarm"]
SLICER_CELLS = ["xsa_even", "xsa_odd", "xsa_error"]
BOUND = {"xsum": "sumnode", **{name: "strongarm" for name in SLICER_CELLS}}
LATCH_NODES = ["qe", "qeb", "qo", "qob", "qr", "qrb"]
PARALLEL_RUNS = 2

STRIM_CODES = 64
STRIM_ZERO = 32
ZERO_WEIGHTS = [0] * 5
NOMINAL_STEP = 1.9e-3           # V a slicer code, the interface's nominal
SENSE_STEP = 1e-3               # V on the taps' outputs for their conductance
TEST_CURRENT = 20e-6            # A into the slicer input for its impedance
CODE_STEP = 1 / 32              # of a code, in the summing node's trim sweep
FINE_CODE_STEP = 1 / 128        # the sweep again where Newton stalls at CODE_STEP
PROBE_HZ = 5e9                  # where the taps' output capacitance is taken
NODE_TOLERANCE = 20e-6          # a model or replica against the front at the same codes


class TrimError(RuntimeError):
    pass


# CIRCUIT

class Circuit(NamedTuple):
    seed: int                   # 0 for the cells as drawn
    definitions: str            # the seed's own copy of every cell with transistors
    front: str                  # the front's lines on those copies
    copies: dict                # instance name -> its copy
    devices: list               # (path, nfin, offset) of every transistor


def split_definitions(text):
    """(subcircuit definitions, other lines) of a text."""
    definitions, lines, inside = [], [], False
    for line in text.splitlines():
        key = line.split()[0].lower() if line.split() else ""
        if key == ".subckt":
            inside = True
        (definitions if inside else lines).append(line)
        if key == ".ends":
            inside = False
    return "\n".join(definitions) + "\n", "\n".join(lines) + "\n"


def seed_circuit(corner, seed):
    """The front with every transistor carrying the seed's threshold offset."""
    text, devices = mismatch.apply(FRONT.read_text(), mismatch.library_text(corner, CELLS), seed)
    definitions, front = split_definitions(text)
    copies = {}
    for line in front.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            copies[words[0].lower()] = mismatch.instance_cell(words)
    return Circuit(seed, definitions, front, copies, devices)


def nominal_circuit():
    return Circuit(0, "", FRONT.read_text(), dict(BOUND), [])


def bind(text, copies):
    """The instances named in BOUND, wherever they are, put on the seed's copies of their cells."""
    out = []
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in BOUND:
            cell = mismatch.instance_cell(words)
            if cell != BOUND[name]:
                raise TrimError(f"{name} is a {cell}, expected a {BOUND[name]}")
            index = max(k for k, word in enumerate(words) if word.lower() == cell)
            words[index] = copies[name]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def deck_text(name, corner, circuit):
    path = BENCHES / f"{name}.sp"
    if not path.exists():
        raise TrimError(f"{path} is missing")
    title, body = path.read_text().split("\n", 1)
    body = bind(body, circuit.copies)
    return f"{title}\n{corner.header_text()}{corner.netlist_text(CELLS)}{body}"


KLU = ".options klu\n"
SPARSE = ""


def run_deck(name, corner, circuit, folder, includes, outputs, solvers=(KLU, SPARSE)):
    """Run a bench deck on each solver in turn until one finishes it. KLU can take an internal
    node of a transistor at a rail for singular and stop, where Sparse goes on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {"seed.inc": circuit.definitions, "front.inc": circuit.front, **includes}
    for file_name, text in files.items():
        (folder / file_name).write_text(text)
    for solver in solvers:
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        (folder / "solver.inc").write_text(solver)
        try:
            log = spice.run(deck_text(name, corner, circuit), folder, name)
            break
        except spice.SimulationError:
            if solver == solvers[-1]:
                raise
    for output in outputs:
        if not (folder / output).exists():
            raise TrimError(f"{folder / output} was not written")
    return log


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"


def params_line(**values):
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n"


def code_sources(levels):
    return "".join(f"v{name} {name} 0 {level:.6g}\n" for name, level in levels.items()
                   if name != "mute")


class Codes(NamedTuple):
    strim: int
    taps: tuple                 # signed weights, tap 0 first
    slicers: tuple              # even, odd and error trim codes


def code_levels(corner, codes):
    dcode, gcode = model.delay_codes(corner)
    even, odd, error = codes.slicers
    return lane.code_levels({"dcode": dcode, "gcode": gcode, "taps": list(codes.taps),
                             "strim": codes.strim, "etrim": even, "otrim": odd, "rtrim": error},
                            corner.vdd)


# MUTED STATE
# The trims run with the termination's output shorted by the mute switch (vmute in
# trim_rest.sp) and DCELL1's gm0 on. The first trims hold every weight at zero, and the retrims
# every trained weight, tap 0 included, which is DATA's configuration with the input shorted.
# Each trim starts from its midpoint.

def muted_weights(corner):
    """The five trained weights, tap 0 first, as the logic holds them in a retrim."""
    return tuple(weights.weights(corner))


ZERO_CODES = Codes(STRIM_ZERO, tuple(ZERO_WEIGHTS), (trim_logic.SLICER_ZERO,) * 3)


def muted_codes(corner):
    """The front's codes without (False) and with (True) the trained weights."""
    return {False: ZERO_CODES, True: ZERO_CODES._replace(taps=muted_weights(corner))}


# OPERATING POINTS
# An operating point of the front takes 300 to 600 Newton steps from scratch and under 20 from
# the nodes of a point at the same codes, so each run starts from the nodes of an earlier one.

def read_raw(path):
    """(variable names, values a point a row) of an ASCII raw file."""
    path = Path(path)
    if not path.exists():
        raise TrimError(f"{path} is missing")
    head, marker, values = path.read_text().partition("Values:")
    variables = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not marker or not variables or not points or "\nVariables:" not in head:
        raise TrimError(f"{path} is not an ASCII raw file")
    count, rows = int(variables.group(1)), int(points.group(1))
    names = [line.split()[1] for line in head.split("\nVariables:")[1].strip("\n").splitlines()
             if len(line.split()) >= 3]
    words = values.split()
    if len(names) != count or len(words) != rows * (count + 1):
        raise TrimError(f"{path}: {len(names)} variables and {len(words)} values for "
                        f"{rows} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(rows, count + 1)[:, 1:]
    except ValueError:
        raise TrimError(f"{path}: values that are not numbers") from None
    return names, table


def raw_solutions(path):
    """The plain nodes of every point of an ASCII raw file, one dict a point, every value finite."""
    names, table = read_raw(path)
    if len(table) == 0:
        raise TrimError(f"{path} holds no point")
    if not np.all(np.isfinite(table)):
        raise TrimError(f"{path}: values that are not finite")
    return [solution_at(names, row) for row in table]


def solution_at(names, row):
    """The plain nodes of one point: a device's inner nodes and branch currents are left out."""
    out = {}
    for name, value in zip(names, row):
        node = re.fullmatch(r"v\(([^#]*)\)", name)
        if node and not node.group(1).startswith("n."):
            out[node.group(1)] = float(value)
    return out


CODE_NODE = re.compile(r"xsa_\w+\.(trimb\d+|vdac|vref)$")


def nodesets(solution, vdd, slicers=None, prefix="", keep=lambda node: True):
    """Nodesets from a solution. With slicers, the slicers' trim codes differ from those of
    the solution: their inverter outputs are set from the codes and their DAC nodes left free."""
    lines = [f".nodeset v({prefix}{node})={volts:.9g}" for node, volts in solution.items()
             if keep(node) and node not in LATCH_NODES
             and not (slicers is not None and CODE_NODE.match(node))]
    for name, code in zip(SLICER_CELLS, slicers or ()):
        if keep(f"{name}.trimb0"):
            lines += [f".nodeset v({prefix}{name}.trimb{bit})={vdd * (1 - (code >> bit & 1)):.6g}"
                      for bit in range(7)]
    return "\n".join(lines) + "\n"


def merged(front, node, code):
    """The front's nodes with the summing node's own, bus and outputs from the node model at a
    trim code."""
    out = {name: volts for name, volts in front.items() if not name.startswith("xsum.")}
    out.update(node[code])
    out["taps_p"], out["taps_n"] = node[code]["bus_p"], node[code]["bus_n"]
    return out


# REST LEVEL

class Rest(NamedTuple):
    level: float                # slicer input, differential
    common_mode: float
    bias_level: float           # vbf
    draw: np.ndarray            # current the taps draw from bus_p and bus_n
    taps: np.ndarray            # the taps' output voltages
    conductance: np.ndarray     # d draw / d taps
    impedance: float            # differential, at the slicer input
    capacitance: np.ndarray     # of the taps' outputs, at PROBE_HZ


REST_COLUMNS = ["level", "common_mode", "bus_p", "bus_n", "taps_p", "taps_n", "sense_p",
                "sense_n", "vbf"]


def read_rest(path):
    data = spice.read_wrdata(path, REST_COLUMNS)
    if not np.array_equal(data["x"], np.arange(4.0)):
        raise TrimError(f"{path}: steps {data['x']}, expected 0 to 3")
    draw = -np.array([data["sense_p"], data["sense_n"]])
    taps = np.array([data["taps_p"], data["taps_n"]])
    moved = taps[:, 1:3] - taps[:, :1]
    if abs(np.linalg.det(moved)) < (0.1 * SENSE_STEP) ** 2:
        raise TrimError(f"{path}: the taps' outputs did not follow the sense steps")
    conductance = (draw[:, 1:3] - draw[:, :1]) @ np.linalg.inv(moved)
    impedance = (data["level"][3] - data["level"][0]) / TEST_CURRENT
    if not impedance > 0:
        raise TrimError(f"{path}: the slicer input moved {impedance * TEST_CURRENT:.3g} V "
                        "against the test current")
    return Rest(data["level"][0], data["common_mode"][0], data["vbf"][0], draw[:, 0], taps[:, 0],
                conductance, impedance, read_capacitance(Path(path).parent))


PROBE_COLUMNS = [f"{name}_{part}" for name in ["sense_p", "sense_n", "taps_p", "taps_n"]
                 for part in ("re", "im")]


def read_capacitance(folder):
    """The taps' output capacitance from the two AC runs, each moving one side's outputs."""
    currents, voltages = [], []
    for side in ("p", "n"):
        data = spice.read_wrdata(Path(folder) / f"probe_{side}.txt", PROBE_COLUMNS)
        if len(data["x"]) != 1 or abs(data["x"][0] / PROBE_HZ - 1) > 1e-6:
            raise TrimError(f"{folder}/probe_{side}.txt is not one point at {PROBE_HZ:g} Hz")
        value = {name: complex(data[f"{name}_re"][0], data[f"{name}_im"][0])
                 for name in ["sense_p", "sense_n", "taps_p", "taps_n"]}
        currents.append([-value["sense_p"], -value["sense_n"]])
        voltages.append([value["taps_p"], value["taps_n"]])
    admittance = np.array(currents).T @ np.linalg.inv(np.array(voltages).T)
    capacitance = admittance.imag / (2 * np.pi * PROBE_HZ)
    if not np.all(np.diag(capacitance) > 0):
        raise TrimError(f"{folder}: the taps' outputs show {np.diag(capacitance)} F")
    return capacitance


def steps_params():
    return params_line(sense_step=SENSE_STEP, test_current=TEST_CURRENT)


def rest_level(corner, circuit, folder, codes, start=None):
    """The front at codes: its rest level, taps and output impedance, and every node. start is
    a solution at the same codes to begin from."""
    folder = Path(folder)
    include = (code_sources(code_levels(corner, codes)) + steps_params()
               + f".csparam last=3 probe_hz={PROBE_HZ:g}\n")
    if start is not None:
        include += nodesets(start, corner.vdd)
    run_deck("trim_rest", corner, circuit, folder, {"codes.inc": include},
             ["rest.txt", "rest.raw", "probe_p.txt", "probe_n.txt"])
    names, table = read_raw(folder / "rest.raw")
    return read_rest(folder / "rest.txt"), solution_at(names, table[0])


class State(NamedTuple):
    level: float
    common_mode: float
    draw: np.ndarray
    taps: np.ndarray


def point(corner, circuit, folder, codes, start):
    """The front at codes from nodes already close to them."""
    include = (code_sources(code_levels(corner, codes)) + steps_params()
               + f".csparam last=0 probe_hz={PROBE_HZ:g}\n" + nodesets(start, corner.vdd))
    run_deck("trim_rest", corner, circuit, folder, {"codes.inc": include}, ["rest.txt"])
    data = spice.read_wrdata(Path(folder) / "rest.txt", REST_COLUMNS)
    return State(data["level"][0], data["common_mode"][0],
                 -np.array([data["sense_p"][0], data["sense_n"][0]]),
                 np.array([data["taps_p"][0], data["taps_n"][0]]))


# SUMMING-NODE TRIM

# The sweep starts from the front's operating point at code 32 and walks every code in Gray
# order, one bit at a time. The Norton taps admit other solutions, which the sweep finds when
# it starts from scratch.
GRAY = [STRIM_ZERO ^ step ^ (step >> 1) for step in range(STRIM_CODES)]


def taps_params(rest):
    """The taps as the node model and the replicas take them. Of their capacitance only each
    side's own is kept: the replica then meets the whole front's threshold within 20 uV, where
    without it the two differ by 0.3 mV."""
    (g_pp, g_pn), (g_np, g_nn) = rest.conductance
    return dict(bias_level=rest.bias_level, draw_p=rest.draw[0], draw_n=rest.draw[1],
                taps_p=rest.taps[0], taps_n=rest.taps[1], g_pp=g_pp, g_pn=g_pn, g_np=g_np,
                g_nn=g_nn, c_pp=rest.capacitance[0, 0], c_nn=rest.capacitance[1, 1])


def node_include(rest, solution, vdd, code_step=CODE_STEP):
    text = params_line(**taps_params(rest)) + f".csparam code_step={code_step}\n"
    for bit in range(6):
        table = ", ".join(f"{step}, {(code >> bit) & 1}" for step, code in enumerate(GRAY))
        text += f"bstrim{bit} strim{bit} 0 v = {vdd} * pwl(v(x), {table})\n"
    return text + nodesets(solution, vdd, keep=lambda node: node.startswith("xsum.")
                           or node in NODE_NETS)


NODE_NETS = ["bus_p", "bus_n", "slp", "sln"]


def read_node(path, code_step=CODE_STEP):
    """The slicer input at every trim code, from a sweep that walks them in Gray order."""
    data = spice.read_wrdata(path, ["step", "level"])
    index = node_rows(data["step"], path, code_step)
    levels = np.empty(STRIM_CODES)
    levels[GRAY] = data["level"][index]
    return levels


def node_rows(steps, path, code_step=CODE_STEP):
    index = np.rint(np.arange(STRIM_CODES) / code_step).astype(int)
    if len(steps) <= index[-1] or np.max(np.abs(steps[index] - np.arange(STRIM_CODES))) > 1e-6:
        raise TrimError(f"{path}: the sweep does not reach every trim code")
    return index


def node_levels(corner, circuit, folder, rest, solution):
    """The summing node's trim swept on the taps' measured currents and conductance: the
    slicer input at each code, and the summing node's nodes at each code. solution is the
    front's at code 32. KLU stops this sweep on singular trim inverters, so it runs on Sparse."""
    folder = Path(folder)
    # Sparse can still stall at a thirty-second near a bit's switching point (ss_cold seed 7,
    # code 62.56), so the sweep is run once more at a finer step before the seed fails.
    for code_step in (CODE_STEP, FINE_CODE_STEP):
        try:
            run_deck("trim_node", corner, circuit, folder,
                     {"node.inc": node_include(rest, solution, corner.vdd, code_step)},
                     ["node.txt", "node.raw"], [SPARSE])
            break
        except spice.SimulationError:
            if code_step == FINE_CODE_STEP:
                raise
    levels = read_node(folder / "node.txt", code_step)
    names, table = read_raw(folder / "node.raw")
    steps = table[:, names.index("v(x)")] if "v(x)" in names else np.array([])
    solutions = {}
    for step, row in zip(range(STRIM_CODES), node_rows(steps, folder / "node.raw", code_step)):
        found = solution_at(names, table[row])
        solutions[GRAY[step]] = {name: volts for name, volts in found.items()
                                 if name.startswith("xsum.") or name in NODE_NETS}
    return levels, solutions


# THRESHOLDS

CLOCK_PERIOD = 200e-12
CLOCK_EDGE = 15e-12
FIRST_EDGE = 100e-12            # ck0, with ck180 half a period later
START_TIME = 20e-12             # the loop's offset is applied from here, over one edge
STEP_DELAY = 105e-12            # from the followed slicer's clock edge to its loop step
STEP_RAMP = 5e-12
STEP_FLAT = 10e-12
LEVEL_CAP = 1e-12
SETTLE = 50e-12                 # clocks held low after the last step, then the input is read
SATURATED = 1.5                 # last steps short of the loop's reach that mean it never turned
REPLICA_NETS = NODE_NETS + LATCH_NODES


class Plan(NamedTuple):
    first_step: float           # V at the slicer input; the loop reaches twice this
    steps: int


class Replica(NamedTuple):
    follow: int                 # 0 even, 1 odd, 2 error
    codes: tuple                # (even, odd, error) trim codes
    offset: float               # V from the rest level to where the loop starts


class Threshold(NamedTuple):
    rest: float                 # slicer input before the loop moves it
    level: float                # slicer input where the followed slicer balances
    travel: float               # V the loop moved from its start


class Context(NamedTuple):
    strim: int
    rest: Rest                  # the taps' currents and conductance at this code and weights
    solution: dict              # the front's nodes at this code, with the slicers at code 21


def clock_points(delay, cycles, vdd):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        edge = delay + cycle * CLOCK_PERIOD
        points += [(edge, 0.0), (edge + CLOCK_EDGE, vdd),
                   (edge + CLOCK_PERIOD / 2 - CLOCK_EDGE, vdd), (edge + CLOCK_PERIOD / 2, 0.0)]
    return points


def step_points(delay, plan):
    """Current into the loop's 1 pF: step n moves the level by first_step / 2**n."""
    area = STEP_RAMP + STEP_FLAT
    points = [(0.0, 0.0)]
    for cycle in range(plan.steps):
        start = delay + cycle * CLOCK_PERIOD + STEP_DELAY
        current = LEVEL_CAP * plan.first_step * 2.0 ** -cycle / area
        points += [(start, 0.0), (start + STEP_RAMP, current),
                   (start + STEP_RAMP + STEP_FLAT, current),
                   (start + 2 * STEP_RAMP + STEP_FLAT, 0.0)]
    return points


def stop_time(plan):
    last = FIRST_EDGE + CLOCK_PERIOD / 2 + (plan.steps - 1) * CLOCK_PERIOD + STEP_DELAY
    return last + 2 * STEP_RAMP + STEP_FLAT + SETTLE


def reach(plan):
    return plan.first_step * (2 - 2.0 ** (1 - plan.steps))


def threshold_include(corner, context, replicas, plan):
    if not 1 <= len(replicas) <= 3:
        raise TrimError(f"trim_threshold takes one to three replicas, not {len(replicas)}")
    text = params_line(**taps_params(context.rest), injection=1 / context.rest.impedance)
    for index, replica in enumerate(replicas, 1):
        even, odd, error = replica.codes
        text += (f"xr{index} ck0 ck180 step0 step180 start vdd vbf replica strim={context.strim} "
                 f"ecode={even} ocode={odd} rcode={error} follow={replica.follow} "
                 f"offset={replica.offset:.9g}\n")
        text += "".join(f".nodeset v(xr{index}.{node})=0 v(xr{index}.{node}b)={corner.vdd}\n"
                        for node in LATCH_NODES[::2])
        text += nodesets(context.solution, corner.vdd, replica.codes, f"xr{index}.",
                         lambda node: node in REPLICA_NETS or node.split(".")[0] in BOUND)
    half = FIRST_EDGE + CLOCK_PERIOD / 2
    text += (f"vck0 ck0_src 0 {pwl(clock_points(FIRST_EDGE, plan.steps, corner.vdd))}\n"
             f"vck180 ck180_src 0 {pwl(clock_points(half, plan.steps, corner.vdd))}\n"
             "rck0 ck0_src ck0 50\nrck180 ck180_src ck180 50\n"
             f"vstart start 0 {pwl([(0, 0), (START_TIME, 0), (START_TIME + CLOCK_EDGE, 1)])}\n"
             f"vstep0 step0 0 {pwl(step_points(FIRST_EDGE, plan))}\n"
             f"vstep180 step180 0 {pwl(step_points(half, plan))}\n"
             f".csparam stop={stop_time(plan):.9e} replicas={len(replicas)}\n")
    return text


def read_thresholds(log, count):
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["REPLICA"]:
            continue
        try:
            if len(fields) != 5:
                raise ValueError
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise TrimError(f"cannot read {line!r}") from None
        if not all(np.isfinite(values)):
            raise TrimError(f"{line!r} is not finite")
        rows[index] = Threshold(*values)
    if sorted(rows) != list(range(1, count + 1)):
        raise TrimError(f"results for replicas {sorted(rows)}, expected 1 to {count}")
    return [rows[index] for index in range(1, count + 1)]


class Saturated(TrimError):
    pass


def thresholds(corner, circuit, folder, context, replicas, plan):
    """Each replica's slicer threshold; Saturated when a loop ran to the end of its reach."""
    log = run_deck("trim_threshold", corner, circuit, folder,
                   {"threshold.inc": threshold_include(corner, context, replicas, plan)}, [])
    found = read_thresholds(log, len(replicas))
    limit = reach(plan) - SATURATED * plan.first_step * 2.0 ** (1 - plan.steps)
    for replica, threshold in zip(replicas, found):
        if abs(threshold.travel) > limit:
            raise Saturated(f"the {trim_logic.SLICERS[replica.follow]} slicer's loop ran "
                            f"{threshold.travel * 1e3:.1f} mV to the end of its reach")
    return found


def measured_thresholds(corner, circuit, folder, context, replicas, plan, wider):
    """thresholds, run again on the wider plan when a loop ran to the end of its reach."""
    try:
        return thresholds(corner, circuit, folder, context, replicas, plan)
    except Saturated:
        return thresholds(corner, circuit, Path(folder) / "wider", context, replicas, wider)


def check_rest(found, expected, what):
    for threshold in found:
        if abs(threshold.rest - expected) > NODE_TOLERANCE:
            raise TrimError(f"{what}: the replica rests at {threshold.rest * 1e3:.4f} mV, the "
                            f"front at {expected * 1e3:.4f} mV")


# TRIM SHAPE

ZERO_PLAN = Plan(20e-3, 5)          # at code 21, where the slicer's own offset sets the threshold
ZERO_WIDER = Plan(60e-3, 9)
FINAL_PLAN = Plan(3.5e-3, 5)        # at a predicted code, off by the spread of the trim slope
NEXT_PLAN = Plan(0.6e-3, 4)         # beside a measured code, off by the curvature only
FINAL_WIDER = Plan(10e-3, 8)
SHAPE_PLAN = Plan(48e-3, 9)
SHAPE_CODES = (0, trim_logic.SLICER_ZERO, trim_logic.SLICER_MAX)


class Shape(NamedTuple):
    """A slicer's threshold against its code less that at code 21, without mismatch, as a
    quadratic in (code - 21)."""
    coefficients: np.ndarray

    def __call__(self, code):
        return float(np.polyval(self.coefficients, code - trim_logic.SLICER_ZERO))

    def step(self, code):
        return float(np.polyval(np.polyder(self.coefficients), code - trim_logic.SLICER_ZERO))


def shape_from(codes, levels):
    offsets = np.array(codes, dtype=float) - trim_logic.SLICER_ZERO
    levels = np.array(levels, dtype=float)
    if trim_logic.SLICER_ZERO not in codes or len(set(codes)) != len(codes) or len(codes) < 3:
        raise TrimError(f"a trim shape needs code 21 and two others, not {codes}")
    if not np.all(np.diff(levels[np.argsort(offsets)]) > 0):
        raise TrimError(f"slicer thresholds {levels * 1e3} mV do not rise with the code")
    zero = levels[list(codes).index(trim_logic.SLICER_ZERO)]
    return Shape(np.polyfit(offsets, levels - zero, 2))


def trim_shape(corner, folder, rest, solution):
    """The even slicer's thresholds at codes 0, 21 and 42, on the cells as drawn."""
    replicas = [Replica(0, (code, trim_logic.SLICER_ZERO, trim_logic.SLICER_ZERO),
                        NOMINAL_STEP * (code - trim_logic.SLICER_ZERO) - rest.level)
                for code in SHAPE_CODES]
    found = thresholds(corner, nominal_circuit(), folder, Context(STRIM_ZERO, rest, solution),
                       replicas, SHAPE_PLAN)
    return shape_from(SHAPE_CODES, [threshold.level for threshold in found])


# ONE SEED

MODEL_MARGIN = 0.2e-3               # V the summing-node model may miss the front by near code 32
MODEL_SPREAD = 0.005                # and more, in proportion to the distance from code 32
ROUNDS = 6                          # of runs on the front, or of threshold runs, a seed
FAR_CODES = 3                       # from code 21, for a measured code to scale the shape


class Table:
    """One slicer's thresholds: measured where known, elsewhere the nearest measured one (code
    21 at first) moved along the trim shape, scaled through the measured code farthest from
    21."""

    def __init__(self, zero, shape):
        self.zero = zero
        self.shape = shape
        self.measured = {}

    def scale(self):
        far = [code for code in self.measured if abs(code - trim_logic.SLICER_ZERO) >= FAR_CODES]
        if not far:
            return 1.0
        code = max(far, key=lambda code: abs(code - trim_logic.SLICER_ZERO))
        return (self.measured[code] - self.zero) / self.shape(code)

    def level(self, code):
        if code in self.measured:
            return self.measured[code]
        anchors = {trim_logic.SLICER_ZERO: self.zero, **self.measured}
        nearest = min(anchors, key=lambda anchor: (abs(anchor - code), anchor))
        return anchors[nearest] + self.scale() * (self.shape(code) - self.shape(nearest))

    def step(self, code):
        return self.scale() * self.shape.step(min(code, trim_logic.SLICER_MAX))

    def measured_step(self, code):
        """The step at code where a measured code far from 21 scales the shape, else None."""
        if not any(abs(far - trim_logic.SLICER_ZERO) >= FAR_CODES for far in self.measured):
            return None
        return self.step(code)


class SeedResult(NamedTuple):
    seed: int
    sequence: trim_sequence.Sequence
    rest: float                     # slicer input at the final strim and trained weights
    offsets: tuple                  # rest less each slicer's threshold at its final code
    steps: tuple                    # each slicer's trim step at its final code, where measured
    shift: float                    # of the rest level when the trained weights are applied
    margins: list                   # (name, codes, volts) of every trim from its range end
    common_mode: float
    model_error: float              # summing-node model against the front at the final strim
    table_error: float              # predicted against measured threshold at the final codes
    devices: list

    @property
    def failed(self):
        return self.sequence.failed


def strim_step(levels, code):
    """Volts a code of the summing-node trim moves the slicer input, around code."""
    low, high = max(code - 1, 0), min(code + 1, STRIM_CODES - 1)
    return abs(levels[high] - levels[low]) / (high - low)


def unsure(margin, allowance, end):
    """Whether an error of allowance in margin could move the votes across a limit of the
    search: more than half, and at an end of the range the limits of a failure."""
    low = trim_logic.expected_votes(margin - allowance, blocks.SLICER_NOISE_V)
    high = trim_logic.expected_votes(margin + allowance, blocks.SLICER_NOISE_V)
    limits = [trim_logic.HALF] + ([trim_logic.UNBALANCED_DOWN - 1, trim_logic.UNBALANCED_UP]
                                  if end else [])
    return any(low <= limit < high for limit in limits)


class Check(NamedTuple):
    """A slicer threshold that the trims' outcome rests on, to be simulated on the front."""
    slicer: int
    code: int
    codes: tuple                    # even, odd and error codes of the replica
    strim: int
    trained: bool
    expected: float                 # the table's threshold at code


def threshold_checks(sequence, tables):
    """The final code of each slicer in DATA, or the range end where a slicer's trim failed."""
    if sequence.failed:
        last = sequence.searches[-1] if sequence.searches else None
        if last is None or last.summing or not last.fail:
            return []
        codes = tuple(min(code, trim_logic.SLICER_MAX) for code in last.codes[1:])
        return [Check(last.slicer, last.code, codes, last.strim, last.trained,
                      tables[last.slicer].level(last.code))]
    even, odd, null = (sequence.final(slicer).code for slicer in range(3))
    target = sequence.codes[3]
    codes = [(even, odd, target), (even, odd, target), (even, odd, null)]
    return [Check(slicer, code, codes[slicer], sequence.codes[0], True, tables[slicer].level(code))
            for slicer, code in enumerate((even, odd, null))]


class Rounds(NamedTuple):
    sequence: trim_sequence.Sequence
    exact: dict                     # (strim, trained) -> State on the front
    shift: float
    table_error: float


HARNESS_RUNS = 4 * ROUNDS + 4       # every front round, and a run again for each new shift


def trim_rounds(seed, modelled, zero, shift, tables, sequence_of, exact_states, front_thresholds):
    """The logic's trims on tables of the summing-node model and the slicers' threshold tables,
    with every decision that the model could get wrong taken on the front, run again until
    nothing is left to check.

    modelled is the slicer input at each strim without the weights, and with them it is moved by
    shift, which the front's states at TRIM_SUM's code replace as soon as both are known.
    sequence_of(levels, thresholds, index) runs the logic, exact_states(wanted, index) gives the
    front's states at a list of (strim, trained) pairs, and front_thresholds(state, checks,
    index) the thresholds of checks that share one strim and one set of weights."""
    exact = {}
    widen = {False: 1.0, True: 1.0}
    rounds = {False: 0, True: 0, "thresholds": 0}
    shift_at = None
    table_error = 0.0

    def model_level(code, on):
        return modelled[code] + (shift if on else 0.0)

    def allowance(code, on):
        spread = MODEL_SPREAD * abs(modelled[code] - modelled[STRIM_ZERO])
        return widen[on] * (MODEL_MARGIN + spread)

    def summing_wanted(sequence, on):
        close = {code for search in sequence.searches if search.summing and search.trained == on
                 for code, _ in search.weighed
                 if (code, on) not in exact
                 and unsure(zero[search.slicer] - model_level(code, on), allowance(code, on),
                            code in (0, trim_logic.STRIM_MAX))}
        finals = {(search.strim, on) for search in sequence.searches
                  if not search.summing and search.trained == on}
        if not on and sequence.first_strim is not None:
            finals.add((sequence.first_strim, True))
        return [(code, on) for code in sorted(close)] + sorted(
            state for state in finals if state not in exact)

    for index in range(HARNESS_RUNS):
        levels = [[exact[(code, on)].level if (code, on) in exact else model_level(code, on)
                   for code in range(STRIM_CODES)] for on in (False, True)]
        thresholds = [[table.level(code) for code in range(trim_logic.SLICER_MAX + 1)]
                      for table in tables]
        sequence = sequence_of(levels, thresholds, index)

        # the weights' shift at TRIM_SUM's code, once the front gives both states there
        first = sequence.first_strim
        if (first is not None and first != shift_at and (first, False) in exact
                and (first, True) in exact):
            shift = exact[(first, True)].level - exact[(first, False)].level
            shift_at = first
            continue

        # summing-node nulls without the weights, then with them
        for on in (False, True):
            wanted = summing_wanted(sequence, on)
            if wanted:
                break
        if wanted:
            if rounds[on] == ROUNDS:
                raise TrimError(f"seed {seed}: the summing-node trim still moved after {ROUNDS} "
                                "rounds")
            rounds[on] += 1
            exact.update(zip(wanted, exact_states(wanted, index)))
            missed = max(abs(exact[state].level - model_level(*state)) / allowance(*state)
                         for state in exact if state[1] == on)
            widen[on] *= max(1.0, 2 * missed)
            continue

        # The first round measures every final code at once. A later one measures only a
        # slicer that the measured thresholds moved, beside a code already measured.
        checks = [check for check in threshold_checks(sequence, tables)
                  if check.code not in tables[check.slicer].measured]
        if not checks:
            return Rounds(sequence, exact, shift, table_error)
        if rounds["thresholds"] == ROUNDS:
            raise TrimError(f"seed {seed}: the slicer trims still moved after {ROUNDS} rounds")
        for strim, on in sorted({(check.strim, check.trained) for check in checks}):
            group = [check for check in checks if (check.strim, check.trained) == (strim, on)]
            found = front_thresholds(exact[(strim, on)], group, rounds["thresholds"])
            for check, level in zip(group, found):
                table_error = max(table_error, abs(level - check.expected))
                tables[check.slicer].measured[check.code] = level
        rounds["thresholds"] += 1
    raise TrimError(f"seed {seed}: the trims did not settle in {HARNESS_RUNS} runs of the logic")


def measure_seed(corner, seed, folder, nominal, shape_job, binary):
    """nominal holds the nodes of the cells as drawn, without and with the trained weights."""
    folder = Path(folder)
    circuit = seed_circuit(corner, seed)
    level = weights.level(corner)
    codes = muted_codes(corner)

    # rest levels without and with the trained weights, the summing node's trim without them
    rests, fronts = {}, {}
    for on, name in [(False, "zero"), (True, "trained")]:
        rests[on], fronts[on] = rest_level(corner, circuit, folder / f"rest_{name}", codes[on],
                                           nominal[on])
    modelled, nodes = node_levels(corner, circuit, folder / "node", rests[False], fronts[False])
    if abs(modelled[STRIM_ZERO] - rests[False].level) > NODE_TOLERANCE:
        raise TrimError(f"seed {seed}: the summing-node model rests at "
                        f"{modelled[STRIM_ZERO] * 1e3:.4f} mV, the front at "
                        f"{rests[False].level * 1e3:.4f} mV")

    # thresholds at code 21, with the slicer input near zero as the summing-node trim leaves it
    near_zero = int(np.argmin(np.abs(modelled)))
    replicas = [Replica(slicer, (trim_logic.SLICER_ZERO,) * 3, -modelled[near_zero])
                for slicer in range(3)]
    context = Context(near_zero, rests[False], merged(fronts[False], nodes, near_zero))
    found = measured_thresholds(corner, circuit, folder / "zero", context, replicas, ZERO_PLAN,
                                ZERO_WIDER)
    check_rest(found, modelled[near_zero], f"seed {seed}, code 21")
    zero = [threshold.level for threshold in found]

    # The logic's own sequence. The summing node's nodes without the weights are close enough
    # to start the front with them.
    def sequence_of(levels, thresholds, index):
        found = trim_sequence.tables(levels, zero, thresholds, blocks.SLICER_NOISE_V)
        return trim_sequence.run(binary, folder / "sequence", found, trim_logic.DLEV_RESET,
                                 f"round{index}", level)

    def exact_states(wanted, _):
        return [point(corner, circuit, folder / f"point_{code}_{int(on)}",
                      codes[on]._replace(strim=code), merged(fronts[on], nodes, code))
                for code, on in wanted]

    def front_thresholds(state, checks, index):
        strim, on = checks[0].strim, checks[0].trained
        rest = rests[on]._replace(level=state.level, draw=state.draw, taps=state.taps)
        context = Context(strim, rest, merged(fronts[on], nodes, strim))
        replicas = [Replica(check.slicer, check.codes, check.expected - state.level)
                    for check in checks]
        found = measured_thresholds(corner, circuit, folder / f"final{index}_{strim}_{int(on)}",
                                    context, replicas, FINAL_PLAN if index == 0 else NEXT_PLAN,
                                    FINAL_WIDER)
        check_rest(found, state.level, f"seed {seed}, strim {strim}")
        return [threshold.level for threshold in found]

    shape = shape_job.result()
    tables = [Table(zero[slicer], shape) for slicer in range(3)]
    found = trim_rounds(seed, modelled, zero, rests[True].level - rests[False].level, tables,
                        sequence_of, exact_states, front_thresholds)
    return seed_result(seed, found, modelled, tables, circuit.devices)


def seed_result(seed, found, modelled, tables, devices):
    """A seed's figures after its rounds. A seed that ends in FAIL carries none but the model
    error at TRIM_SUM's code."""
    sequence, exact = found.sequence, found.exact
    first = sequence.first_strim
    model_error = None if first is None else abs(exact[(first, False)].level - modelled[first])
    if sequence.failed:
        return SeedResult(seed, sequence, None, None, None, None, None, None, model_error,
                          found.table_error, devices)

    # offsets at the final codes, every one measured
    final_state = exact[(sequence.codes[0], True)]
    finals = [sequence.final(slicer).code for slicer in range(3)]
    offsets = tuple(final_state.level - table.measured[code] for code, table in zip(finals, tables))
    steps = tuple(table.measured_step(code) for code, table in zip(finals, tables))
    return SeedResult(seed, sequence, final_state.level, offsets, steps, found.shift,
                      range_margins(sequence, modelled, tables), final_state.common_mode,
                      model_error, found.table_error, devices)


def range_margins(sequence, modelled, tables):
    """(name, codes, volts) from every code the trims reached to the end of its range."""
    out = []
    for search in sequence.searches:
        codes = min(search.code, search.high - search.code)
        if search.summing:
            volts = codes * strim_step(modelled, search.code)
        else:
            volts = codes * tables[search.slicer].step(search.code)
        out.append((f"{search.state} {trim_logic.SLICERS[search.slicer]}", codes, volts))
    target = sequence.codes[3]
    codes = trim_logic.TARGET_MAX - target
    out.append(("error target", codes, codes * tables[2].step(target)))
    return out


# FIGURES

def worst_offset(results):
    """(seed, slicer, offset) of the largest offset after trim in size."""
    rows = [(result.seed, slicer, float(offset)) for result in results
            for slicer, offset in enumerate(result.offsets)]
    if not rows:
        raise TrimError("no offsets to pick from")
    if not all(np.isfinite(offset) for _, _, offset in rows):
        raise TrimError("an offset that is not finite")
    return max(rows, key=lambda row: abs(row[2]))


def worst_margin(results):
    """(seed, name, codes, volts) of the trim nearest the end of its range in volts."""
    rows = [(result.seed, *margin) for result in results for margin in result.margins]
    if not rows:
        raise TrimError("no trims to pick from")
    if not all(np.isfinite(row[3]) for row in rows):
        raise TrimError("a range margin that is not finite")
    return min(rows, key=lambda row: row[3])


def figures(results):
    """Figures over the seeds whose trims reach DATA. A seed that ends in FAIL only counts as
    failed, and with every seed failed there is nothing to report."""
    if not results:
        raise TrimError("no seed was measured")
    failed = [result for result in results if result.failed]
    results = [result for result in results if not result.failed]
    if not results:
        raise TrimError(f"the trims of every seed end in FAIL ({len(failed)} seeds)")
    seed, slicer, offset = worst_offset(results)
    margin_seed, margin_name, _, margin_volts = worst_margin(results)
    data_steps = [step for result in results for step in result.steps[:2] if step is not None]
    if not data_steps:
        raise TrimError("no data slicer's trim step was measured")
    untrained = [(result.seed, *margin) for result in results for margin in result.margins
                 if margin[0].split()[0] in ("TRIM_SUM", "TRIM_EVEN", "TRIM_ODD", "TRIM_ERROR")]
    return {
        "offset_mv": abs(offset) * 1e3,
        "worst_seed": seed,
        "worst_slicer": trim_logic.SLICERS[slicer],
        "range_margin_codes": min(row[1] for result in results for row in result.margins),
        "range_margin_mv": margin_volts * 1e3,
        "range_margin_seed": margin_seed,
        "range_margin_trim": margin_name,
        "failed_seeds": len(failed),
        "untrained_margin_mv": min(row[3] for row in untrained) * 1e3,
        "weight_shift_mv": max(abs(result.shift) for result in results) * 1e3,
        "trim_step_least_mv": min(data_steps) * 1e3,
        "trim_step_most_mv": max(data_steps) * 1e3,
        "common_mode_least_v": min(result.common_mode for result in results),
        "common_mode_most_v": max(result.common_mode for result in results),
        "rest_model_error_mv": max(result.model_error for result in results) * 1e3,
        "table_error_mv": max(result.table_error for result in results) * 1e3,
    }


def measure(corner, folder, seeds=mismatch.SEEDS):
    folder = Path(folder)
    circuit = nominal_circuit()
    codes = muted_codes(corner)
    binary = trim_sequence.build(folder / "sequence")
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(rest_level, corner, circuit, folder / name, codes[on])
                for name, on in [("nominal_zero", False), ("nominal_trained", True)]]
        (nominal_rest, zero), (_, with_weights) = [job.result() for job in jobs]
    nominal = {False: zero, True: with_weights}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        shape_job = pool.submit(trim_shape, corner, folder / "shape", nominal_rest, zero)
        jobs = [pool.submit(measure_seed, corner, seed, folder / f"seed{seed}", nominal, shape_job,
                            binary)
                for seed in seeds]
        return [job.result() for job in jobs]


def summary(results):
    found = figures(results)
    found["seeds"] = len(results)
    found["sigma_mv"] = mismatch.check_sigma([device for result in results
                                              for device in result.devices])
    return found


def report(results):
    """One comment line a seed."""
    lines = []
    for result in results:
        sequence = result.sequence
        nulls = " ".join(map(str, sequence.nulls))
        if result.failed:
            strim, even, odd, error = sequence.codes
            lines.append(f"# seed {result.seed}: {sequence.describe()}, strim "
                         f"{sequence.first_strim} (nulls {nulls}), codes at the failure {strim} "
                         f"{even} {odd} {error}, not counted as an offset")
            continue
        finals = " ".join(str(sequence.final(slicer).code) for slicer in range(3))
        steps = ["-" if step is None else f"{step * 1e3:.3f}" for step in result.steps]
        lines.append(
            f"# seed {result.seed}: strim {sequence.first_strim} then {sequence.codes[0]} "
            f"(nulls {nulls}), codes {finals}, target {sequence.codes[3]}, rest "
            f"{result.rest * 1e3:.2f} mV, offsets "
            f"{' '.join(f'{offset * 1e3:+.2f}' for offset in result.offsets)} mV, "
            f"steps {' '.join(steps)} mV, shift {result.shift * 1e3:+.2f} mV, "
            f"common mode {result.common_mode:.4f} V, {sequence.describe()}")
    return "\n".join(lines)


def seed_list(text):
    try:
        seeds = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of seeds") from None
    if any(seed not in mismatch.SEEDS for seed in seeds):
        raise argparse.ArgumentTypeError(
            f"seeds are drawn from {mismatch.SEEDS[0]} to {mismatch.SEEDS[-1]}")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser()
    spice.corner_arguments(parser)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seeds", type=seed_list, default=mismatch.SEEDS,
                        help="comma-separated subset of the seeds, for a quick look")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_from(args)
        folder = Path(args.folder or spice.run_folder(f"slicer_trim_{corner.name}"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        results = measure(corner, folder, args.seeds)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(report(results))
        found = summary(results)
    except (TrimError, trim_sequence.SequenceError, spice.SimulationError,
            mismatch.MismatchError, ValueError, KeyError, OSError,
            np.linalg.LinAlgError) as error:
        print(f"Error: slicer_trim: {error}", file=sys.stderr)
        return 1

    for name in ["offset_mv", "range_margin_mv", "untrained_margin_mv", "weight_shift_mv",
                 "trim_step_least_mv", "trim_step_most_mv", "rest_model_error_mv",
                 "table_error_mv"]:
        print(f"{name} = {found[name]:.3f}")
    for name in ["common_mode_least_v", "common_mode_most_v"]:
        print(f"{name} = {found[name]:.4f}")
    for name in ["seeds", "failed_seeds", "worst_seed", "range_margin_codes",
                 "range_margin_seed"]:
        print(f"{name} = {found[name]}")
    print(f"# worst offset on the {found['worst_slicer']} slicer, "
          f"least margin on {found['range_margin_trim']}")
    print(f"sigma_mv = {found['sigma_mv']:g}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
