#!/usr/bin/env python3
"""Mismatch sample statistics"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
LOGS = ["run.log", "command.log"]


def sample_values(root, corner, figure):
    """The figure from each sample's log at one corner, by sample number."""
    values = {}
    for sample in root.glob(f"{corner}_sample_*"):
        number = int(sample.name.rsplit("_", 1)[1])
        text = "".join((sample / log).read_text(errors="replace") for log in LOGS if (sample / log).is_file())
        found = re.findall(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise ValueError(f"{sample} printed {figure} {len(found)} times")
        values[number] = float(found[0])
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config_name")
    parser.add_argument("bench")
    parser.add_argument("samples", type=int)
    parser.add_argument("figures", nargs="+", help="NAME:abs or NAME:min, the way in which a sample is worst")
    arguments = parser.parse_args()
    root = Path(f"build/signoff/{arguments.config_name}.sim.{arguments.bench}/spec/{arguments.bench}")
    print(f"{arguments.bench} mismatch statistics from {root}")

    failed = False
    for item in arguments.figures:
        figure, worst_way = item.split(":")
        for corner in CORNERS:
            if not any(root.glob(f"{corner}_sample_*")):
                print(f"{figure} {corner}: no sample was run")
                failed = True
                continue

            # read every sample and refuse a short set
            try:
                values = sample_values(root, corner, figure)
            except (OSError, ValueError) as error:
                print(f"{figure} {corner}: {error}")
                failed = True
                continue
            if sorted(values) != list(range(1, arguments.samples + 1)):
                print(f"{figure} {corner}: {len(values)} of {arguments.samples} samples printed")
                failed = True
                continue

            # mean, sample sigma and the worst sample
            data = np.array([values[number] for number in sorted(values)])
            index = int(np.argmax(np.abs(data))) if worst_way == "abs" else int(np.argmin(data))
            print(f"{figure} {corner}: mean {data.mean():.4g}, sigma {data.std(ddof=1):.4g}, "
                  f"worst {data[index]:.4g} (sample {index + 1}), range {data.min():.4g} to {data.max():.4g}, "
                  f"{len(data)} samples")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
