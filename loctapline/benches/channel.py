import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from loctapline import channel, spice

LOSS_FREQUENCY = 5e9
SWEEP_POINTS = 201            # 0 to 10 GHz in 50 MHz steps, 5 GHz on a point
AMPLITUDE = 0.5               # V, open circuit on each side, so 0.5 V differential into the load
WIDTH = 100e-12
EDGE = 15e-12
START = 100e-12
STEP = 1e-12
TAIL = 8e-9                   # the tail is under 0.1 % of the peak by then
FFT_PERIOD = 64e-9


# DECKS
def _source_lines(kind):
    if kind == "ac":
        plus, minus = "dc 0 ac 0.5", "dc 0 ac -0.5"
    else:
        shape = f"{START:g} {EDGE:g} {EDGE:g} {WIDTH - EDGE:g} 1"
        plus, minus = f"pulse(0 {AMPLITUDE:g} {shape})", f"pulse(0 {-AMPLITUDE:g} {shape})"
    return [f"Vsp sp 0 {plus}", f"Vsn sn 0 {minus}",
            "Rsp sp inp 50", "Rsn sn inn 50",
            "Xchannel inp inn outp outn channel",
            "Rlp outp 0 50", "Rln outn 0 50"]


def deck(corner, kind):
    # The leaf netlist is included even though term is not placed, so that the bench
    # reads what signoff hands it.
    lines = [f"channel {kind}", corner.header_text() + corner.netlist_text(["term"]),
             channel.subckt_text(with_delay=True)]
    lines += _source_lines(kind)
    lines.append(".control")
    if kind == "ac":
        lines += [f"ac lin {SWEEP_POINTS} 0 {2 * LOSS_FREQUENCY:g}",
                  "let h = 2 * (v(outp) - v(outn))",
                  "set wr_singlescale", "wrdata ac.txt h"]
    else:
        stop = START + channel.DELAY_S + TAIL + 0.5e-9
        lines += [f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  "let d = v(outp) - v(outn)",
                  "set wr_singlescale", "wrdata tran.txt d"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASURES
def measure_loss(corner, folder):
    spice.run(deck(corner, "ac"), folder, "ac")
    data = spice.read_wrdata(Path(folder) / "ac.txt", ["re", "im"])
    return data["x"], data["re"] + 1j * data["im"]


def simulate_pulse(corner, folder):
    spice.run(deck(corner, "tran"), folder, "tran")
    data = spice.read_wrdata(Path(folder) / "tran.txt", ["d"])
    return data["x"], data["d"]


def reference_pulse():
    return channel.fft_pulse(lambda f: channel.s21(f, with_delay=False),
                             AMPLITUDE, WIDTH, EDGE, START, STEP, FFT_PERIOD)


def peak_delay(times, values):
    """Time from the centre of the sent pulse to the peak of the received one."""
    return float(times[np.argmax(values)] - (START + (EDGE + WIDTH) / 2))


def figures(corner, folder):
    freqs, transfer = measure_loss(corner, folder)
    times, values = simulate_pulse(corner, folder)
    reference_times, reference = reference_pulse()
    error = channel.pulse_error_pct(times, values, reference_times, reference,
                                    channel.DELAY_S, (0.0, START + TAIL))
    return {
        "loss_db": channel.loss_db(freqs, transfer, LOSS_FREQUENCY),
        "pulse_error_pct": error,
        "delay_ns": peak_delay(times, values) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Channel loss at 5 GHz and its pulse against the FFT of the analytic S21.")
    parser.add_argument("--corner", choices=sorted(spice.corner_table()),
                        help="run standalone at this corner instead of under signoff")
    parser.add_argument("--folder", help="keep the decks and logs here")
    args = parser.parse_args(argv)

    try:
        if args.corner:
            corner = spice.corner_named(args.corner)
        else:
            corner = spice.Corner.from_env()
        with tempfile.TemporaryDirectory(prefix="channel-") as scratch:
            results = figures(corner, args.folder or scratch)
        for name, value in results.items():
            if not np.isfinite(value):
                raise spice.SimulationError(f"{name} is not finite")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
