#!/usr/bin/env python3
"""Spectrum of a modulator tone run's bitstream, for the README."""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import demod, ideal_loop, tone  # noqa: E402


def spectrum_db(bits):
    kept = bits[tone.DISCARD:tone.CLOCKS]
    window = np.hanning(kept.size)
    values = np.fft.rfft(kept * window) * 2 / np.sum(window)
    return np.fft.rfftfreq(kept.size, 1 / tone.CLOCK_HZ), 20 * np.log10(np.abs(values) + 1e-12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="bits.txt of a modulator run (one +/-1 per clock)")
    parser.add_argument("--label", required=True, help="what made the run, for the title")
    parser.add_argument("--out", default="doc/tone_typical.png")
    args = parser.parse_args()
    bits = demod.parse_bits(np.loadtxt(args.bits))
    reference, _ = ideal_loop.run()
    level = 20 * np.log10(demod.amplitude(bits))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2))
    for stream, name in ((reference, "ideal loop (model)"), (bits, "transistors")):
        frequency, magnitude = spectrum_db(stream)
        upper.plot(frequency / 1e6, magnitude, label=name, lw=1)
    upper.axvline(tone.FREQUENCY_HZ / 1e6, color="grey", lw=0.5)
    upper.set_xlabel("frequency (MHz)")
    upper.set_ylabel("dBFS, Hann, 256 clocks")
    upper.set_ylim(-90, 5)
    upper.legend(fontsize=8)
    upper.set_title(f"{args.label}: tone {level:.2f} dBFS against -6.00", fontsize=9)
    clocks = np.arange(tone.CLOCKS)
    lower.step(clocks[:96], bits[:96], where="post", lw=1)
    lower.set_xlabel("clock")
    lower.set_ylabel("dout")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
