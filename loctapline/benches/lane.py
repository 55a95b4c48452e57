import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loctapline import channel, rtl, spice
from loctapline.benches import model
from loctapline.measure import eye, fit, netlist, prbs
from loctapline.measure.inputs import scalar
from loctapline.model import loop

UI = 100e-12
CLOCK_PERIOD = 2 * UI
EDGE = 15e-12
TX_SWING = 0.3            # V a side into the line, 600 mVppd differential into 100 ohm
TX_COMMON = 0.35
IDLE_UI = model.IDLE_UI
PULSE_WINDOW = 1.8e-9
POLARITY_WINDOW = 1.2e-9  # every tap's peak lies 0.5 to 0.7 ns after the launch
LANE_UI = model.LANE_UI   # bits simulated, the run the model's eye is measured on
FIRST_BIT = model.FIRST_BIT
MIN_COMPARED = 127
SETTLE_UI = 16            # words captured before this many UI after the first sample are skipped
TAPS = 5
FULL_SCALE = 31
PARALLEL_RUNS = 2         # beside the model measurement's own four runs
STEP = 2e-12              # largest time step of the lane's runs

ROOT = spice.ROOT
CELLS = ["term", "bias", "dcell", "dload", "gilbert", "sumnode", "strongarm", "ckbuf", "deser"]
IP_TOPS = ["rx_die"]

DATA = [f"data{k}" for k in range(8)]
ERROR = [f"error{k}" for k in range(4)]
TRIMS = {"strim": 6, "etrim": 7, "otrim": 7, "rtrim": 7}


# CODE NETS

def bits_of(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_levels(codes, vdd):
    """Logic level of every code port of rx_lane, by name."""
    levels = {}

    def put(name, width, value):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} must be an integer code, got {value!r}")
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} code {value} does not fit {width} bits")
        for bit, level in zip(reversed(range(width)), bits_of(int(value), width)):
            levels[f"{name}{bit}"] = level

    put("dcode", 5, codes["dcode"])
    put("gcode", 3, codes["gcode"])
    levels["mute"] = 0              # mute switch open, as in DATA
    if len(codes["taps"]) != TAPS:
        raise ValueError(f"{len(codes['taps'])} tap codes given, the lane has {TAPS}")
    for tap, code in enumerate(codes["taps"]):
        for bit, level in zip(range(5, -1, -1), fit.code_bits(code)):
            levels[f"t{tap}w{bit}"] = level
    for name, width in TRIMS.items():
        put(name, width, codes[name])
    return {name: level * vdd for name, level in levels.items()}


def lane_codes(trained):
    """The logic's codes as the lane takes them, weights signed and tap 0 first."""
    names = [f"weight{tap}" for tap in range(TAPS)] + ["dcode", "gcode"] + list(TRIMS)
    missing = [name for name in names if name not in trained]
    if missing:
        raise ValueError(f"the trained codes lack {', '.join(missing)}")
    codes = {name: trained[name] for name in ["dcode", "gcode"] + list(TRIMS)}
    codes["taps"] = [trained[f"weight{tap}"] for tap in range(TAPS)]
    return codes


def load_codes(corner, path=model.DELAY_CODES):
    """Recorded delay codes of the corner, trims at their zero codes and every weight at zero."""
    dcode, gcode = model.delay_codes(corner, path)
    return {"dcode": dcode, "gcode": gcode, "taps": [0] * TAPS,
            "strim": 32, "etrim": 21, "otrim": 21, "rtrim": 21}


def subckt_ports(name):
    text = (ROOT / "spice/rx_lane.sp").read_text()
    ports, _ = netlist.subcircuits(text)[name]
    return ports


# STIMULUS

def driver_pwl(symbols, t_start):
    """Differential symbols (+1, -1, 0) from t_start, one a UI, 15 ps edges at the UI boundary."""
    points = [(0.0, 0.0), (t_start, 0.0)]
    level = 0.0
    for index, symbol in enumerate(symbols):
        edge = t_start + index * UI
        if symbol != level:
            if edge > points[-1][0]:
                points.append((edge, level))
            points.append((edge + EDGE, symbol))
            level = symbol
    return points


def pwl_text(points, offset, gain):
    return " ".join(f"{t:.4e} {offset + gain * v:.5f}" for t, v in points)


def clock_start(bench_clock_delay):
    """Start of the first rising ck0 source edge, for a 50 % point bench_clock_delay after a
    symbol launch. The edge falls in the second clock period to keep it clear of time zero."""
    bench_clock_delay = scalar("bench_clock_delay", bench_clock_delay)
    return (IDLE_UI * UI + bench_clock_delay - EDGE / 2) % CLOCK_PERIOD + CLOCK_PERIOD


def bench_deck(corner, codes, symbols, t_stop, clock_delay, with_delay, outputs, standins):
    """The lane behind the channel; with no clock_delay, the front end alone with clocks low."""
    vdd = corner.vdd
    points = driver_pwl(symbols, IDLE_UI * UI)
    levels = code_levels(codes, vdd)

    lines = ["* loctapline lane bench", corner.header_text()]
    if standins:
        lines.append(f".include {ROOT / 'spice/standins.sp'}")
    else:
        lines.append(corner.netlist_text(CELLS))
    lines.append(f".include {ROOT / 'spice/ffe.sp'}")
    lines.append(f".include {ROOT / 'spice/rx_lane.sp'}")
    lines.append(channel.subckt_text(with_delay=with_delay))

    # supply, driver, channel, coupling
    lines.append(f"vsupply vdd_board 0 {vdd}")
    lines.append(f"vtxp txp_src 0 pwl({pwl_text(points, TX_COMMON, TX_SWING)})")
    lines.append(f"vtxn txn_src 0 pwl({pwl_text(points, TX_COMMON, -TX_SWING)})")
    lines.append("rtxp txp_src txp 50")
    lines.append("rtxn txn_src txn 50")
    lines.append("xchannel txp txn chp chn channel")
    lines.append("ccp chp rxp 1n")
    lines.append("ccn chn rxn 1n")

    # codes
    for name, level in levels.items():
        lines.append(f"vcode_{name} {name} 0 {level}")

    # front end alone: slicers held in reset as the summing node's load
    if clock_delay is None:
        lines.append("vck0 ck0 0 0")
        lines.append("vck180 ck180 0 0")
        ports = ["vdd_board" if port == "vdd" else "0" if port == "vss" else port
                 for port in subckt_ports("rx_front")]
        lines.append("xfront " + " ".join(ports) + " rx_front")
    else:
        high = CLOCK_PERIOD / 2 - EDGE
        lines.append(f"vckp ckp_src 0 pulse(0 {vdd} {clock_delay:.4e} {EDGE} {EDGE} {high:.4e} {CLOCK_PERIOD})")
        lines.append(f"vckn ckn_src 0 pulse({vdd} 0 {clock_delay:.4e} {EDGE} {EDGE} {high:.4e} {CLOCK_PERIOD})")
        lines.append("rckp ckp_src ckp 50")
        lines.append("rckn ckn_src ckn 50")
        nets = [port for port in subckt_ports("rx_lane") if port not in ("vdd_board", "vss_board")]
        lines.append("xlane " + " ".join(nets) + " vdd_board 0 rx_lane")

    # Looser abstol and vntol cut the Newton iterations fourfold on this many small devices,
    # for under 0.1 uV at the slicer input. KLU is twice as fast as Sparse here. The V/R bias
    # has a zero-current state that stalls the operating point at ss_cold, and 1 Gohm from every
    # node (under 1 nA) lets Newton leave it, as in the model's decks.
    # A 2 ps largest step, against 1 ps, takes 65 % of the CPU time at tt and moves the eye
    # by 0.1 mV and 0.002 UI and the energy by 0.003 % (design notes); at 4 ps the T line's
    # node stalls the step.
    # reltol is relaxed here from the header's 1e-4 to ngspice's default of 1e-3. The 2 ps
    # largest step already holds the truncation error on 15 ps edges, so the tighter value
    # costs a third of the CPU time and moves the eye by 0.05 mV at most (doc/ci_cost.rst).
    lines.append(".options method=gear klu reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e9")
    lines.append(".control")
    lines.append(f"tran {STEP:.0e} {t_stop:.4e} 0 {STEP:.0e}")
    lines.append("set wr_singlescale")
    lines.append("option numdgt=7")
    lines.append("wrdata result.txt " + " ".join(outputs))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def complete(result, t_stop):
    """A run that stopped short of its end time is a failed run."""
    if result["x"][-1] < t_stop * (1 - 1e-6):
        raise spice.SimulationError(f"the run ends at {result['x'][-1]:.4g} s, short of {t_stop:.4g} s")
    return result


# TAP POLARITY

def pulse_responses(corner, codes, folder, standins):
    """Slicer-input response to one 300 mV bit, for each tap alone at full scale."""
    symbols = [1] + [0] * int(POLARITY_WINDOW / UI)
    t_stop = IDLE_UI * UI + POLARITY_WINDOW
    cases = [[0] * TAPS] + [[FULL_SCALE if tap == index else 0 for tap in range(TAPS)]
                            for index in range(TAPS)]

    def one(index):
        trial = dict(codes, taps=cases[index])
        deck = bench_deck(corner, trial, symbols, t_stop, None, False, ["v(slp,sln)"], standins)
        run_folder = Path(folder) / f"pulse{index}"
        spice.run(deck, run_folder, "pulse")
        return complete(spice.read_wrdata(run_folder / "result.txt", ["slicer"]), t_stop)

    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(one, range(len(cases))))
    grid = np.arange(0.0, t_stop, 1e-12)
    waves = [np.interp(grid, result["x"], result["slicer"]) for result in results]
    responses = np.array([wave - waves[0] for wave in waves[1:]])
    return grid, responses


def inverted_taps(responses):
    """Taps whose largest excursion is not positive; a dead tap counts as inverted."""
    responses = np.asarray(responses, dtype=float)
    if responses.ndim != 2 or responses.shape[0] != TAPS or responses.shape[1] == 0:
        raise ValueError(f"responses must hold {TAPS} rows, got shape {responses.shape}")
    if not np.all(np.isfinite(responses)):
        raise ValueError("responses contain NaN or infinite values")
    peaks = responses[np.arange(TAPS), np.argmax(np.abs(responses), axis=1)]
    return [tap for tap in range(TAPS) if peaks[tap] <= 0]


# LANE RUN AND FIGURES

def received_words(result, t_from):
    """Data bits at each rising edge of ck1g25 after t_from."""
    t = result["x"]
    clock = result["ck1g25"]
    half = 0.5 * np.max(clock)
    rising = np.nonzero((clock[:-1] < half) & (clock[1:] >= half))[0]
    edges = [t[i] + (half - clock[i]) * (t[i + 1] - t[i]) / (clock[i + 1] - clock[i]) for i in rising]
    edges = [edge for edge in edges if edge >= t_from]
    if len(edges) < 2:
        raise spice.SimulationError("ck1g25 shows fewer than two rising edges")
    words = np.array([[eye.sample(t, result[name], [edge])[0] > half for name in DATA] for edge in edges])
    return words.astype(int)


def model_agreement(model_height_v, lane_height_v):
    """Percent difference of the model's eye height from the transistor lane's."""
    model_height_v = scalar("model_height_v", model_height_v)
    lane_height_v = scalar("lane_height_v", lane_height_v)
    if lane_height_v <= 0:
        raise ValueError(f"the transistor eye is closed ({lane_height_v * 1e3:.4g} mV), so the "
                         "model's agreement is not defined")
    return 100 * abs(model_height_v - lane_height_v) / lane_height_v


def structure_figures(corner, standins):
    if standins:
        text = (ROOT / "spice/standins.sp").read_text()
    elif corner.netlist is not None:
        text = corner.netlist.read_text()
    else:
        text = "".join(spice.leaf_subckt(ROOT / "build/netlist" / f"{cell}.spice").read_text()
                       for cell in CELLS)
    text += (ROOT / "spice/ffe.sp").read_text() + (ROOT / "spice/rx_lane.sp").read_text()
    return {
        "ideal_elements": netlist.ideal_elements(text, IP_TOPS),
        "unscaled_passives": netlist.unscaled_passives(text, IP_TOPS),
        "unloaded_nets": len(netlist.unloaded_nets(text, CELLS)),
        "devices_without_junctions": netlist.devices_without_junctions(text, IP_TOPS),
        "illegal_gates": netlist.illegal_gates(text, IP_TOPS),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    spice.corner_arguments(parser)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--params", help="a model parameter file to use instead of measuring the blocks")
    parser.add_argument("--standins", action="store_true", help="behavioural stand-ins of the leaves")
    parser.add_argument("--clock-path-ps", type=float, default=None,
                        help="clock path of the stand-ins, in place of the model's")
    args = parser.parse_args(argv)

    corner = spice.corner_from(args)
    if args.params and not args.corner:
        raise spice.SimulationError("--params is for standalone runs only")
    folder = Path(args.folder or spice.run_folder(f"lane_{corner.name}"))

    # training on the model beside the polarity pulses
    with ThreadPoolExecutor(1) as pool:
        comparison = pool.submit(model.lane_comparison, corner, folder / "model", args.params)
        _, responses = pulse_responses(corner, load_codes(corner), folder, args.standins)
        comparison = comparison.result()

    inverted = inverted_taps(responses)
    if inverted:
        print(f"tap_polarity_errors = {len(inverted)}")
        raise spice.SimulationError(f"taps {inverted} respond with the wrong sign at code +31")

    # codes and clock phase of the worst noise seed on the model
    codes = lane_codes(comparison["codes"])
    centre = comparison["eye_centre_s"]
    clock_path = comparison["clock_path_s"]
    if args.clock_path_ps is not None:
        clock_path = args.clock_path_ps * 1e-12
    t_first = IDLE_UI * UI + centre
    clock_delay = clock_start(centre - clock_path)

    # lane
    sent = prbs.prbs7(LANE_UI + 8)
    symbols = [1 if bit else -1 for bit in sent]
    t_stop = LANE_UI * UI
    outputs = ([f"v({name})" for name in DATA] + ["v(ck1g25)", "v(slp,sln)", "i(vsupply)"])
    deck = bench_deck(corner, codes, symbols, t_stop, clock_delay, True, outputs, args.standins)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder / "lane", "lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = complete(spice.read_wrdata(folder / "lane/result.txt", DATA + ["ck1g25", "slicer", "supply"]),
                      t_stop)

    # compare at the deserialiser
    words = received_words(result, t_first + SETTLE_UI * UI)
    received = prbs.words_to_bits(words)
    alignment = prbs.align(received, sent, MIN_COMPARED)

    # eye at the slicer input, over the bits the model's eye takes
    last_bit = int((t_stop - t_first) / UI) - 2
    eye_result = eye.eye_metrics(result["x"], result["slicer"], sent[FIRST_BIT:last_bit],
                                 t_first + FIRST_BIT * UI, UI)

    # energy
    t = result["x"]
    window = t >= 1e-9
    energy = -np.trapezoid(corner.vdd * result["supply"][window], t[window])
    bits = (t[-1] - 1e-9) / UI

    figures = {
        "prbs_errors": alignment.errors,
        "prbs_bits": alignment.compared,
        "eye_height_mv": 1e3 * eye_result.height_v,
        "eye_width_ui": eye_result.width_ui,
        "eye_height_at_clock_mv": 1e3 * eye_result.height_at_zero_v,
        "energy_pj_per_bit": energy / bits * 1e12,
        "clock_path_ps": clock_path * 1e12,
        "cursor_delay_ps": centre * 1e12,
        "bench_clock_delay_ps": (centre - clock_path) * 1e12,
        "tap_polarity_errors": len(inverted),
        "cpu_seconds": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
        "bits_simulated": t_stop / UI,
    }
    figures.update(structure_figures(corner, args.standins))
    for tap, code in enumerate(codes["taps"]):
        figures[f"tap{tap}_code"] = code
    for name in ["strim", "etrim", "otrim", "rtrim", "dcode", "gcode"]:
        figures[name] = codes[name]
    figures["dlev"] = comparison["codes"]["dlev"]
    figures["model_seed"] = comparison["seed"]
    figures["model_final_state"] = comparison["codes"]["state"]
    figures["model_eye_height_mv"] = 1e3 * comparison["eye_height_v"]

    # Both heights are the largest inner height at the slicer input over a UI of phases around
    # the model's eye centre, on the same bits of the same 210-bit run at the same codes, and
    # the agreement is 100 x |model - transistors| / transistors. A closed transistor eye leaves
    # it undefined, and the other figures are still written before that failure.
    try:
        figures["model_agreement_pct"] = model_agreement(comparison["eye_height_v"], eye_result.height_v)
    finally:
        (folder / "figures.json").write_text(json.dumps(figures, indent=1))
        np.savez_compressed(folder / "eye.npz", t=result["x"], v=result["slicer"], t_first=t_first,
                            sent=sent)
        print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, loop.ModelError, rtl.LogicError, ValueError, KeyError,
            FileNotFoundError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
