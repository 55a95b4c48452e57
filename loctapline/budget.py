"""Loss, ripple and offset allotted over the link, beside what the blocks measure."""

import argparse
import json
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import channel
from loctapline.model.loop import ModelError, read_params

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model/params"
CODES = ROOT / "data/delay_codes.json"

NYQUIST_HZ = 5e9
CELLS = 4
LPAD_SERIES_OHM = 25.0
LPAD_SHUNT_OHM = 25.0
SUM_TRIM_ZERO = 32
SLICER_ZERO = 21
DATA_TRIM_TOP = 42


class Row(NamedTuple):
    group: str
    item: str
    low: float | None          # allotted range; None where one side is open
    high: float | None
    measured: float | None     # None where nothing measures it yet
    unit: str
    source: str

    @property
    def status(self):
        if self.measured is None:
            return "not measured"
        if self.low is not None and self.measured < self.low:
            return "over"
        if self.high is not None and self.measured > self.high:
            return "over"
        return "within"


# BLOCK FIGURES

def lpad_loss_db(series=LPAD_SERIES_OHM, shunt=LPAD_SHUNT_OHM):
    """Loss from the pad to the delay-line input of the L-pad, each side."""
    if series < 0 or shunt <= 0:
        raise ValueError("the L-pad needs a positive shunt and a non-negative series resistor")
    return float(-20 * np.log10(shunt / (series + shunt)))


def iir_gain_db(b, a, frequency, sample_s):
    """Magnitude of a discrete-time filter at one frequency, in dB."""
    b = np.asarray(b, dtype=float)
    a = np.asarray(a, dtype=float)
    if b.ndim != 1 or a.ndim != 1 or b.size == 0 or a.size == 0 or a[0] == 0:
        raise ValueError("the filter needs non-empty coefficients and a non-zero a0")
    if not (np.all(np.isfinite(b)) and np.all(np.isfinite(a))):
        raise ValueError("the filter has coefficients that are not finite")
    z = np.exp(-2j * np.pi * frequency * sample_s * np.arange(max(b.size, a.size)))
    response = np.dot(b, z[:b.size]) / np.dot(a, z[:a.size])
    return float(20 * np.log10(abs(response)))


def curve_gain_db(inputs, outputs):
    """Small-signal gain at zero input of a DC transfer curve, in dB."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 3:
        raise ValueError("the curve needs matching inputs and outputs of three points or more")
    if np.any(np.diff(inputs) <= 0) or not inputs[0] < 0 < inputs[-1]:
        raise ValueError("the curve's inputs must rise through zero")
    above = np.searchsorted(inputs, 0.0)
    slope = (outputs[above] - outputs[above - 1]) / (inputs[above] - inputs[above - 1])
    if slope <= 0:
        raise ValueError("the curve does not rise at zero input")
    return float(20 * np.log10(slope))


def trim_span_mv(table, zero, low_code, high_code):
    """How far a trim table reaches below and above its zero code, in mV."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or not 0 <= low_code <= zero <= high_code < table.size:
        raise ValueError(f"codes {low_code}, {zero}, {high_code} do not fit a table of {table.size}")
    if not np.all(np.isfinite(table)):
        raise ValueError("the trim table has values that are not finite")
    return 1e3 * (table[low_code] - table[zero]), 1e3 * (table[high_code] - table[zero])


def largest_step_mv(table):
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise ValueError("a trim table needs two codes or more")
    return float(1e3 * np.max(np.abs(np.diff(table))))


# ALLOTMENTS

def rows_for(corner, params, codes):
    sample = params["sample_s"]
    frequencies = np.linspace(1e8, 1e10, 400)
    rows = [
        Row("loss", "channel at 5 GHz", 13.5, 14.5,
            channel.loss_db(frequencies, channel.s21(frequencies), NYQUIST_HZ), "dB", "channel model"),
        Row("loss", "termination L-pad", 5.5, 6.5, lpad_loss_db(), "dB", "term resistors"),
        Row("loss", "one delay cell at DC", -1.0, 1.0,
            -curve_gain_db(params["dcell_curve_in"], params["dcell_curve_out"]), "dB", "model parameters"),
        Row("loss", "one delay cell at 5 GHz", None, 3.0,
            -iir_gain_db(params["dcell_iir_b"], params["dcell_iir_a"], NYQUIST_HZ, sample)
            - curve_gain_db(params["dcell_curve_in"], params["dcell_curve_out"]), "dB", "model parameters"),
    ]

    # eye width at the slow corner, 100 ps
    ripple = codes.get(corner, {}).get("ripple_ps")
    rows += [
        Row("timing", "residual ISI jitter", None, 40.0, None, "ps", "model bench eye"),
        Row("timing", "delay-line ripple", None, 5.0, ripple, "ps",
            "delay-cell code sweep" if ripple is not None else "no recorded codes"),
        Row("timing", "aperture and clock phase", None, 10.0, None, "ps", "clock-path bench"),
    ]

    # offset at the slicer input
    sum_low, sum_high = trim_span_mv(params["sum_trim"], SUM_TRIM_ZERO, 0, params["sum_trim"].size - 1)
    data_low, data_high = trim_span_mv(params["sa_threshold"], SLICER_ZERO, 0, DATA_TRIM_TOP)
    error_low, error_high = trim_span_mv(params["sa_threshold"], SLICER_ZERO, 0,
                                         params["sa_threshold"].size - 1)
    quantum = 0.5 * max(largest_step_mv(params["sum_trim"]), largest_step_mv(params["sa_threshold"]))
    rows += [
        Row("offset", "summing-node trim reach down", None, -75.0, sum_low, "mV", "model parameters"),
        Row("offset", "summing-node trim reach up", 75.0, None, sum_high, "mV", "model parameters"),
        Row("offset", "data-slicer trim reach down", None, -40.0, data_low, "mV", "model parameters"),
        Row("offset", "data-slicer trim reach up", 40.0, None, data_high, "mV", "model parameters"),
        Row("offset", "error-slicer reach down", None, -40.0, error_low, "mV", "model parameters"),
        Row("offset", "error-slicer reach up", 200.0, None, error_high, "mV", "model parameters"),
        Row("offset", "trim quantisation after trim", None, 2.0, quantum, "mV", "model parameters"),
        Row("offset", "decision noise and supply step after trim", None, 6.0, None, "mV",
            "mismatch bench"),
        Row("offset", "slicer mismatch, 1 sigma", None, 11.0, None, "mV", "mismatch bench"),
        Row("offset", "summing node and taps mismatch, 1 sigma", None, 25.0, None, "mV", "mismatch bench"),
        Row("offset", "delay-line mismatch a cell, 1 sigma", None, 6.0, None, "mV", "mismatch bench"),
    ]
    return rows


def budget_total_checks(rows):
    """Sums of the allotments against the limits they share."""
    timing = sum(row.high for row in rows if row.group == "timing")
    after_trim = sum(row.high for row in rows if row.group == "offset" and "after trim" in row.item)
    return {"eye width left at the slow corner (ui)": (100.0 - timing) / 100.0,
            "offset after trim allotted (mv)": after_trim}


# REPORT

def _bound(value):
    return "" if value is None else f"{value:g}"


def report(corner, rows, out=None):
    out = out or sys.stdout
    print(f"budget at {corner}", file=out)
    print(f"{'group':8} {'item':44} {'low':>7} {'high':>7} {'measured':>9} {'unit':5} status", file=out)
    for row in rows:
        measured = "" if row.measured is None else f"{row.measured:.3g}"
        print(f"{row.group:8} {row.item:44} {_bound(row.low):>7} {_bound(row.high):>7} {measured:>9} "
              f"{row.unit:5} {row.status} ({row.source})", file=out)
    for name, value in budget_total_checks(rows).items():
        print(f"{name} = {value:.3g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner to report (default: every parameter file)")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--codes", default=str(CODES))
    args = parser.parse_args(argv)
    try:
        folder = Path(args.params)
        corners = args.corner or sorted(path.stem for path in folder.glob("*.txt"))
        if not corners:
            raise ModelError(f"no parameter files in {folder}")
        codes = json.loads(Path(args.codes).read_text())["corners"]
        over = 0
        for corner in corners:
            rows = rows_for(corner, read_params(folder / f"{corner}.txt"), codes)
            report(corner, rows)
            over += sum(row.status == "over" for row in rows)
        print(f"over_budget = {over}")
    except (ModelError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
