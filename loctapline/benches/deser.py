import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from loctapline import spice

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss_hot": dict(process="ss", vdd=0.665, temp=100, rscale=1.15, cscale=1.10),
    "ss_cold": dict(process="ss", vdd=0.665, temp=0, rscale=1.15, cscale=1.10),
    "ff_cold": dict(process="ff", vdd=0.735, temp=0, rscale=0.85, cscale=0.90),
}

UI = 100e-12
CLOCK_PERIOD = 2 * UI
FIRST_CK0_EDGE = 100e-12   # 50 % point of the first ck0 rise
EDGE = 15e-12
INPUT_DELAY = (20e-12, 40e-12)   # slicer output change after its clock edge
SETTLE = 4e-9              # dividers and pipeline filled
DATA_PORTS = [f"data{k}" for k in range(8)]
ERROR_PORTS = [f"error{k}" for k in range(4)]
OUTPUTS = DATA_PORTS + ERROR_PORTS + ["ck1g25", "ck625"]
SEED = 7


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def pwl(times, values, vdd, start):
    points = [(0.0, start * vdd)]
    level = start
    for time, value in zip(times, values):
        if value == level:
            continue
        points.append((time - EDGE / 2, level * vdd))
        points.append((time + EDGE / 2, value * vdd))
        level = value
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_devices(netlist_text):
    match = re.search(r"^\.subckt deser\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("subcircuit deser not found in the netlist")
    return len(re.findall(r"^N\S*\s", match.group(0), re.M))


def build_deck(corner, bits, errors, even_times, odd_times, stop):
    vdd = corner.vdd
    even, odd = bits[0::2], bits[1::2]
    ports = " ".join(["d_even", "d_odd", "e_even", "ck0", "ck180"]
                     + [f"data{k}" for k in range(7, -1, -1)]
                     + [f"error{k}" for k in range(3, -1, -1)] + ["ck1g25", "ck625", "vdd", "0"])
    loads = "\n".join(f"Cload_{port} {port} 0 0.5f" for port in OUTPUTS)
    saves = " ".join(f"v({port})" for port in OUTPUTS)
    ck0_delay = FIRST_CK0_EDGE - EDGE / 2
    return f"""* deser PRBS7 bench, {corner.name}
{corner.header_text()}
{corner.netlist_text(["deser"])}
.options reltol=1e-4 noinit

* SUPPLY
Vdut vdd 0 'vdd'

* CLOCKS
Vck0 ck0_src 0 pulse(0 'vdd' {ck0_delay * 1e12:.3f}p 15p 15p 85p 200p)
Vck180 ck180_src 0 pulse(0 'vdd' {(ck0_delay + UI) * 1e12:.3f}p 15p 15p 85p 200p)
Rck0 ck0_src ck0 50
Rck180 ck180_src ck180 50

* SLICER OUTPUTS
Vd_even d_even_src 0 pwl({pwl(even_times, even, vdd, 0)})
Vd_odd d_odd_src 0 pwl({pwl(odd_times, odd, vdd, 0)})
Ve_even e_even_src 0 pwl({pwl(even_times, errors, vdd, 0)})
Rd_even d_even_src d_even 1k
Rd_odd d_odd_src d_odd 1k
Re_even e_even_src e_even 1k

Xdut {ports} deser
{loads}

* the dividers have no reset; start them from a defined state
.nodeset v(xdut.div1_s_x)=0 v(xdut.div2_s_x)=0 v(xdut.div3_s_x)=0

.tran 1p {stop * 1e9:.3f}n 0 1p

.control
set wr_singlescale
save {saves} i(vdut)
run
wrdata outputs.txt {saves} i(vdut)
.endc
.end
"""


def analyse(wave, vdd, bits, errors, even_times):
    time = wave["x"]
    half = vdd / 2
    rises = crossings(time, wave["ck1g25"], half, True)
    falls = crossings(time, wave["ck1g25"], half, False)
    rises = rises[rises > SETTLE]
    if len(rises) < 10:
        raise spice.SimulationError(f"ck1g25 has only {len(rises)} rising edges after settling")

    # SAMPLE WORDS
    words = np.array([[np.interp(t, time, wave[p]) > half for p in DATA_PORTS] for t in rises], int)
    flags = np.array([[np.interp(t, time, wave[p]) > half for p in ERROR_PORTS] for t in rises], int)

    # WORD ALIGNMENT
    # data0 of word w is bit start + 8 w; even starts only, since data0 comes from d_even
    best = None
    for start in range(0, len(bits), 2):
        usable = [w for w in range(len(rises)) if start + 8 * w + 8 <= len(bits)]
        if len(usable) * 8 < 64:
            break
        wrong = 0
        for w in usable:
            index = start + 8 * w
            wrong += np.sum(words[w] != bits[index:index + 8])
            wrong += np.sum(flags[w] != errors[index // 2:index // 2 + 4])
        score = wrong / (12 * len(usable))
        if best is None or score < best[0]:
            best = (score, start, usable)
    if best is None:
        raise spice.SimulationError("no word alignment could be tried")
    _, start, usable = best

    # COMPARE
    data_errors = error_errors = 0
    latency = []
    for w in usable:
        index = start + 8 * w
        data_errors += int(np.sum(words[w] != bits[index:index + 8]))
        error_errors += int(np.sum(flags[w] != errors[index // 2:index // 2 + 4]))
        latency.append(rises[w] - even_times[index // 2])

    # OUTPUT TIMING
    # every output edge is referred to the last ck1g25 fall before it
    delays = []
    for port in DATA_PORTS + ERROR_PORTS + ["ck625"]:
        edges = np.concatenate([crossings(time, wave[port], half, True),
                                crossings(time, wave[port], half, False)])
        edges = edges[edges > SETTLE]
        for edge in edges:
            before = falls[falls <= edge]
            if len(before):
                delays.append((port, edge - before[-1]))
    data_delays = np.array([d for p, d in delays if p != "ck625"])
    clock_delays = np.array([d for p, d in delays if p == "ck625"])
    if not len(data_delays) or not len(clock_delays):
        raise spice.SimulationError("data or ck625 has no edges after settling")
    period = np.median(np.diff(rises))
    high = np.median([f - r for r in rises for f in falls[falls > r][:1]])
    return {
        "data_bits": 8 * len(usable),
        "data_errors": data_errors,
        "error_bits": 4 * len(usable),
        "error_errors": error_errors,
        "first_bit": start,
        "latency_ps": float(np.mean(latency)) * 1e12,
        "latency_to_launch_ps": float(np.mean(latency) - (period - high)) * 1e12,
        "latency_spread_ps": float(np.ptp(latency)) * 1e12,
        "ck1g25_period_ps": period * 1e12,
        "ck1g25_high_ps": high * 1e12,
        "launch_delay_min_ps": data_delays.min() * 1e12,
        "launch_delay_max_ps": data_delays.max() * 1e12,
        "setup_margin_ps": (period - high - data_delays.max()) * 1e12,
        "ck625_delay_ps": float(np.median(clock_delays)) * 1e12,
    }


def stimulus(count):
    rng = np.random.default_rng(SEED)
    bits = prbs7(count + count % 2)
    errors = rng.integers(0, 2, len(bits) // 2)
    edges = FIRST_CK0_EDGE + CLOCK_PERIOD * np.arange(len(bits) // 2)
    even_times = edges + rng.uniform(*INPUT_DELAY, len(edges))
    odd_times = edges + UI + rng.uniform(*INPUT_DELAY, len(edges))
    return bits, errors, even_times, odd_times


def supply_power(wave, vdd):
    # average over whole ck625 periods after settling
    time = wave["x"]
    span = int((time[-1] - SETTLE) / 1.6e-9) * 1.6e-9
    window = (time >= SETTLE) & (time <= SETTLE + span)
    charge = np.sum(np.diff(time[window]) * (wave["i_vdd"][window][1:] + wave["i_vdd"][window][:-1]) / 2)
    return -charge / span * vdd


def main():
    parser = argparse.ArgumentParser(description="PRBS7 bench of the transistor deserialiser")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--bits", type=int, default=240)
    parser.add_argument("--folder", default=None, help="run folder (default build/bench/deser/CORNER)")
    args = parser.parse_args()

    if "SIGNOFF_CORNER" in os.environ:
        corner = spice.Corner.from_env()
    else:
        corner = spice.Corner(name=args.corner, **CORNERS[args.corner])
    folder = Path(args.folder or spice.ROOT / "build/bench/deser" / corner.name)

    # STIMULUS
    bits, errors, even_times, odd_times = stimulus(args.bits)
    stop = FIRST_CK0_EDGE + len(bits) * UI + 3e-9

    # SIMULATION
    try:
        deck = build_deck(corner, bits, errors, even_times, odd_times, stop)
        spice.run(deck, folder, "deser")
        wave = spice.read_wrdata(folder / "outputs.txt", OUTPUTS + ["i_vdd"])
        netlist = (corner.netlist or spice.ROOT / "build/netlist/deser.spice").read_text()
        devices = count_devices(re.sub(r"^\*\*\.(subckt|ends)", r".\1", netlist, flags=re.M))
        result = analyse(wave, corner.vdd, bits, errors, even_times)
    except spice.SimulationError as error:
        print(f"deser bench failed: {error}", file=sys.stderr)
        return 1

    power = supply_power(wave, corner.vdd)

    # REPORT
    print(f"deser.devices = {devices}")
    print(f"deser.power_mw = {power * 1e3:.4f}")
    for name, value in result.items():
        print(f"deser.{name} = {value:.4g}" if isinstance(value, float) else f"deser.{name} = {value}")
    failed = result["data_errors"] + result["error_errors"] > 0 or result["data_bits"] < 160
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
