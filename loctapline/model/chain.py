import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from loctapline import spice
from loctapline.benches import lane
from loctapline.model import measure, params

DELAY_CELLS = 4
FULL_SCALE = 31


def one_pole(signal, pole_hz, sample_s):
    decay = np.exp(-2 * np.pi * pole_hz * sample_s)
    return lfilter([1 - decay], [1, -decay], signal)


def model_pulse(values, tap, code=FULL_SCALE):
    """Slicer-input pulse of the model for one +1 symbol, tap alone at code, from the
    driver's first edge, one value every sample_s."""
    if not 0 <= tap <= DELAY_CELLS:
        raise ValueError(f"tap {tap} does not exist")
    node = np.asarray(values["front_pulse"], dtype=float)
    for _ in range(tap):
        shaped = np.interp(node, values["dcell_curve_in"], values["dcell_curve_out"])
        node = lfilter(values["dcell_iir_b"], values["dcell_iir_a"], shaped)
    gm = values["tap_gm"][code + FULL_SCALE]
    current = gm * np.interp(node, values["tap_curve_in"], values["tap_curve_out"])
    out = values["sum_rt_ohm"] * current
    for pole in values["sum_poles_hz"]:
        out = one_pole(out, pole, values["sample_s"])
    return out


def transistor_pulses(corner, codes, taps, folder):
    """Slicer-input waves of the transistor front end on the lane bench's own deck: every
    tap at zero first, then each tap alone at +31."""
    symbols = [1] + [0] * int(lane.PULSE_WINDOW / lane.UI)
    t_stop = lane.IDLE_UI * lane.UI + lane.PULSE_WINDOW
    cases = [("zero", [0] * 5)] + [(f"tap{tap}", [FULL_SCALE if k == tap else 0 for k in range(5)])
                                   for tap in taps]

    def one(case):
        name, weights = case
        deck = lane.bench_deck(corner, dict(codes, taps=weights), symbols, t_stop, None, False,
                               ["v(slp,sln)"], False)
        spice.run(deck, Path(folder) / name, "pulse")
        return lane.complete(spice.read_wrdata(Path(folder) / name / "result.txt", ["slicer"]),
                             t_stop)

    with ThreadPoolExecutor(measure.PARALLEL_RUNS) as pool:
        waves = list(pool.map(one, cases))
    return lane.IDLE_UI * lane.UI, waves[0], dict(zip(taps, waves[1:]))


def compare(values, start, zero, wave, tap):
    sample = values["sample_s"]
    model = model_pulse(values, tap)
    grid = start + sample * np.arange(len(model))
    inside = grid <= min(zero["x"][-1], wave["x"][-1])
    grid, model = grid[inside], model[inside]
    transistor = (np.interp(grid, wave["x"], wave["slicer"])
                  - np.interp(grid, zero["x"], zero["slicer"]))
    peak = int(np.argmax(transistor))
    model_peak = int(np.argmax(model))
    cursors = peak + np.arange(-2, 9) * int(round(100e-12 / sample))
    cursors = cursors[(cursors >= 0) & (cursors < len(grid))]
    return {
        "transistor_peak_mv": transistor[peak] * 1e3,
        "model_peak_mv": model[model_peak] * 1e3,
        "peak_ratio": model[model_peak] / transistor[peak],
        "peak_shift_ps": (model_peak - peak) * sample * 1e12,
        "shape_error_pct": 100 * np.max(np.abs(model - transistor)) / transistor[peak],
        "isi_transistor_mv": 1e3 * (np.sum(np.abs(transistor[cursors])) - transistor[peak]),
        "isi_model_mv": 1e3 * (np.sum(np.abs(model[cursors])) - model[peak]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--taps", default="0,1,2,3,4")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_named(args.corner)
        values = params.read(args.params)
        dcode, gcode = measure.recorded_codes(corner.name)
        codes = {"dcode": dcode, "gcode": gcode, "strim": 32, "etrim": 21, "otrim": 21, "rtrim": 21}
        folder = Path(args.folder or spice.run_folder(f"model_measure/chain_{corner.name}"))
        taps = [int(k) for k in args.taps.split(",")]
        start, zero, waves = transistor_pulses(corner, codes, taps, folder)
        for tap in taps:
            for name, value in compare(values, start, zero, waves[tap], tap).items():
                print(f"tap{tap}.{name} = {value:.4g}")
    except (spice.SimulationError, params.ParameterError, ValueError, OSError) as error:
        print(f"Error: chain check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
