#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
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


def linearity_points(text):
    """(levels, corrected means) of the 'figures:' lines of runs/linearity.txt, in level order."""
    found = re.findall(r"(?m)^\s*figures: level=(\S+) .*\bcode_mean=(\S+)", text)
    if len(found) < 3:
        raise PlotError(f"runs/linearity.txt has {len(found)} finished levels, where a line needs three or more")
    try:
        pairs = sorted((float(level), float(mean)) for level, mean in found)
    except ValueError:
        raise PlotError("a garbled figures line in runs/linearity.txt") from None
    levels, means = (np.array(values) for values in zip(*pairs))
    if len(set(levels)) != len(levels):
        raise PlotError("runs/linearity.txt gives one level twice")
    return levels, means


def plot_linearity(record, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    text = Path(record).read_text(errors="replace")
    levels, means = linearity_points(text)
    hashes = re.search(r"(?m)^netlist hashes: (.*)$", text)
    slope, offset = np.polyfit(levels, means, 1)
    error = (means - (offset + slope * levels)) / codes.MIDSCALE * 100
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(-0.5, 0.5, 3)
    upper.plot(line, codes.ideal_code(line), color="grey", linestyle="--", linewidth=0.8, label="ideal")
    upper.plot(levels, means, marker="o", linestyle="none", label="corrected mean")
    upper.set_ylabel("mean code")
    upper.legend(fontsize=8, loc="upper left")
    upper.grid(alpha=0.3)
    upper.set_title("Transfer at tt, 128 samples a level, make linearity\n"
                    f"schematic with the DAC array extracted, netlist {hashes[1] if hashes else '?'}", fontsize=9)
    lower.plot(levels, error, marker="o")
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_xlabel("input (FS)")
    lower.set_ylabel("from best line (% FS)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", nargs=2, action="append", metavar=("CORNER", "OUTPUT"), default=[],
                        help="gm_ring output of one corner")
    parser.add_argument("--codes", nargs=2, metavar=("CORNER", "CODES"), help="the model's tone codes")
    parser.add_argument("--linearity", metavar="RECORD", help="runs/linearity.txt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    try:
        if arguments.ring:
            plot_ring(arguments.ring, folder / "ring_curve.png")
        if arguments.codes:
            plot_spectrum(arguments.codes[1], arguments.codes[0], 10e3, 50e3, folder / "model_spectrum.png")
        if arguments.linearity:
            plot_linearity(arguments.linearity, folder / "transfer_curve.png")
    except (PlotError, spectrum.SpectrumError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
