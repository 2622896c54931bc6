#!/usr/bin/env python3
"""Overload, unit-current and maximum-stable-input runs to completion, recorded in runs/overload.txt"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import transfer  # noqa: E402
import verify  # noqa: E402

ROOT = modulator.ROOT
CONFIG = "signoff/long/madder.toml"
POINTS = 999999
FOLDER = ROOT / "build" / "overload"
RECORD = ROOT / "runs" / "overload.txt"

MODEL_CORNERS = ["tt", "ss_cold", "ff_hot"]
# The two ends of the ring's Hz/A spread.
KRO_ENDS = ["ss_cold", "ff_hot"]
# Power-up at +0.9 FS: 14 samples to settle after reset release and 16 measured.
POWERUP = {"level": 0.9, "overdrive": 0, "step_after": 0, "settle": 14, "samples": 16}
# +1.2 FS from power-up for 14 samples after release, which takes the ring past fs/2 and sets the override, then
# +0.9 FS for 16 samples to recover and 16 measured.
STEP = {"level": 0.9, "overdrive": 0.3, "step_after": 14, "settle": 30, "samples": 16}
# the ends of the unit-current adjustment at zero input, on the transfer deck's own window
UNIT_ENDS = {-8: {"iu3": 1}, 7: {"iu0": 1, "iu1": 1, "iu2": 1}}
# One step of the model's grid below its maximum stable input at tt (0.93 FS, make overload's stable_input run),
# with 10 settling samples and 32 measured.
STABLE_CHECK = {"level": 0.92, "settle": 10, "samples": 32}


class Job(NamedTuple):
    name: str
    bench: str
    corner: str
    settings: dict


def jobs():
    """Every run, the longest first."""
    listed = [Job(f"step_{corner}", "overload", corner, STEP) for corner in KRO_ENDS]
    listed += [Job(f"powerup_{corner}", "overload", corner, POWERUP) for corner in KRO_ENDS]
    listed += [Job(f"unit_ff_hot_{code:+d}", "transfer", "ff_hot", {"level": 0} | pins)
               for code, pins in UNIT_ENDS.items()]
    listed += [Job(f"stable_tt_{STABLE_CHECK['level']:+.2f}", "transfer", "tt", STABLE_CHECK)]
    # the model: the maximum stable input at each corner, and the loop coefficient and SNDR at the unit-current ends
    listed += [Job(f"model_stable_{corner}", "stable_input", corner, {}) for corner in MODEL_CORNERS]
    listed += [Job("model_ff_hot", "model", "ff_hot", {})]
    return listed


def command(job, out):
    words = ["signoff", "sim", CONFIG, job.bench, "--corner", job.corner, "-j", "1", "--out", str(out)]
    if job.bench in ("overload", "transfer"):
        for name, value in (job.settings | {"points": POINTS}).items():
            words += ["--at", f"{name}={value}"]
    return words


# The override during a sample answers the edges of p0 two samples before: the two toggle flip-flops are sampled
# at each launch edge, their change over a sample is known at the next, and the override flip-flop takes it there.
# A lag of one is tried too, so that the record says which one the circuit follows.
OVERRIDE_LAGS = (2, 1)
# The balance fit for the charge correction starts this many samples after the override has cleared for good.
FIT_GUARD = 2


class Overload(NamedTuple):
    step_sample: int
    held: list
    doubles: int
    designed: str
    recovered: int
    window: tuple
    plain: float
    correction: float
    mean: float
    correction_note: str
    vod_step: float
    vod_peak: float
    late_changes: int


def runs_of(flags):
    """(first, last) of each run of set flags."""
    found, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            found.append((start, index - 1))
            start = None
    return found


def p0_edges(time, p0, vdd, bounds):
    """(rose, fell) of p0 in each interval between bounds: reset release, then the launch edges."""
    rising, _ = np.histogram(codes.crossings(time, p0, vdd / 2, +1), bins=bounds)
    falling, _ = np.histogram(codes.crossings(time, p0, vdd / 2, -1), bins=bounds)
    return rising > 0, falling > 0


def designed_override(rose, fell, count, lag):
    """The override of each sample as the readout is designed.

    rose and fell hold p0's edges from reset release to the first launch edge and then in each sample. Reset sets
    the override and clears the counters; after it the override is set after an interval in which p0 both rose and
    fell, held while p0 shows an edge in an interval, and cleared after an interval in which it shows none. The
    override of sample j answers interval j + 1 - lag, and an interval before release shows no edge.
    """
    held, state = np.zeros(count, bool), True
    for index in range(count):
        source = index + 1 - lag
        edge_up, edge_down = (bool(rose[source]), bool(fell[source])) if source >= 0 else (False, False)
        state = (edge_up and edge_down) or (state and (edge_up or edge_down))
        held[index] = state
    return held


def override_check(held, rose, fell):
    """'as designed' with the lag that the circuit follows, or the first sample in which it differs from both."""
    first_wrong = []
    for lag in OVERRIDE_LAGS:
        expected = designed_override(rose, fell, len(held), lag)
        wrong = np.flatnonzero(expected != np.asarray(held, bool))
        if not len(wrong):
            return f"as designed, with a lag of {lag} sample{'s' if lag > 1 else ''}"
        first_wrong.append(f"sample {wrong[0]} at a lag of {lag}")
    return "differs from its design: " + ", ".join(first_wrong)


def cleared_for_good(held, start):
    """The first sample at or after start from which the override stays clear to the end, or -1."""
    set_after = np.flatnonzero(held[start:])
    first = start + set_after[-1] + 1 if len(set_after) else start
    return int(first) if first < len(held) else -1


def measure(folder, vdd, raw_name="overload.raw"):
    """The override, the recovery and the mean code of an overload run."""
    log = (folder / "run.log").read_text(errors="replace")
    level = transfer.logged_value(log, "input_level")
    settle = transfer.logged_integer(log, "settle_samples", 1)
    count = transfer.logged_integer(log, "measured_samples", 1)
    step_after = transfer.logged_integer(log, "step_after_samples", 0)
    vectors = rawfile.read(folder / raw_name)
    time_ = vectors["time"]
    transfer.check_complete(log, time_)
    cint = transfer.replica_capacitance(time_, transfer.vector(vectors, "cref"))
    release = transfer.release_time(time_, transfer.vector(vectors, "rst_n"), vdd)
    edges = codes.launch_edges(time_, transfer.vector(vectors, "clk"), vdd, after=release)
    marks = [transfer.vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]
    override = transfer.vector(vectors, "xdut.xread.override")
    vod = transfer.vector(vectors, "xdut.vop") - transfer.vector(vectors, "xdut.von")
    phases = [transfer.vector(vectors, f"xdut.p{index}") for index in range(transfer.PHASES)]

    late = codes.late_changes(time_, marks + [override], edges, vdd)
    stream = codes.sample_codes(time_, marks, vdd, edges)
    samples = len(stream)
    if samples < settle + count:
        raise codes.MeasureError(f"{samples} samples after reset, where {settle + count} are needed")
    instants = codes.sample_instants(edges)
    held = np.interp(instants, time_, override) > vdd / 2
    rose, fell = p0_edges(time_, phases[0], vdd, np.concatenate(([release], edges[:samples + 1])))
    doubles = 0
    for phase in phases:
        counts, _ = np.histogram(codes.crossings(time_, phase, vdd / 2), bins=edges[:samples + 1])
        doubles = max(doubles, int(np.sum(counts >= 2)))

    # The step falls inside sample step_after - 1, half a period after its launch edge; a run without a step
    # recovers from reset release.
    step_sample = step_after if step_after > 0 else 0
    recovered = cleared_for_good(held, step_sample)
    start, stop = settle, settle + count
    window = codes.measured_window(stream, settle, count)
    plain = float(window.mean())
    at_edges = np.interp(edges[:samples + 1], time_, vod)
    correction, note = 0.0, ""
    if recovered < 0 or recovered + FIT_GUARD > start or held[start:stop].any():
        note = "no correction: the override is set in or just before the window"
    else:
        try:
            unit = transfer.replica_unit(time_, transfer.vector(vectors, "i(vur)", "vur#branch"), edges[start],
                                         edges[stop], codes.unit_current(transfer.logged_integer(log, "iu_code", -8, 7)))
            first = recovered + FIT_GUARD
            steps = transfer.step_codes(at_edges, edges[:samples + 1], cint, unit)
            _, now, later, _ = codes.balance_point(stream[first:], steps[first:])
            delta = (at_edges[stop] - at_edges[start]) * cint / (2 * unit * (edges[stop] - edges[start]) / count)
            correction = codes.lagged_correction(delta, now, later, stream[start - 1], stream[stop - 1], count)
        except codes.MeasureError as error:
            note = f"no correction: {error}"
    vod_step = float(at_edges[step_sample]) if step_after > 0 else float("nan")
    return Overload(step_sample, [int(flag) for flag in held], doubles, override_check(held, rose, fell), recovered,
                    (start, stop), plain, correction, plain + correction, note, vod_step, float(np.max(vod)),
                    len(late))


def job_record(job):
    """The figures, hashes and cost of one finished job, or its failure."""
    out = FOLDER / job.name
    record = {"name": job.name, "bench": job.bench, "corner": job.corner} | job.settings
    status = out / "job.json"
    if not status.exists():
        return record | {"failure": "not finished" if out.exists() else "not run"}
    record |= json.loads(status.read_text())
    try:
        case = verify.case_folder(out, job.bench)
        run_log = (case / "run.log").read_text(errors="replace") if (case / "run.log").exists() else ""
        stopped = re.search(r"(?m)^.*timestep too small.*$", run_log, re.IGNORECASE)
        if stopped:
            raise verify.VerifyError(f"ngspice stopped: {stopped[0].strip()}")
        if job.bench in ("stable_input", "model"):
            record |= verify.printed(out, job)
            record["header"], record["netlist"] = verify.circuit_hashes(sorted(case.glob("*/deck.sp"))[0])
            return record
        record["header"], record["netlist"] = verify.circuit_hashes(case / "run.sp")
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (case / "run.sp").read_text())[1])
        if job.bench == "overload":
            record |= measure(case, vdd)._asdict()
        else:
            record |= transfer.measure(case, vdd)._asdict()
            record["error_pct"] = codes.error_pct(record["mean"], record["level"])
    except (verify.VerifyError, codes.MeasureError, rawfile.RawError, OSError, TypeError, ValueError,
            IndexError) as error:
        record["failure"] = str(error)
    return record


def held_text(held):
    spans = runs_of(held)
    return ", ".join(f"{first}" if first == last else f"{first}-{last}" for first, last in spans) or "never"


def write_record(selected):
    records = [job_record(job) for job in selected]
    lines = ["# Overload, unit-current and maximum-stable-input runs to completion, written by scripts/overload.py "
             "(make overload)",
             f"# {CONFIG}: DAC array extracted, other blocks schematic, the configuration's option set",
             "# every figure is measured by the present scripts from the run's folder under build/overload",
             f"# written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}", ""]
    hashes = sorted({record["netlist"] for record in records if "netlist" in record})
    lines += [f"netlist hashes: {', '.join(hashes) or 'none'}", ""]

    def cost(record):
        return f"{record['cpu_s']:.0f} CPU-s, {record['wall_s']:.0f} s wall" if "cpu_s" in record else "not run"

    lines += ["## power-up and the step, samples counted from reset release",
              f"{'run':<18} {'corner':<8} {'input':>11} {'step':>4} {'recover':>7} {'window':>7} {'plain':>7} "
              f"{'correct':>7} {'mean':>7} {'ideal':>6} {'double':>6} {'late':>4} {'vod_step':>8} {'vod_peak':>8} "
              f"{'netlist':>12}  cost"]
    notes = []
    for record in records:
        if record["bench"] != "overload":
            continue
        if "failure" in record:
            lines.append(f"{record['name']:<18} {record['corner']:<8} FAILED: {record['failure']} ({cost(record)})")
            continue
        before = record["level"] + record["overdrive"]
        inputs = f"{before:+.1f}" + (f">{record['level']:+.1f}" if record["step_after"] else "")
        recovered = record["recovered"] - record["step_sample"] if record["recovered"] >= 0 else -1
        lines.append(f"{record['name']:<18} {record['corner']:<8} {inputs:>11} {record['step_sample']:>4d} "
                     f"{recovered:>7d} {record['window'][0]:>3d}-{record['window'][1] - 1:<3d} {record['plain']:>7.4f} "
                     f"{record['correction']:>+7.4f} {record['mean']:>7.4f} {codes.ideal_code(record['level']):>6.3f} "
                     f"{record['doubles']:>6d} {record['late_changes']:>4d} {record['vod_step'] * 1e3:>8.1f} "
                     f"{record['vod_peak'] * 1e3:>8.1f} {record['netlist']:>12}  {cost(record)}")
        notes.append(f"{record['name']}: override set in samples {held_text(record['held'])}, {record['designed']}"
                     + (f"; {record['correction_note']}" if record["correction_note"] else ""))
    lines += ["", "recover: samples after the step (or after release) until the override stays clear; -1 if it never does",
              "double: samples in which a phase toggled twice; vod in mV at the step's launch edge and at its peak", ""]
    lines += notes

    lines += ["", "## unit-current ends and the maximum stable input, transfer deck",
              f"{'run':<18} {'corner':<8} {'level':>6} {'u':>3} {'plain':>8} {'correct':>8} {'mean':>8} {'error%':>7} "
              f"{'toggles':>7} {'unit_nA':>7} {'late':>4} {'netlist':>12}  cost"]
    for record in records:
        if record["bench"] != "transfer":
            continue
        if "failure" in record:
            lines.append(f"{record['name']:<18} {record['corner']:<8} FAILED: {record['failure']} ({cost(record)})")
            continue
        unit = record.get("iu0", 0) + 2 * record.get("iu1", 0) + 4 * record.get("iu2", 0) - 8 * record.get("iu3", 0)
        lines.append(f"{record['name']:<18} {record['corner']:<8} {record['level']:>+6.2f} {unit:>+3d} "
                     f"{record['plain']:>8.4f} {record['correction']:>+8.4f} {record['mean']:>8.4f} "
                     f"{record['error_pct']:>7.3f} {record['toggles']:>7d} {record['unit'] * 1e9:>7.2f} "
                     f"{record['late_changes']:>4d} {record['netlist']:>12}  {cost(record)}")
    lines += ["", "## the model: maximum stable input, and the override above it",
              f"{'corner':<8} {'stable_FS':>9} {'override share and mean code at +0.9, +1.0, +1.2 FS':>54} "
              f"{'netlist':>12}  cost"]
    for record in records:
        if record["bench"] != "stable_input":
            continue
        if "failure" in record:
            lines.append(f"{record['corner']:<8} FAILED: {record['failure']} ({cost(record)})")
            continue
        above = "   ".join(f"{record[f'override_share_{name}']:.3f} {record[f'code_mean_{name}']:7.4f}"
                           for name in ("0p9", "1p0", "1p2"))
        lines.append(f"{record['corner']:<8} {record['max_stable_fs']:>+9.2f} {above:>54} {record['netlist']:>12}  "
                     f"{cost(record)}")
    lines += ["stable_FS: the highest level of a 0.01 FS grid up to which no phase toggles twice in 256 samples "
              "after 1024"]
    for record in records:
        if record["bench"] != "model":
            continue
        if "failure" in record:
            lines += ["", f"model at {record['corner']}: FAILED: {record['failure']} ({cost(record)})"]
            continue
        lines += ["", f"## the model at {record['corner']}, the unit-current ends",
                  f"u = -8: lambda {record['lambda_um8']:.3f}, SNDR {record['sndr_um8_db']:.2f} dB; "
                  f"u = 0: lambda {record['lambda']:.3f}, SNDR {record['sndr_db']:.2f} dB; "
                  f"u = +7: lambda {record['lambda_up7']:.3f}, SNDR {record['sndr_up7_db']:.2f} dB "
                  f"(netlist {record['netlist']}, {cost(record)})"]
    total = sum(record.get("cpu_s", 0) for record in records)
    lines += ["", f"total {total:.0f} CPU-s"]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--report", action="store_true", help="rewrite the record from the finished runs")
    parser.add_argument("--only", nargs="*", help="run only these jobs")
    arguments = parser.parse_args()
    selected = jobs()
    if arguments.report:
        write_record(selected)
        return 0
    chosen = [job for job in selected if not arguments.only or job.name in arguments.only]
    print(f"overload: {len(chosen)} runs, {arguments.jobs} at a time", file=sys.stderr)
    verify.run_jobs(chosen, arguments.jobs, folder=FOLDER, done=lambda: write_record(jobs()), words=command)
    write_record(selected)
    print(RECORD.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
