import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from loctapline import channel
from loctapline.benches import channel as bench

OUTPUT = Path(__file__).resolve().parents[2] / "doc/img/channel.png"
GENERATOR = "python3 -m loctapline.plots.channel"


def main():
    freqs = np.linspace(10e6, 10e9, 500)
    loss = -20 * np.log10(np.abs(channel.s21(freqs)))
    at_five = channel.loss_db(freqs, channel.s21(freqs), 5e9)

    times, pulse = bench.reference_pulse()
    sent = channel.fft_pulse(lambda f: np.ones(f.size), bench.AMPLITUDE, bench.WIDTH,
                             bench.EDGE, bench.START, bench.STEP, bench.FFT_PERIOD)[1]
    shown = times < 2e-9

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 2.6), dpi=110)
    left.plot(freqs / 1e9, loss, color="tab:blue")
    left.plot([5], [at_five], "o", color="tab:red")
    left.annotate(f"{at_five:.1f} dB", (5, at_five), textcoords="offset points", xytext=(8, 6))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("insertion loss (dB)")
    left.set_xlim(0, 10)
    left.invert_yaxis()
    left.grid(alpha=0.3)

    right.plot(times[shown] * 1e9, sent[shown] * 1e3, color="0.6", label="sent")
    right.plot(times[shown] * 1e9, pulse[shown] * 1e3, color="tab:blue", label="received, from S21")
    right.set_xlabel(f"time less {channel.DELAY_S * 1e9:.2f} ns (ns)")
    right.set_ylabel("differential (mV)")
    right.legend(frameon=False, fontsize=8)
    right.grid(alpha=0.3)

    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, metadata={"Software": GENERATOR})
    return 0


if __name__ == "__main__":
    sys.exit(main())
