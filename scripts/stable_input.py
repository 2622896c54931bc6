#!/usr/bin/env python3
"""Maximum stable input from the model at one corner.

Near the top of the range the ring's ripple about its mean reaches fs/2, a phase toggles twice in a sample and the
override holds code 13 for a stretch. For each input level on a grid the model runs 1024 samples to settle and 256
more, and reports the samples with a double toggle (14 or more ring edges) and with the override set. The maximum
stable input is the highest level at which no level of the grid up to it shows a double toggle.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import model  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402

LEVELS = [round(0.5 + 0.01 * index, 2) for index in range(71)]
SETTLE = 1024
SAMPLES = 256
# A phase toggles twice in a sample exactly when the sample holds this many ring edges or more.
DOUBLE_EDGES = codes.CELLS + 1
# levels above the stable range at which the override's behaviour is reported
REPORTED = (0.9, 1.0, 1.2)


class StableError(Exception):
    pass


def read_trace(path, samples=SAMPLES):
    """Codes, ring edges and override of each sample from a model trace."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise StableError(f"{path} line {number}: '{line}' is not three integers")
        rows.append([int(field) for field in fields])
    if len(rows) != samples:
        raise StableError(f"{path} holds {len(rows)} samples, where {samples} were expected")
    table = np.array(rows)
    if np.any(table[:, 0] < 0) or np.any(table[:, 0] > codes.CELLS) or np.any(table[:, 1] < 0) \
            or np.any((table[:, 2] != 0) & (table[:, 2] != 1)):
        raise StableError(f"{path} holds a code, an edge count or an override out of range")
    return table[:, 0], table[:, 1], table[:, 2]


def level_summary(code, edges, override):
    """(double toggles, samples under override, mean code) of one level."""
    return int(np.sum(edges >= DOUBLE_EDGES)), int(np.sum(override)), float(np.mean(code))


def stable_top(levels, doubles):
    """The highest level at which no level up to it has a double toggle, or None if the lowest has one."""
    top = None
    for level, count in sorted(zip(levels, doubles)):
        if count:
            break
        top = level
    return top


def level_job(folder, executable, parameters, level):
    name = f"level{level:+.2f}"
    codes_path, trace_path, log_path = (folder / f"{name}.{end}" for end in ("codes", "trace", "log"))
    command = ["vvp", "-n", str(executable), f"+madder_parameters={parameters}", f"+codes={codes_path}",
               f"+trace={trace_path}", f"+samples={SAMPLES}", f"+settle={SETTLE}",
               f"+level={level * model.FULL_SCALE:.9e}"]

    def start():
        return subprocess.Popen(command, cwd=folder, stdout=open(log_path, "w"), stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)

    def finish(process):
        log = log_path.read_text(errors="replace")
        if process.wait() != 0 or re.search(r"(?m)^(FATAL|ERROR)", log):
            raise model.ModelError(f"the model run {name} failed, see {log_path}")
        return read_trace(trace_path)

    return name, start, finish


def main():
    try:
        folder, vdd, temperature, seed = model.corner_settings()
        header, netlist = modulator.environment_files()
        parameters, executable, _ = model.prepare(folder, header, netlist, vdd, temperature, seed)
        runs = model.run_limited([level_job(folder, executable, parameters, level) for level in LEVELS])
        summaries = {level: level_summary(*runs[f"level{level:+.2f}"]) for level in LEVELS}
    except (KeyError, ValueError, StableError, model.ModelError, modulator.RunError, codes.MeasureError,
            rawfile.RawError, OSError) as error:
        print(f"stable_input: {error}", file=sys.stderr)
        return 1
    for level, (doubles, held, mean) in summaries.items():
        print(f"stable_input: level {level:+.2f} FS: {doubles} double toggles and {held} samples under the override "
              f"in {SAMPLES}, mean code {mean:.4f}", file=sys.stderr)
    top = stable_top(LEVELS, [summaries[level][0] for level in LEVELS])
    if top is None:
        print(f"stable_input: the lowest level, {LEVELS[0]:+.2f} FS, already toggles twice", file=sys.stderr)
        return 1
    print(f"max_stable_fs = {top:.2f}")
    for level in REPORTED:
        doubles, held, mean = summaries[level]
        name = f"{level:.1f}".replace(".", "p")
        print(f"override_share_{name} = {held / SAMPLES:.4f}")
        print(f"code_mean_{name} = {mean:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
