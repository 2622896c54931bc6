#!/usr/bin/env python3
"""The trimmed offset of five mismatch samples through the whole modulator at tt, recorded in
runs/mismatch_trimmed.txt"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modulator  # noqa: E402
import verify  # noqa: E402

ROOT = modulator.ROOT
CONFIG = "signoff/long/madder.toml"
BENCH = "trim_sample"
CORNER = "tt"
SAMPLES = 5
POINTS = 999999
FOLDER = ROOT / "build" / "mismatch"
RECORD = ROOT / "runs" / "mismatch_trimmed.txt"
# the specification's limit on the trimmed offset, in per cent of full scale
LIMIT_PCT = 0.5
FIGURES = ["untrimmed_na", "identity_uv", "trim_code", "code_plain", "code_correction", "code_mean", "late_changes",
           "offset_pct"]


def sample_record(folder):
    """The figures, hash and CPU time of one sample's folder, or its failure."""
    record = {}
    log = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").exists() else ""
    if not log:
        return {"failure": "not run"}
    for figure in FIGURES:
        found = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)", log)
        if len(found) != 1:
            errors = re.findall(r"(?m)^trim_sample: ((?!untrimmed|the decks|the search|simulations).*)$", log)
            return {"failure": errors[-1] if errors else f"{figure} printed {len(found)} times"}
        record[figure] = float(found[0])
    cost = re.findall(r"(?m)^trim_sample: simulations took (\d+) CPU-s", log)
    if len(cost) != 1:
        return {"failure": "no CPU time in the log"}
    record["cpu_s"] = float(cost[0])
    record["header"], record["netlist"] = verify.circuit_hashes(folder / "trimmed" / "deck.sp")
    return record


def within_limit(record):
    """A sample meets the limit with its trimmed offset inside it on either side and no late change."""
    return abs(record["offset_pct"]) <= LIMIT_PCT and record["late_changes"] == 0


def write_record(wall=None):
    root = FOLDER / "sim" / "spec" / BENCH
    lines = ["# Trimmed offset of mismatch samples through the whole modulator, written by scripts/trim_samples.py "
             "(make mismatch)",
             f"# {CONFIG}, bench {BENCH} at {CORNER}: DAC array extracted, other blocks schematic, the configuration's "
             "option set; sample n draws the kit's mismatch with seed n",
             "# untrimmed: on the whole modulator's netlist at DC; code: the model's trim search for that offset with the "
             "input open; offset: the trimmed whole modulator at zero input with the mixer attached, 10 settling and "
             "8 measured samples",
             f"# written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}", "",
             f"{'sample':<7} {'untrim_nA':>9} {'ident_uV':>8} {'code':>4} {'plain':>8} {'correct':>8} {'mean':>8} "
             f"{'offset%':>8} {'late':>4} {'limit':>6} {'netlist':>12}  cost"]
    records, met = {}, 0
    for sample in range(1, SAMPLES + 1):
        record = sample_record(root / f"{CORNER}_sample_{sample}")
        records[sample] = record
        if "failure" in record:
            lines.append(f"{sample:<7} FAILED: {record['failure']}")
            continue
        fits = within_limit(record)
        met += fits
        lines.append(f"{sample:<7} {record['untrimmed_na']:>+9.3f} {record['identity_uv']:>8.3f} "
                     f"{record['trim_code']:>+4.0f} {record['code_plain']:>8.4f} {record['code_correction']:>+8.4f} "
                     f"{record['code_mean']:>8.4f} {record['offset_pct']:>+8.4f} {record['late_changes']:>4.0f} "
                     f"{'met' if fits else 'missed':>6} {record['netlist']:>12}  {record['cpu_s']:.0f} CPU-s")
    done = [record for record in records.values() if "failure" not in record]
    lines += ["", f"{met} of {SAMPLES} samples within {LIMIT_PCT}% FS"]
    if done:
        worst = max(done, key=lambda record: abs(record["offset_pct"]))
        lines.append(f"worst trimmed offset {worst['offset_pct']:+.4f}% FS")
    total = sum(record.get("cpu_s", 0) for record in records.values())
    lines.append(f"total {total:.0f} CPU-s" + (f", {wall:.0f} s wall" if wall is not None else ""))
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=SAMPLES)
    parser.add_argument("--report", action="store_true", help="rewrite the record from the finished runs")
    arguments = parser.parse_args()
    wall = None
    if not arguments.report:
        FOLDER.mkdir(parents=True, exist_ok=True)
        started = time.time()
        with open(FOLDER / "signoff.log", "w") as log:
            subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(SAMPLES), "-j",
                            str(arguments.jobs), "--out", str(FOLDER / "sim"), "-D", f"points={POINTS}"],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        wall = time.time() - started
    write_record(wall)
    print(RECORD.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
