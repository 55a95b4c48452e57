import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls


class Segment(NamedTuple):
    length: float        # m
    eps_eff: float
    r_dc: float          # ohm/m
    r_skin: float        # ohm/m at SKIN_REFERENCE, copper roughness included
    tan_delta: float


# PARAMETERS
IMPEDANCE = 50.0                 # ohm, each side of the 100 ohm pair
SKIN_REFERENCE = 1e9             # Hz
TRACE = Segment(length=0.25, eps_eff=4.0, r_dc=8.0, r_skin=150.0, tan_delta=0.022)
TWINAX = Segment(length=0.40, eps_eff=1.5, r_dc=0.15, r_skin=15.0, tan_delta=0.0004)
SEGMENTS = (TRACE, TWINAX)

SECTIONS = 40
LADDER_DELAY = 0.40e-9           # s, what the ladder keeps of the delay
MATCH_FREQUENCY = 5e9            # Hz, where the ladder is set to IMPEDANCE
SKIN_POLES = (8e7, 4e8, 2e9, 1e10, 5e10)           # Hz, corner of each R-L pair
DIELECTRIC_POLES = (1.5e8, 8e8, 4e9, 2e10, 1e11)   # Hz, corner of each R-C branch
FIT_BAND = (5e7, 3e10)           # Hz

LIGHT_SPEED = 299792458.0


def line_delay(segments=SEGMENTS):
    """The T line's delay: the segments' whole delay less what the ladder keeps."""
    return sum(seg.length * np.sqrt(seg.eps_eff) / LIGHT_SPEED for seg in segments) - LADDER_DELAY


DELAY_S = line_delay()                               # s, the T line

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "channel.sp"
GENERATOR = "python3 -m loctapline.channel"


# FITS
def _fit_band(points=400):
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), points)


def _skin_branches(r_skin):
    """Parallel R-L pairs in series whose sum follows r_skin (1 + j) sqrt(f / SKIN_REFERENCE)."""
    freqs = _fit_band()
    s = 2j * np.pi * freqs
    poles = 2 * np.pi * np.asarray(SKIN_POLES)
    basis = s[:, None] / (s[:, None] + poles[None, :])
    target = (1 + 1j) * np.sqrt(freqs / SKIN_REFERENCE)

    # relative error weighting, so the low end counts as much as the high end
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis.real * weight[:, None]), (basis.imag * weight[:, None])])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    unit, _ = nnls(matrix, vector)
    resistances = r_skin * unit
    inductances = resistances / poles
    return [(float(r), float(l)) for r, l in zip(resistances, inductances) if r > 0]


def _dielectric_branches(conductance_slope):
    """Series R-C branches whose conductance follows conductance_slope * omega."""
    freqs = _fit_band()
    omega = 2 * np.pi * freqs
    taus = 1 / (2 * np.pi * np.asarray(DIELECTRIC_POLES))
    basis = (omega[:, None] ** 2 * taus[None, :]) / (1 + (omega[:, None] * taus[None, :]) ** 2)
    target = omega
    weight = 1 / target
    unit, _ = nnls(basis * weight[:, None], target * weight)
    capacitances = conductance_slope * unit
    return [(float(tau / c), float(c)) for tau, c in zip(taus, capacitances) if c > 0]


class Section(NamedTuple):
    resistance: float
    inductance: float
    skin: tuple           # (R, L) pairs in parallel, the pairs in series
    capacitance: float
    dielectric: tuple     # (R, C) pairs in series, the pairs in shunt

    def series(self, freqs):
        s = 2j * np.pi * np.asarray(freqs, dtype=float)
        z = self.resistance + s * self.inductance
        for r, l in self.skin:
            z = z + r * s * l / (r + s * l)
        return z

    def shunt(self, freqs):
        s = 2j * np.pi * np.asarray(freqs, dtype=float)
        y = s * self.capacitance
        for r, c in self.dielectric:
            y = y + s * c / (1 + s * r * c)
        return y


def build_section(segments=SEGMENTS):
    resistance = sum(seg.r_dc * seg.length for seg in segments) / SECTIONS
    skin = _skin_branches(sum(seg.r_skin * seg.length for seg in segments) / SECTIONS)
    capacitances = [seg.length * np.sqrt(seg.eps_eff) / LIGHT_SPEED / IMPEDANCE for seg in segments]
    dielectric = _dielectric_branches(
        sum(seg.tan_delta * c for seg, c in zip(segments, capacitances)) / SECTIONS)

    # The branches add their own L and C. Take their share at MATCH_FREQUENCY out of the
    # ladder so it stays at IMPEDANCE in the band that carries the data.
    omega = 2 * np.pi * MATCH_FREQUENCY
    bare = Section(0.0, 0.0, tuple(skin), 0.0, tuple(dielectric))
    inductance = IMPEDANCE * LADDER_DELAY / SECTIONS - bare.series(MATCH_FREQUENCY).imag / omega
    capacitance = LADDER_DELAY / IMPEDANCE / SECTIONS - bare.shunt(MATCH_FREQUENCY).imag / omega
    if inductance <= 0 or capacitance <= 0:
        raise ValueError("LADDER_DELAY is too short for the loss branches")
    return Section(float(resistance), float(inductance), tuple(skin),
                   float(capacitance), tuple(dielectric))


SECTION = build_section()


def stages():
    """The ladder as T sections: half series, then shunt and full series, ending in half series."""
    out = [("series", 0.5)]
    for index in range(SECTIONS):
        out.append(("shunt", 1.0))
        out.append(("series", 1.0 if index < SECTIONS - 1 else 0.5))
    return out


# NETLIST
def _number(value):
    return f"{value:.6g}"


def _series_lines(side, index, first, last, scale):
    name = f"{side}{index}"
    nodes = [first] + [f"{name}_{k}" for k in range(1 + len(SECTION.skin))] + [last]
    lines = [f"R{name} {nodes[0]} {nodes[1]} {_number(SECTION.resistance * scale)}",
             f"L{name} {nodes[1]} {nodes[2]} {_number(SECTION.inductance * scale)}"]
    for k, (r, l) in enumerate(SECTION.skin):
        a, b = nodes[2 + k], nodes[3 + k]
        lines.append(f"R{name}s{k} {a} {b} {_number(r * scale)}")
        lines.append(f"L{name}s{k} {a} {b} {_number(l * scale)}")
    return lines


def _shunt_lines(side, index, node):
    name = f"{side}{index}"
    lines = [f"C{name} {node} 0 {_number(SECTION.capacitance)}"]
    for k, (r, c) in enumerate(SECTION.dielectric):
        lines.append(f"R{name}d{k} {node} {name}_d{k} {_number(r)}")
        lines.append(f"C{name}d{k} {name}_d{k} 0 {_number(c)}")
    return lines


def _side_lines(side, first, last, with_delay):
    ladder_end = f"{side}_mid" if with_delay else last
    ladder = stages()
    lines = []
    node = first
    for index, (kind, scale) in enumerate(ladder):
        if kind == "shunt":
            lines += _shunt_lines(side, index, node)
            continue
        following = ladder_end if index == len(ladder) - 1 else f"{side}_n{index}"
        lines += _series_lines(side, index, node, following, scale)
        node = following
    if with_delay:
        lines.append(f"T{side} {ladder_end} 0 {last} 0 z0={_number(IMPEDANCE)} "
                     f"td={_number(DELAY_S)} rel=10")
    return lines


def subckt_text(with_delay=True):
    """SPICE subcircuit 'channel inp inn outp outn', two uncoupled 50 ohm sides on node 0."""
    lines = [".subckt channel inp inn outp outn"]
    lines += _side_lines("p", "inp", "outp", with_delay)
    lines += _side_lines("n", "inn", "outn", with_delay)
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def netlist_file_text():
    """The committed channel netlist that the channel deck includes."""
    return f"* written by {GENERATOR}\n" + subckt_text(with_delay=True)


# ANALYTIC RESPONSE
def abcd(freqs, with_delay=True, section=SECTION, delay_s=DELAY_S):
    """ABCD matrices of one side, shape (2, 2, len(freqs)). section and delay_s give a channel
    of other lengths (build_section and line_delay of its segments)."""
    freqs = _frequencies(freqs)
    ones, zeros = np.ones(len(freqs), complex), np.zeros(len(freqs), complex)
    total = np.array([[ones, zeros], [zeros, ones]])
    series = section.series(freqs)
    shunt = section.shunt(freqs)
    for kind, scale in stages():
        if kind == "series":
            stage = np.array([[ones, scale * series], [zeros, ones]])
        else:
            stage = np.array([[ones, zeros], [shunt, ones]])
        total = np.einsum("ijf,jkf->ikf", total, stage)
    if with_delay:
        theta = 2 * np.pi * freqs * delay_s
        line = np.array([[np.cos(theta), 1j * IMPEDANCE * np.sin(theta)],
                         [1j * np.sin(theta) / IMPEDANCE, np.cos(theta)]])
        total = np.einsum("ijf,jkf->ikf", total, line)
    return total


def s21(freqs, with_delay=True, section=SECTION, delay_s=DELAY_S):
    """S21 between 50 ohm ports a side, equal to the 100 ohm differential S21."""
    (a, b), (c, d) = abcd(freqs, with_delay, section, delay_s)
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def s11(freqs, with_delay=True):
    (a, b), (c, d) = abcd(freqs, with_delay)
    z = IMPEDANCE
    return (a + b / z - c * z - d) / (a + b / z + c * z + d)


def _frequencies(freqs):
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs < 0):
        raise ValueError("frequencies must be finite, non-negative and not empty")
    return freqs


# MEASUREMENTS
def loss_db(freqs, transfer, at):
    """Insertion loss in dB (positive) at frequency 'at', from |S21| interpolated in dB."""
    freqs = np.asarray(freqs, dtype=float)
    transfer = np.asarray(transfer)
    if freqs.ndim != 1 or freqs.size == 0 or transfer.shape != freqs.shape:
        raise ValueError("frequencies and S21 must be matching, non-empty 1-D arrays")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(transfer))):
        raise ValueError("frequencies or S21 hold values that are not finite")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must rise")
    if not freqs[0] <= at <= freqs[-1]:
        raise ValueError(f"{at:g} Hz lies outside the swept {freqs[0]:g} to {freqs[-1]:g} Hz")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise ValueError("S21 is zero")
    return float(-np.interp(at, freqs, 20 * np.log10(magnitude)))


def trapezoid_spectrum(freqs, amplitude, width, edge, start=0.0):
    """Fourier transform of a pulse with linear edges, 'width' between its half-amplitude points.

    The pulse starts rising at 'start', as SPICE PULSE(0 amplitude start edge edge width-edge).
    """
    freqs = np.asarray(freqs, dtype=float)
    centre = start + (edge + width) / 2
    return (amplitude * width * np.sinc(freqs * width) * np.sinc(freqs * edge)
            * np.exp(-2j * np.pi * freqs * centre))


def fft_pulse(transfer, amplitude, width, edge, start, step, period):
    """Pulse response of 'transfer' (a function of frequency) sampled every 'step' over 'period'.

    The response is periodic in 'period', which must be long enough for the tail to die out.
    """
    if not (step > 0 and period > 0 and width > edge >= 0):
        raise ValueError("step and period must be positive, and width longer than edge")
    count = int(round(period / step))
    if count < 16:
        raise ValueError("period holds too few steps")
    freqs = np.fft.rfftfreq(count, step)
    response = np.asarray(transfer(freqs))
    if response.shape != freqs.shape or not np.all(np.isfinite(response)):
        raise ValueError("transfer returned a wrong shape or values that are not finite")
    spectrum = response * trapezoid_spectrum(freqs, amplitude, width, edge, start)
    times = np.arange(count) * step
    return times, np.fft.irfft(spectrum, count) / step


def pulse_error_pct(times, simulated, reference_times, reference, shift, window):
    """Largest |simulated(t + shift) - reference(t)| over window, as % of the reference peak."""
    arrays = [np.asarray(x, dtype=float) for x in (times, simulated, reference_times, reference)]
    times, simulated, reference_times, reference = arrays
    if times.size == 0 or reference_times.size == 0:
        raise ValueError("empty waveform")
    if times.shape != simulated.shape or reference_times.shape != reference.shape:
        raise ValueError("times and values differ in length")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise ValueError("waveform holds values that are not finite")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(reference_times) <= 0):
        raise ValueError("times must rise")

    first, last = window
    inside = (reference_times >= first) & (reference_times <= last)
    if not np.any(inside) or first + shift < times[0] or last + shift > times[-1]:
        raise ValueError("the window is not covered by both waveforms")
    peak = np.max(np.abs(reference[inside]))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    aligned = np.interp(reference_times[inside] + shift, times, simulated)
    return float(100 * np.max(np.abs(aligned - reference[inside])) / peak)


def main():
    NETLIST.write_text(netlist_file_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
