import argparse
import re
import sys
from pathlib import Path

import numpy as np

from loctapline import spice
from loctapline.measure.crossing import bisect_switch, crossing, steps_for

PERIOD = 200e-12
EDGE = 15e-12
CLOCK_OHMS = 50
MEASURED_EDGE = 2              # rising edges of the bench clock before the one measured
COMMON_MODE = 0.40
STEP = 20e-3                   # differential data step, -10 mV to +10 mV
DATA_EDGE = 10e-12
DATA_OHMS = 1000               # about the summing node's output resistance
EARLY = -30e-12                # step window around the measured source edge
LATE = 120e-12
RESOLUTION = 0.5e-12
READ_AFTER = 180e-12           # decision read this long after the sampling edge
QUIET = 60e-12                 # between clock edges, after the slicers have resolved
DATA_CODE = 21
ERROR_CODE = 61                # about +75 mV, a typical dLev
DESER_ESTIMATE = 0.5e-15       # deser clock pin at tt, used when no deser netlist exists

PHASES = {"ck0": ("q_even", 0.0), "ck180": ("q_odd", PERIOD / 2)}


def _bits(prefix, code, vdd):
    return "\n".join(f"V{prefix}{k} {prefix}{k} 0 {vdd if (code >> k) & 1 else 0}"
                     for k in range(7))


def _slicer(name, clock, prefix, q, qb):
    bits = " ".join(f"{prefix}{k}" for k in range(6, -1, -1))
    return f"X{name} inp inn {clock} {bits} {q} {qb} vdd 0 strongarm"


def _has_deser(corner):
    if corner.netlist is not None:
        text = Path(corner.netlist).read_text(errors="replace")
        return re.search(r"^\**\.subckt\s+deser\b", text, re.M | re.I) is not None
    return (spice.ROOT / "build/netlist/deser.spice").exists()


def deck(corner, step_time, stop, deser=None):
    """Bench clocks through ckbuf into all three slicers, with a data step at step_time."""
    vdd = corner.vdd
    deser = _has_deser(corner) if deser is None else deser
    cells = ["ckbuf", "strongarm"] + (["deser"] if deser else [])
    first = EDGE / 2
    low, high = COMMON_MODE - STEP / 4, COMMON_MODE + STEP / 4
    start, end = step_time - DATA_EDGE / 2, step_time + DATA_EDGE / 2
    if deser:
        ports = (["q_even", "q_odd", "q_error", "ck0", "ck180"] + [f"data{k}" for k in range(7, -1, -1)]
                 + [f"error{k}" for k in range(3, -1, -1)] + ["ck1g25", "ck625", "vdd_ds", "0"])
        deser_load = "Xdeser " + " ".join(ports) + " deser"
    else:
        deser_load = (f"Cdeser0 ck0 0 {DESER_ESTIMATE}\nCdeser180 ck180 0 {DESER_ESTIMATE}\n"
                      "Cload_even q_even 0 0.5f\nCload_odd q_odd 0 0.5f\nCload_error q_error 0 0.5f")
    return f"""* clock path: bench clock, ckbuf, slicers, {corner.name}
{corner.header_text()}{corner.netlist_text(cells)}
.option reltol=1e-4 klu abstol=1e-10 vntol=1e-5
Vdd vdd 0 {vdd}
Vckbuf vdd_ck 0 {vdd}
Vdeser vdd_ds 0 {vdd}

* BENCH CLOCKS
Vckp ckp_src 0 pulse(0 {vdd} {first - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Vckn ckn_src 0 pulse({vdd} 0 {first - EDGE / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rckp ckp_src ckp {CLOCK_OHMS}
Rckn ckn_src ckn {CLOCK_OHMS}
Xckbuf ckp ckn ck0 ck180 vdd_ck 0 ckbuf

* DATA STEP
Vinp inp_src 0 pwl(0 {low} {start} {low} {end} {high})
Vinn inn_src 0 pwl(0 {high} {start} {high} {end} {low})
Rinp inp_src inp {DATA_OHMS}
Rinn inn_src inn {DATA_OHMS}

* SLICERS AND DESERIALISER
{_bits("te", DATA_CODE, vdd)}
{_bits("to", DATA_CODE, vdd)}
{_bits("tr", ERROR_CODE, vdd)}
{_slicer("sa_even", "ck0", "te", "q_even", "qb_even")}
{_slicer("sa_error", "ck0", "tr", "q_error", "qb_error")}
{_slicer("sa_odd", "ck180", "to", "q_odd", "qb_odd")}
Cload_qb_even qb_even 0 0.5f
Cload_qb_odd qb_odd 0 0.5f
Cload_qb_error qb_error 0 0.5f
{deser_load}

.tran 0.25p {stop} 0 0.5p
.control
run
set wr_singlescale
wrdata result.txt v(ckp_src) v(ckn_src) v(ck0) v(ck180) v(inp,inn) v(q_even) v(q_odd) i(vckbuf) i(vdd)
.endc
.end
"""


COLUMNS = ["ckp_src", "ckn_src", "ck0", "ck180", "data", "q_even", "q_odd", "i_ckbuf", "i_slicers"]


def simulate(corner, folder, step_time, stop, deser=None):
    spice.run(deck(corner, step_time, stop, deser), folder, "clock_path")
    return spice.read_wrdata(Path(folder) / "result.txt", COLUMNS)


def source_edge(result, phase, vdd):
    """50 % point of the measured rising edge at the clock source, before its 50 ohm."""
    wave = result["ckp_src"] if phase == "ck0" else result["ckn_src"]
    nominal = EDGE / 2 + MEASURED_EDGE * PERIOD + PHASES[phase][1]
    return crossing(result["x"], wave, vdd / 2, "rising", after=nominal - PERIOD / 4)


def clock_path_delay(corner, folder, phase="ck0", deser=None):
    """Seconds from the bench clock edge at its source to the slicer's sampling instant."""
    if phase not in PHASES:
        raise ValueError(f"phase must be one of {sorted(PHASES)}, not {phase!r}")
    folder = Path(folder)
    output, offset = PHASES[phase]
    nominal_edge = EDGE / 2 + MEASURED_EDGE * PERIOD + offset
    read_time = nominal_edge + READ_AFTER
    stop = read_time + 10e-12

    def decided_high(step_time):
        result = simulate(corner, folder, step_time, stop, deser)
        index = np.searchsorted(result["x"], read_time)
        return result[output][index] > corner.vdd / 2

    # a step before the sampling instant is decided as a one
    span = LATE - EARLY
    switch = bisect_switch(decided_high, nominal_edge + EARLY,
                           nominal_edge + LATE, steps_for(span, RESOLUTION))

    # refer the data to the slicer pins with a step away from the kickback of any clock edge
    quiet = nominal_edge + QUIET
    result = simulate(corner, folder, quiet, stop, deser)
    pin_delay = crossing(result["x"], result["data"], 0.0, "rising", after=quiet - DATA_EDGE) - quiet
    return switch + pin_delay - source_edge(result, phase, corner.vdd)


def clock_path_delay_odd(corner, folder, deser=None):
    return clock_path_delay(corner, folder, "ck180", deser)


def buffer_figures(corner, folder, deser=None):
    """ckbuf delay, the skew between its branches, and its supply power, all with real loads."""
    folder = Path(folder)
    stop = (MEASURED_EDGE + 3) * PERIOD
    result = simulate(corner, folder, stop, stop, deser)
    t = result["x"]
    vdd = corner.vdd
    start = MEASURED_EDGE * PERIOD
    ckp = source_edge(result, "ck0", vdd)
    ckn = source_edge(result, "ck180", vdd)
    ck0 = crossing(t, result["ck0"], vdd / 2, "rising", after=ckp)
    ck180 = crossing(t, result["ck180"], vdd / 2, "rising", after=ckn)
    ck0_fall = crossing(t, result["ck0"], vdd / 2, "falling", after=ckn)
    window = (t >= start) & (t <= start + 2 * PERIOD)
    power = -vdd * np.trapezoid(result["i_ckbuf"][window], t[window]) / (2 * PERIOD)
    slicers = -vdd * np.trapezoid(result["i_slicers"][window], t[window]) / (2 * PERIOD)
    return {
        "ckbuf_delay_ps": (ck0 - ckp) * 1e12,
        "ckbuf_delay_180_ps": (ck180 - ckn) * 1e12,
        "ckbuf_skew_ps": (ck180 - ck0 - PERIOD / 2) * 1e12,
        "ck0_duty_pct": 100 * (ck0_fall - ck0) / PERIOD,
        "ckbuf_power_uw": power * 1e6,
        "slicers_power_uw": slicers * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run standalone at this corner of the corner table")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--odd", action="store_true", help="also measure the ck180 path")
    parser.add_argument("--buffer", action="store_true", help="also print ckbuf delay, skew and power")
    args = parser.parse_args(argv)

    corner = spice.corner_named(args.corner) if args.corner else spice.Corner.from_env()
    folder = Path(args.folder or spice.run_folder(f"clock_path_{corner.name}"))
    print(f"clock_path_ps = {clock_path_delay(corner, folder / 'even') * 1e12:.2f}")
    if args.odd:
        print(f"clock_path_odd_ps = {clock_path_delay_odd(corner, folder / 'odd') * 1e12:.2f}")
    if args.buffer:
        for name, value in buffer_figures(corner, folder / "buffer").items():
            print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
