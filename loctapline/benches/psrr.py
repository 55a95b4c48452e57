import argparse
import functools
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import mismatch, spice, trim_logic
from loctapline.benches import lane, model, slicer_trim
from loctapline.model import weights
from loctapline.model.measure import SLICER_NOISE_V

DECK = spice.ROOT / "benches/psrr.sp"
CELLS = ["term", "bias", "dcell", "dload", "gilbert", "sumnode", "strongarm"]
FREQUENCY_HZ = 2.5e9
FREQUENCY_TOLERANCE = 1e-6
SUMMING_TRIM = 32               # middle of the summing node's offset trim
HELD_TRIMS = (16, 48)           # a quarter of the range either side, nominal devices
SLICER_TRIM = 21                # zero code of the data slicers
RIPPLED = ["term", "bias", "line", "taps", "sum"]
BLOCKS = RIPPLED + ["slicer"]   # each supply source of the deck, vsup_<block>
PARALLEL_RUNS = 2
STRIM_BITS = 6
BIT_DRIVERS = {"xsum.trim{bit}b": True, "xsum.trim{bit}d": False}   # a bit's drivers, inverting
ROUGH_RELTOL = 1e-3            # tolerance of the first solve from scratch
GATE_TOLERANCE = 1e-6           # V, a moved bit's gate against its code level


class PsrrError(RuntimeError):
    pass


class Point(NamedTuple):
    strim: int
    level: float                # slicer input at rest, differential
    nodes: dict                 # every plain node of the operating point
    supply_gain: complex        # slicer input over supply ripple
    input_gain: complex         # slicer input over termination input


class Seed(NamedTuple):
    seed: int
    untrimmed: Point            # at code 32
    trimmed: Point              # at the null's code
    predicted: float            # slicer input predicted at that code
    searched_again: bool        # the prediction missed, so the null was found on exact levels
    devices: list
    prediction: "Prediction"


# FIGURES

def rejection_db(ripple, response):
    """Supply ripple over the differential voltage it makes, in dB."""
    if not np.isfinite(ripple) or not np.isfinite(response):
        raise PsrrError("a response that is not finite")
    if abs(response) == 0 or abs(ripple) == 0:
        raise PsrrError("a response of exactly zero, so the ripple or the slicer input is not connected")
    return 20 * math.log10(abs(ripple) / abs(response))


def input_referred_db(input_gain, supply_gain):
    """Differential gain from the termination input over the gain from the supply, in dB."""
    return rejection_db(input_gain, supply_gain)


def finite_by_seed(by_seed, what):
    """The seeds' values as floats; no seed or a value that is not finite is an error."""
    if not by_seed:
        raise PsrrError("no seeds to pick from")
    values = {seed: float(value) for seed, value in by_seed.items()}
    bad = [seed for seed, value in values.items() if not np.isfinite(value)]
    if bad:
        raise PsrrError(f"seeds {bad} have no finite {what}")
    return values


def worst(by_seed):
    """(seed, figure) of the least figure over the seeds."""
    values = finite_by_seed(by_seed, "figure")
    seed = min(values, key=values.get)
    return seed, values[seed]


def largest_offset(by_seed):
    """(seed, level) of the slicer input left furthest from zero after the trim."""
    values = finite_by_seed(by_seed, "offset")
    seed = max(values, key=lambda seed: abs(values[seed]))
    return seed, values[seed]


# AC OUTPUT

def read_point(path, names):
    """Complex values of the named vectors at the bench frequency, from a one-point wrdata file."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    try:
        data = spice.read_wrdata(path, columns)
    except ValueError as error:
        raise PsrrError(f"{path}: cannot read the AC output ({error})") from None
    if len(data["x"]) != 1:
        raise PsrrError(f"{path}: {len(data['x'])} frequencies, expected one")
    if abs(data["x"][0] / FREQUENCY_HZ - 1) > FREQUENCY_TOLERANCE:
        raise PsrrError(f"{path}: the point is at {data['x'][0]:g} Hz, not {FREQUENCY_HZ:g} Hz")
    return {name: complex(data[f"{name}_re"][0], data[f"{name}_im"][0]) for name in names}


# OPERATING POINTS

def read_nodes(path):
    """The plain nodes of every point of an ASCII raw file, one dict a point."""
    try:
        rows = slicer_trim.raw_solutions(path)
    except slicer_trim.TrimError as error:
        raise PsrrError(str(error)) from None
    missing = [node for node in ("slp", "sln") if node not in rows[0]]
    if missing:
        raise PsrrError(f"{path} has no {', '.join(missing)}")
    return rows


def read_operating_point(path):
    rows = read_nodes(path)
    if len(rows) != 1:
        raise PsrrError(f"{path}: {len(rows)} points, expected one operating point")
    return rows[0]


def level_of(nodes):
    return nodes["slp"] - nodes["sln"]


# SUMMING-NODE TRIM
# The null is weighed against a threshold of zero, so the data slicers' own offsets are not in
# it. The slicer trims take them afterwards. The logic nulls with the input shorted by the mute
# switch and every weight, tap 0 included, at its code. Here the switch is open with the far end
# quiet, as in DATA, which leaves the same DC level at the slicer input.

def votes(level):
    """Decisions of the 64 weighed that ask for a higher strim, with the slicer input at level."""
    return trim_logic.expected_votes(-level, SLICER_NOISE_V)


def null_code(level_at):
    """The strim where the null that opens RETRIM stops, on the slicer input level_at(code)."""
    levels = {}

    def sum_votes(slicer, code):
        if code not in levels:
            levels[code] = float(level_at(code))
            if not np.isfinite(levels[code]):
                raise PsrrError(f"a slicer input that is not finite at strim {code}")
        return votes(levels[code])

    strim, _, _, _ = trim_logic.sum_trim(sum_votes, "RETRIM2", keep_end=True)
    return strim


class Prediction(NamedTuple):
    """Nodes at any strim from those at code 32 and with each bit moved alone, on the binary
    weighting of the trim DAC."""
    rest: dict
    moved: tuple                # bit 0 first

    def nodes(self, code):
        if not 0 <= code <= trim_logic.STRIM_MAX:
            raise PsrrError(f"strim {code} is outside its range")
        changed = [self.moved[bit] for bit in range(STRIM_BITS)
                   if (code ^ SUMMING_TRIM) >> bit & 1]
        return {node: volts + sum(moved[node] - volts for moved in changed)
                for node, volts in self.rest.items()}

    def level(self, code):
        return level_of(self.nodes(code))

    def step(self):
        """Mean volts a code over the whole range."""
        return abs(self.level(trim_logic.STRIM_MAX) - self.level(0)) / trim_logic.STRIM_MAX


def trim(prediction, measure, exact):
    """(point, searched again) at the null's code. measure(code) gives the point at a code and
    exact(code) the slicer input of an operating point alone. A measured level more than a mean
    trim step from its prediction sends the search to exact levels, and a miss there fails."""
    step = prediction.step()
    if not step > 0:
        raise PsrrError("the summing-node trim does not move the slicer input")
    code = null_code(prediction.level)
    point = measure(code)
    if abs(point.level - prediction.level(code)) <= step:
        return point, False

    known = {code: point.level}

    def exact_level(code):
        if code not in known:
            known[code] = exact(code)
        return known[code]

    code = null_code(exact_level)
    if code != point.strim:
        point = measure(code)
    if abs(point.level - known[code]) > step:
        raise PsrrError(f"strim {code}: the slicer input reads {point.level * 1e3:.3f} mV with the "
                        f"AC runs and {known[code] * 1e3:.3f} mV alone")
    return point, True


# DECKS

def codes_include(corner, strim=SUMMING_TRIM):
    dcode, gcode = model.delay_codes(corner)
    codes = {"dcode": dcode, "gcode": gcode, "taps": weights.weights(corner),
             "strim": strim, "etrim": SLICER_TRIM, "otrim": SLICER_TRIM, "rtrim": SLICER_TRIM}
    levels = lane.code_levels(codes, 1)
    return "".join(f"v{name} {name} 0 {'{vdd}' if level else 0}\n" for name, level in levels.items())


def start_include(nodes=None, saved=(), rough=False):
    lines = [f".nodeset v({node})={volts:.9g}" for node, volts in (nodes or {}).items()]
    if rough:
        lines.append(f".options reltol={ROUGH_RELTOL:g}")
    lines += [f".save v({node})" for node in saved]
    return "".join(line + "\n" for line in lines)


def deck_text(corner, seed, control=None):
    """The bench deck at the corner, every transistor with the seed's offsets (none at seed 0)."""
    title, body = DECK.read_text().split("\n", 1)
    circuit, marker, own_control = body.partition("\n.control\n")
    if not marker:
        raise PsrrError(f"{DECK} has no .control section")
    devices = []
    if seed:
        circuit, devices = mismatch.apply(circuit, mismatch.library_text(corner, CELLS), seed)
    text = (f"{title}\n{corner.header_text()}{corner.netlist_text(CELLS)}{circuit}\n"
            f".control\n{control or own_control}")
    return text, devices


def operating_point_control():
    return "set filetype=ascii\nop\nwrite point.raw\n.endc\n.end\n"


def bit_levels(bit, vdd):
    """(level at code 32, level moved) of a strim bit's gate."""
    start = vdd * (SUMMING_TRIM >> bit & 1)
    return start, vdd - start


def moved_start(rest, bit, vdd):
    """Nodesets for a bit moved alone: the point at code 32 with the bit's gate and its two
    drivers at their moved levels. A driver left at its old level, or left free, sends Newton
    to gmin stepping, 14 s against 0.2 s."""
    gate = f"strim{bit}"
    moved = bit_levels(bit, vdd)[1]
    levels = {gate: moved}
    levels.update({name.format(bit=bit): vdd - moved if inverting else moved
                   for name, inverting in BIT_DRIVERS.items()})
    missing = [node for node in levels if node not in rest]
    if missing:
        raise PsrrError(f"the point at code 32 has no {', '.join(missing)}")
    return {**rest, **levels}


def blocks_control():
    """One AC run for each block's supply alone."""
    lines = ["set wr_singlescale"]
    for block in BLOCKS:
        lines += [f"alter @vsup_{other}[acmag] = {int(other == block)}" for other in BLOCKS]
        lines += [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"wrdata {block}.txt v(vdd_{block}) v(slp)-v(sln)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _run(corner, seed, folder, strim, start, control=None, outputs=(), saved=(), rough=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "codes.inc").write_text(codes_include(corner, strim))
    (folder / "start.inc").write_text(start_include(start, saved, rough))
    text, devices = deck_text(corner, seed, control)
    spice.run(text, folder, "psrr")
    return devices


# RUNS

def measure_point(corner, seed, folder, strim, start):
    """The operating point and both AC responses at a strim, started from the nodes start."""
    folder = Path(folder)
    devices = _run(corner, seed, folder, strim, start,
                   outputs=["point.raw", "supply.txt", "input.txt"])
    nodes = read_operating_point(folder / "point.raw")
    supply = read_point(folder / "supply.txt", ["ripple", "slicer"])
    signal = read_point(folder / "input.txt", ["slicer", "termination"])
    if abs(signal["termination"]) == 0 or abs(supply["ripple"]) == 0:
        raise PsrrError(f"seed {seed}: no signal at the termination input or on the supply")
    point = Point(strim, level_of(nodes), nodes, supply["slicer"] / supply["ripple"],
                  signal["slicer"] / signal["termination"])
    return point, devices


def operating_point(corner, seed, folder, strim, start=None, rough=False):
    _run(corner, seed, folder, strim, start, operating_point_control(), ["point.raw"], rough=rough)
    return read_operating_point(Path(folder) / "point.raw")


def moved_point(path, bit, vdd, rest):
    """The nodes of a bit's operating point, once its gate is shown at the moved level."""
    nodes = read_operating_point(path)
    gate = f"strim{bit}"
    moved = bit_levels(bit, vdd)[1]
    if gate not in nodes or abs(nodes[gate] - moved) > GATE_TOLERANCE:
        raise PsrrError(f"{path}: {gate} is not at {moved:g} V")
    missing = [node for node in rest if node not in nodes]
    if missing:
        raise PsrrError(f"{path} lacks {len(missing)} nodes of the point at code 32")
    return {node: nodes[node] for node in rest}


def moved_bits(corner, seed, folder, rest):
    """Nodes with each strim bit moved alone from code 32, started from the nodes rest."""
    folder = Path(folder)
    moved = []
    for bit in range(STRIM_BITS):
        run = folder / f"bit{bit}"
        _run(corner, seed, run, SUMMING_TRIM ^ (1 << bit), moved_start(rest, bit, corner.vdd),
             operating_point_control(), ["point.raw"])
        moved.append(moved_point(run / "point.raw", bit, corner.vdd, rest))
    return tuple(moved)


def measure_seed(corner, seed, folder, start):
    """The seed at code 32, then at the code where the null that opens RETRIM leaves it."""
    folder = Path(folder)
    rest, devices = measure_point(corner, seed, folder / f"strim{SUMMING_TRIM}", SUMMING_TRIM,
                                  start)
    prediction = Prediction(rest.nodes, moved_bits(corner, seed, folder / "bits", rest.nodes))

    def measure(code):
        if code == SUMMING_TRIM:
            return rest
        return measure_point(corner, seed, folder / f"strim{code}", code, prediction.nodes(code))[0]

    def exact(code):
        return level_of(operating_point(corner, seed, folder / f"exact{code}", code,
                                        prediction.nodes(code)))

    trimmed, searched_again = trim(prediction, measure, exact)
    return Seed(seed, rest, trimmed, prediction.level(trimmed.strim), searched_again, devices,
                prediction)


def held_trims(measure_code):
    """Rejection in dB at each held strim, from measure_code(code), which gives its point."""
    figures = {}
    for code in HELD_TRIMS:
        point = measure_code(code)
        if point.strim != code:
            raise PsrrError(f"the point for strim {code} was measured at {point.strim}")
        figures[code] = rejection_db(1.0, point.supply_gain)
    return figures


def measure_blocks(corner, seed, folder, point):
    """Rejection with one block's supply rippled at a time, at the point's strim."""
    outputs = [f"{block}.txt" for block in BLOCKS]
    _run(corner, seed, folder, point.strim, point.nodes, blocks_control(), outputs)
    figures = {}
    for block in BLOCKS:
        found = read_point(Path(folder) / f"{block}.txt", ["ripple", "slicer"])
        figures[block] = rejection_db(found["ripple"], found["slicer"])
    return figures


def measure(corner, folder):
    folder = Path(folder)

    # seed 0 from scratch, the start of every other run
    # At ss_cold the new taps' operating point does not converge from scratch under reltol
    # 1e-4, so it is found at 1e-3 first and then solved again at the full tolerance from there.
    rough = operating_point(corner, 0, folder / "rough", SUMMING_TRIM, rough=True)
    start = operating_point(corner, 0, folder / "start", SUMMING_TRIM, rough)
    seeds = [0] + list(mismatch.SEEDS)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(
            lambda seed: measure_seed(corner, seed, folder / f"seed{seed}", start), seeds))
    by_seed = {result.seed: result for result in results}
    pooled = [device for result in results if result.seed for device in result.devices]

    def figure(value):
        return {seed: value(by_seed[seed]) for seed in mismatch.SEEDS}

    trimmed = figure(lambda result: rejection_db(1.0, result.trimmed.supply_gain))
    untrimmed = figure(lambda result: rejection_db(1.0, result.untrimmed.supply_gain))
    referred = figure(lambda result: input_referred_db(result.trimmed.input_gain,
                                                       result.trimmed.supply_gain))
    worst_seed, worst_db = worst(trimmed)
    untrimmed_seed, untrimmed_db = worst(untrimmed)
    _, referred_db = worst(referred)
    offset_seed, offset = largest_offset(figure(lambda result: result.trimmed.level))
    worst_point = by_seed[worst_seed].trimmed
    nominal = by_seed[0].trimmed
    prediction = by_seed[0].prediction
    held = held_trims(lambda code: measure_point(corner, 0, folder / f"held{code}", code,
                                                 prediction.nodes(code))[0])
    held_code, held_db = worst(held)
    blocks = measure_blocks(corner, worst_seed, folder / f"blocks{worst_seed}", worst_point)
    return {
        "rejection_db": worst_db,
        "untrimmed_rejection_db": untrimmed_db,
        "input_rejection_db": referred_db,
        "worst_seed": worst_seed,
        "worst_strim": worst_point.strim,
        "untrimmed_worst_seed": untrimmed_seed,
        "residual_offset_mv": abs(offset) * 1e3,
        "residual_offset_seed": offset_seed,
        "nominal_rejection_db": rejection_db(1.0, nominal.supply_gain),
        "nominal_strim": nominal.strim,
        "held": held,
        "held_trim_rejection_db": held_db,
        "held_trim_worst_code": held_code,
        "input_gain_db": 20 * math.log10(abs(worst_point.input_gain)),
        "blocks": blocks,
        "prediction_miss_mv": max(abs(result.trimmed.level - result.predicted)
                                  for result in results) * 1e3,
        "searched_again": sum(result.searched_again for result in results),
        "seeds": len(trimmed),
        "sigma_mv": mismatch.check_sigma(pooled),
    }, results


def report(results):
    """One comment line a seed."""
    lines = []
    for result in results:
        trimmed, untrimmed = result.trimmed, result.untrimmed
        again = ", searched again on exact levels" if result.searched_again else ""
        lines.append(
            f"# seed {result.seed}: strim {trimmed.strim}, slicer input "
            f"{trimmed.level * 1e3:+.3f} mV (predicted {result.predicted * 1e3:+.3f} mV, "
            f"code 32: {untrimmed.level * 1e3:+.3f} mV), "
            f"{rejection_db(1.0, trimmed.supply_gain):.2f} dB "
            f"(code 32: {rejection_db(1.0, untrimmed.supply_gain):.2f} dB), input "
            f"{input_referred_db(trimmed.input_gain, trimmed.supply_gain):.2f} dB{again}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    spice.corner_arguments(parser)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_from(args)
        folder = Path(args.folder or spice.run_folder(f"psrr_{corner.name}"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures, results = measure(corner, folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (PsrrError, spice.SimulationError, mismatch.MismatchError, ValueError, KeyError,
            OSError) as error:
        print(f"Error: psrr: {error}", file=sys.stderr)
        return 1

    print(report(results))
    print("# Each seed is measured where the summing-node null that opens RETRIM leaves it, with")
    print("# the trained weights held and the null weighed against zero. The data slicers' own")
    print("# offsets are not in this null, because the slicer trims take them afterwards.")
    for name in ["rejection_db", "untrimmed_rejection_db", "input_rejection_db"]:
        print(f"{name} = {figures[name]:.2f}")
    for name in ["worst_seed", "worst_strim", "untrimmed_worst_seed"]:
        print(f"{name} = {figures[name]}")
    print(f"residual_offset_mv = {figures['residual_offset_mv']:.3f}")
    print(f"residual_offset_seed = {figures['residual_offset_seed']}")
    print(f"nominal_rejection_db = {figures['nominal_rejection_db']:.2f}")
    print(f"nominal_strim = {figures['nominal_strim']}")
    for code, value in figures["held"].items():
        print(f"strim{code}_rejection_db = {value:.2f}")
    print(f"held_trim_rejection_db = {figures['held_trim_rejection_db']:.2f}")
    print(f"held_trim_worst_code = {figures['held_trim_worst_code']}")
    print(f"input_gain_db = {figures['input_gain_db']:.2f}")
    for block, value in figures["blocks"].items():
        print(f"{block}_rejection_db = {value:.2f}")
    print(f"prediction_miss_mv = {figures['prediction_miss_mv']:.3f}")
    print(f"searched_again = {figures['searched_again']}")
    print(f"seeds = {figures['seeds']}")
    print(f"sigma_mv = {figures['sigma_mv']:g}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
