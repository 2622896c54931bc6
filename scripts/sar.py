#!/usr/bin/env python3
"""Trim search benches in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_sar.sv"
SEARCH_BENCH = ROOT / "benches" / "logic" / "trim_sar_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "trim_sar_reset_tb.sv"
CODE_BENCH = ROOT / "benches" / "logic" / "trim_search_tb.sv"
MODEL = ROOT / "model" / "madder.sv"

SEARCH_CASES = [
    "no_search_without_start", "zero", "top_end", "bottom_end", "positive_37", "negative_52",
    "positive_61", "half_step", "negative_small", "positive_small", "negative_68", "positive_73",
    "beyond_top", "beyond_bottom", "first_search", "second_search", "reset_after_search",
    "reset_in_search", "search_after_abort", "start_in_reset", "start_while_busy",
]
RESET_CYCLES = 4000

# Model parameters for the search
# The bench applies every offset at the input, so the model's own offset is zero. The input is open
# during a search, so the mixer's resistance is taken as a teraohm, which leaves no integrator leak.
SAMPLE_PERIOD = 1 / 2.048e6
UNIT_CURRENT = 250e-9
TRIM_WEIGHTS = [5e-9, 10e-9, 20e-9, 40e-9, -80e-9]
MODEL_SCALARS = {
    "cint": 10e-12,
    "ota_gain": 400.0,
    "mixer_resistance": 1e12,
    "offset": 0.0,
    "noise_rms": 1e-9,
    "noise_band": 50e3,
    "sample_period": SAMPLE_PERIOD,
    "seed": 17,
}

# Ring frequency against integrator output, balanced at 640 kHz with 2.6 MHz/V
RING_CENTRE = 640e3
RING_SLOPE = 2.6e6
RING_VOLTAGES = [-0.8, -0.246, -0.1, 0.0, 0.1, 0.246, 0.8]

# Give up on a simulation that hangs
SIMULATION_TIMEOUT = 600

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
CASE = re.compile(r"^case (\w+) (pass|FAIL)( .*)?$")
UNKNOWN = re.compile(r"^unknown at cycle \d+: .*$")
TROUBLE = re.compile(r"error|fatal|warning", re.IGNORECASE)
MODEL_REPORT = "madder_model: "


class BenchError(Exception):
    pass


def figures_and_rest(text, bench):
    """Split a bench's output into its figures and its other lines, checking the bench's name."""
    lines = []
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise BenchError(f"{bench}: {line}")
        if line.startswith(MODEL_REPORT):
            print(line, file=sys.stderr)
        else:
            lines.append(line)
    if not lines or lines[0] != f"bench = {bench}":
        raise BenchError(f"{bench}: output does not start with its name")

    # read figures, keeping every other line
    figures = {}
    rest = []
    for line in lines[1:]:
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{bench}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif " = " in line:
            raise BenchError(f"{bench}: garbled line: {line}")
        else:
            rest.append(line)
    return figures, rest


def parse_search(text):
    """Return the failure count and the failing cases of the search bench."""
    figures, rest = figures_and_rest(text, "trim_sar_tb")
    if set(figures) != {"cases", "failures"}:
        raise BenchError(f"trim_sar_tb: expected cases and failures, found {sorted(figures)}")

    # read every case line
    results = {}
    for line in rest:
        match = CASE.match(line)
        if not match:
            raise BenchError(f"trim_sar_tb: garbled line: {line}")
        name = match.group(1)
        if name in results:
            raise BenchError(f"trim_sar_tb: case {name} reported twice")
        results[name] = (match.group(2) == "pass", line)

    # check that every case ran and the counts agree
    missing = [name for name in SEARCH_CASES if name not in results]
    if missing:
        raise BenchError(f"trim_sar_tb: cases missing: {' '.join(missing)}")
    unknown = [name for name in results if name not in SEARCH_CASES]
    if unknown:
        raise BenchError(f"trim_sar_tb: unknown cases: {' '.join(unknown)}")
    failing = [line for passed, line in results.values() if not passed]
    if figures["cases"] != len(results) or figures["failures"] != len(failing):
        raise BenchError(f"trim_sar_tb: counts disagree with the case lines ({figures})")
    return figures["failures"], failing


def parse_reset(text):
    """Return the count of unknown outputs in the reset test."""
    figures, rest = figures_and_rest(text, "trim_sar_reset_tb")
    if set(figures) != {"cycles", "reset_unknowns"}:
        raise BenchError(f"trim_sar_reset_tb: expected cycles and reset_unknowns, found {sorted(figures)}")
    for line in rest:
        if not UNKNOWN.match(line):
            raise BenchError(f"trim_sar_reset_tb: garbled line: {line}")
    if figures["cycles"] != RESET_CYCLES:
        raise BenchError(f"trim_sar_reset_tb: checked {figures['cycles']} cycles, not {RESET_CYCLES}")
    if (figures["reset_unknowns"] == 0) != (not rest):
        raise BenchError("trim_sar_reset_tb: the unknowns listed and counted disagree")
    return figures["reset_unknowns"]


def simulate(sources, top, folder, plusargs=()):
    """Compile with Icarus, run, and return what the bench printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    run_command = ["vvp", "-n", str(image)] + list(plusargs)
    for command in (compile_command, run_command):
        print(" ".join(command), file=sys.stderr)
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]}: {error}") from error
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            sys.stderr.write(done.stdout)
            raise BenchError(f"{command[0]} exited with {done.returncode}")
    return done.stdout


def model_parameters():
    """Return the model's parameter file as text, one key, index and value a line."""
    lines = [f"{name} 0 {value:.9g}" for name, value in MODEL_SCALARS.items()]
    lines += [f"unit {index} {UNIT_CURRENT:.9g}" for index in range(13)]
    lines += [f"unit_scale {code} {(32 + code) / 32:.9g}" for code in range(-8, 8)]
    lines += [f"trim_weight {index} {weight:.9g}" for index, weight in enumerate(TRIM_WEIGHTS)]
    for index, voltage in enumerate(RING_VOLTAGES):
        frequency = min(max(RING_CENTRE + RING_SLOPE * voltage, 0.0), 2 * RING_CENTRE)
        lines += [f"ring_vod {index} {voltage:.9g}", f"ring_freq {index} {frequency:.9g}"]
    return "\n".join(lines) + "\n"


def parse_code(text):
    """Return the trim code that a single search ended on."""
    figures, rest = figures_and_rest(text, "trim_search_tb")
    if set(figures) != {"cycles", "trim_code"} or rest:
        raise BenchError(f"trim_search_tb: expected cycles and trim_code alone, found {sorted(figures)} and {len(rest)} other lines")
    if not -16 <= figures["trim_code"] <= 15:
        raise BenchError(f"trim_search_tb: code {figures['trim_code']} is outside -16..15")
    return figures["trim_code"]


def search_code(parameters, folder):
    """Run one search around the model with a parameter file and return its code."""
    return parse_code(simulate([RTL, MODEL, CODE_BENCH], "trim_search_tb", folder, [f"+madder_parameters={parameters}"]))


def write_parameters(folder):
    path = folder / "madder_parameters.txt"
    path.write_text(model_parameters())
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="modulator model source")
    parser.add_argument("--rtl", type=Path, default=RTL, help="trim search source")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # run the search bench around the model
        print("search bench", file=sys.stderr)
        parameters = write_parameters(folder)
        output = simulate([arguments.rtl, arguments.model, SEARCH_BENCH], "trim_sar_tb", folder,
                          [f"+madder_parameters={parameters}"])
        failures, failing = parse_search(output)
        print(f"{len(SEARCH_CASES)} cases, {failures} failing", file=sys.stderr)
        for line in failing:
            print(f"failing {line}", file=sys.stderr)

        # run the reset test on the logic alone
        print("reset test", file=sys.stderr)
        unknowns = parse_reset(simulate([arguments.rtl, RESET_BENCH], "trim_sar_reset_tb", folder))
        print(f"{RESET_CYCLES} cycles checked, {unknowns} with an unknown output", file=sys.stderr)
    except BenchError as error:
        print(f"sar: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
