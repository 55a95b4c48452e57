import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from loctapline import channel
from loctapline.model import params

LOSS_FREQUENCY = 5e9
TERMINATION_OHM = 50.0           # the L-pad's input, a side
PAD_F = 150e-15
PADDED_SAMPLES = 16384
FACTORS = (0.3, 3.0)             # lengths searched, against the project's channel
LOSS_TOLERANCE_DB = 0.01
COMMAND = "python3 -m loctapline.model.channels"


class Lengths(NamedTuple):
    factor: float                # of every segment's length
    section: channel.Section
    delay_s: float               # the T line
    loss_db: float               # at LOSS_FREQUENCY


def scaled(factor):
    """The project's channel with the FR-4 and twinax lengths scaled by factor."""
    if not factor > 0:
        raise ValueError(f"length factor {factor!r} must be positive")
    segments = tuple(segment._replace(length=segment.length * factor)
                     for segment in channel.SEGMENTS)
    section = channel.build_section(segments)
    transfer = channel.s21(LOSS_FREQUENCY, with_delay=False, section=section)
    return Lengths(factor, section, channel.line_delay(segments),
                   float(-20 * np.log10(np.abs(transfer[0]))))


def for_loss(loss_db, factors=FACTORS, tolerance=LOSS_TOLERANCE_DB):
    """The lengths whose loss at LOSS_FREQUENCY is loss_db, by bisection on the factor."""
    low, high = scaled(factors[0]), scaled(factors[1])
    if not low.loss_db <= loss_db <= high.loss_db:
        raise ValueError(f"{loss_db} dB lies outside the {low.loss_db:.1f} to {high.loss_db:.1f} dB "
                         "that the searched lengths give")
    while True:
        middle = scaled(0.5 * (low.factor + high.factor))
        if abs(middle.loss_db - loss_db) <= tolerance:
            return middle
        if middle.loss_db < loss_db:
            low = middle
        else:
            high = middle


def load_transfer(freqs, section):
    """Voltage at the termination over the driver's open-circuit voltage, one side, through the
    ladder without its T line. The termination is 50 ohm beside the pad's capacitance."""
    (a, b), (c, d) = channel.abcd(freqs, with_delay=False, section=section)
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    load = TERMINATION_OHM / (1 + s * PAD_F * TERMINATION_OHM)
    return load / (a * load + b + channel.IMPEDANCE * (c * load + d))


def rescaled_pulse(pulse, step, old, new):
    """The front pulse measured behind the old channel, moved behind the new one.

    The front is linear at a pulse's swing, so the measured pulse is filtered by the ratio of
    the two channels' transfers into the termination. The record is padded so that the
    longer tail does not wrap onto its start. The record ends on a slow tail, which the
    padding carries down to zero smoothly to avoid ringing from a step at its end.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 16 or not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse must be a finite record of 16 samples or more")
    count = max(PADDED_SAMPLES, 4 * pulse.size)
    fade = pulse[-1] * 0.5 * (1 + np.cos(np.linspace(0, np.pi, count - pulse.size)))
    freqs = np.fft.rfftfreq(count, step)
    ratio = load_transfer(freqs, new.section) / load_transfer(freqs, old.section)
    return np.fft.irfft(np.fft.rfft(np.concatenate([pulse, fade])) * ratio, count)[:pulse.size]


def rescaled_params(values, loss_db):
    """Parameters of the project's channel moved to another loss; the lengths used."""
    if abs(values["channel_delay_s"] - channel.DELAY_S) > 1e-15:
        raise ValueError(f"the parameters hold a T line of {values['channel_delay_s']:.6e} s, "
                         f"not the project channel's {channel.DELAY_S:.6e} s")
    lengths = for_loss(loss_db)
    pulse = rescaled_pulse(values["front_pulse"], values["sample_s"], scaled(1.0), lengths)
    return dict(values, front_pulse=list(pulse), channel_delay_s=lengths.delay_s), lengths


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters on a channel of other loss")
    parser.add_argument("--loss", type=float, required=True, help="loss at 5 GHz in dB")
    parser.add_argument("--params", required=True, help="parameter file of the project's channel")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        values = params.read(args.params)
        moved, lengths = rescaled_params(values, args.loss)
        command = f"{COMMAND} --loss {args.loss:g} --params {args.params} --out {args.out}"
        params.write(args.out, moved, command)
    except (params.ParameterError, ValueError, OSError) as error:
        print(f"Error: channels: {error}", file=sys.stderr)
        return 1
    print(f"length_factor = {lengths.factor:.6g}")
    print(f"loss_db = {lengths.loss_db:.4g}")
    print(f"channel_delay_s = {lengths.delay_s:.6e}")
    print(f"pulse_peak_mv = {max(moved['front_pulse']) * 1e3:.4g}")
    print(f"written = {Path(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
