#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

POINTS = ["m200m", "m100m", "m25m", "zero", "p25m", "p100m", "p200m", "max"]
SAMPLE_RATE = 2.048e6


class PlotError(Exception):
    pass


def ring_curve(text):
    """Control current (uA) and ring frequency (Hz) at each point that gm_ring prints."""
    currents, frequencies = [], []
    for point in POINTS:
        current = re.search(rf"ictl_ua_{point}\s*=\s*([-0-9.eE+]+)", text)
        frequency = re.search(rf"\bf_{point}\s*=\s*([-0-9.eE+]+)", text)
        if not current or not frequency:
            raise PlotError(f"gm_ring output lacks point {point}")
        currents.append(float(current.group(1)))
        frequencies.append(float(frequency.group(1)))
    return np.array(currents), np.array(frequencies)


def plot_ring(outputs, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, path in outputs:
        current, frequency = ring_curve(Path(path).read_text(errors="replace"))
        order = np.argsort(current)
        axes.plot(current[order], frequency[order] / 1e3, marker="o", markersize=3, label=corner)
    axes.axhline(SAMPLE_RATE / 2e3, color="grey", linestyle="--", linewidth=0.8)
    axes.text(0.1, SAMPLE_RATE / 2e3 + 20, "fs/2", color="grey", fontsize=8)
    axes.set_xlabel("ictl (uA)")
    axes.set_ylabel("ring frequency (kHz)")
    axes.set_title("Ring frequency against control current, schematic", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def plot_spectrum(codes_path, corner, tone, band, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.loadtxt(codes_path)
    if codes.ndim != 1 or len(codes) < 1024:
        raise PlotError(f"{codes_path} holds no code stream")
    power = spectrum.power_spectrum(codes)
    frequency = np.arange(len(power)) * SAMPLE_RATE / len(codes)
    sndr = spectrum.sndr_db(codes, SAMPLE_RATE, tone, band)
    level = 10 * np.log10(power / power.max() + 1e-30)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(band, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, tone = 0)")
    axes.set_title(f"Model at {corner}, -12 dBFS at {tone / 1e3:g} kHz, SNDR {sndr:.1f} dB", fontsize=9)
    axes.set_ylim(-140, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", nargs=2, action="append", metavar=("CORNER", "OUTPUT"), default=[],
                        help="gm_ring output of one corner")
    parser.add_argument("--codes", nargs=2, metavar=("CORNER", "CODES"), help="the model's tone codes")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    try:
        if arguments.ring:
            plot_ring(arguments.ring, folder / "ring_curve.png")
        if arguments.codes:
            plot_spectrum(arguments.codes[1], arguments.codes[0], 10e3, 50e3, folder / "model_spectrum.png")
    except (PlotError, spectrum.SpectrumError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
