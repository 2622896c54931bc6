#!/usr/bin/env python3
"""Overload, unit-current and maximum-stable-input runs to completion, recorded in runs/overload.txt"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
# verify.py and the scripts it imports import this file as overload: one module when it runs as a script, so
# that its exceptions are the ones caught here
if __name__ == "__main__":
    sys.modules["overload"] = sys.modules["__main__"]
import checkpoint  # noqa: E402
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import samples  # noqa: E402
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
    vod_low: float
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
    at_edges = np.interp(edges[:samples + 1], time_, vod)

    def unit(start, stop):
        return transfer.replica_unit(time_, transfer.vector(vectors, "i(vur)", "vur#branch"), edges[start], edges[stop],
                                     codes.unit_current(transfer.logged_integer(log, "iu_code", -8, 7)))

    return figures(stream, held, edges[:samples + 1], at_edges, cint, unit, settle, count, step_after, rose, fell,
                   doubles, float(np.max(vod)), float(np.min(vod[time_ >= release])), len(late))


def figures(stream, held, edges, at_edges, cint, unit, settle, count, step_after, rose, fell, doubles, vod_peak,
            vod_low, late):
    """The overload figures of a run's samples. unit(start, stop) gives the unit-cell replica's current over the
    samples start to stop, or raises MeasureError."""
    # The step falls inside sample step_after - 1, half a period after its launch edge; a run without a step
    # recovers from reset release.
    step_sample = step_after if step_after > 0 else 0
    recovered = cleared_for_good(held, step_sample)
    start, stop = settle, settle + count
    window = codes.measured_window(stream, settle, count)
    plain = float(window.mean())
    correction, note = 0.0, ""
    if recovered < 0 or recovered + FIT_GUARD > start or held[start:stop].any():
        note = "no correction: the override is set in or just before the window"
    else:
        try:
            current = unit(start, stop)
            first = recovered + FIT_GUARD
            steps = transfer.step_codes(at_edges, edges, cint, current)
            _, now, later, _ = codes.balance_point(stream[first:], steps[first:])
            delta = (at_edges[stop] - at_edges[start]) * cint / (2 * current * (edges[stop] - edges[start]) / count)
            correction = codes.lagged_correction(delta, now, later, stream[start - 1], stream[stop - 1], count)
        except codes.MeasureError as error:
            note = f"no correction: {error}"
    vod_step = float(at_edges[step_sample]) if step_after > 0 else float("nan")
    return Overload(step_sample, [int(flag) for flag in held], doubles, override_check(held, rose, fell), recovered,
                    (start, stop), plain, correction, plain + correction, note, vod_step, vod_peak, vod_low, late)


def table_measure(rows, settle, count, step_after, nominal):
    """measure()'s figures from the table of an overload run made in segments (scripts/samples.py, with its p0 and
    vod rows); nominal is the unit current of the run's unit-current code."""
    cint, edges, stream, held, instants = samples.sampled(rows)
    samples_ = len(stream)
    if samples_ < settle + count:
        raise codes.MeasureError(f"{samples_} samples after reset, where {settle + count} are needed")
    sums, toggles, late, _ = samples.interval_sums(rows, edges)
    extremes = [row for row in rows if row["kind"] == "vod"]
    if not extremes:
        raise samples.TableError("the table has no vod rows, so it is not an overload run's")
    # p0's edges from reset release to the first launch edge (interval 0), then in each sample
    rose, fell = np.zeros(samples_ + 1, bool), np.zeros(samples_ + 1, bool)
    covered = np.zeros(samples_ + 1)
    for row in rows:
        if row["kind"] == "p0" and row["index"] + 1 <= samples_:
            rose[row["index"] + 1] |= row["rise"] > 0
            fell[row["index"] + 1] |= row["fall"] > 0
            covered[row["index"] + 1] += row["stop"] - row["start"]
    gaps = np.flatnonzero(np.abs(covered[1:] - np.diff(edges)) > 1e-15)
    if len(gaps) or covered[0] <= 0:
        raise samples.TableError(f"the p0 rows do not cover {'interval ' + str(gaps[0]) if len(gaps) else 'release'}")
    doubles = int(np.max(np.sum(toggles >= 2, axis=0)))
    at_edges = np.array(sorted((row["index"], row["vod"]) for row in rows if row["kind"] == "edge"))[:, 1]

    def unit(start, stop):
        return transfer.checked_unit(float(sums["q_vur"][start:stop].sum() / (edges[stop] - edges[start])), nominal)

    return figures(stream, held, edges, at_edges, cint, unit, settle, count, step_after, rose, fell, doubles,
                   max(row["high"] for row in extremes), min(row["low"] for row in extremes), late)


# A run that stops on "timestep too small" goes on from a checkpoint at a quiet instant before its stop, at most
# this many times. The piece that stopped is run again to its stop with every named node saved, the node voltages
# at the quiet instant of its last whole clock interval are the checkpoint, and the next piece starts from them with
# the same options (scripts/checkpoint.py). The figures are measured on the pieces joined at the checkpoints.
MOST_CUTS = 3
RAW_NAMES = {"overload": "overload.raw", "transfer": "transfer.raw", "startup": "startup.raw"}


def stop_time(log):
    """The time at which a run stopped on a too small time step, or None."""
    found = re.findall(r"Timestep too small; time = (\S+?),", log, re.IGNORECASE)
    return float(found[-1]) if found else None


def deck_lines(case):
    """The run's own deck, its netlist included by its whole path."""
    text = (case / "run.sp").read_text()
    if ".include cells.spice" not in text:
        raise checkpoint.CheckpointError(f"{case / 'run.sp'} does not include cells.spice")
    return text.replace(".include cells.spice", f".include {case / 'cells.spice'}").splitlines()


def run_ngspice(folder, lines, userinit):
    """Run a deck in its own folder with signoff's start-up file from the folder userinit; returns (log, CPU-s)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(userinit)}
    started = time.time()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        _, _, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "job.json").write_text(json.dumps({"cpu_s": cpu, "wall_s": time.time() - started}))
    return (folder / "run.log").read_text(errors="replace"), cpu


def end_line(lines, raw_name):
    index = [number for number, line in enumerate(lines) if line.startswith(f"write {raw_name} ")]
    if len(index) != 1:
        raise checkpoint.CheckpointError(f"the deck writes {raw_name} {len(index)} times, where once was expected")
    return index[0]


def probe_names(folder, lines, userinit, raw_name):
    """Every named node of the circuit, from two time points with everything saved."""
    lines = [line for line in lines if not line.startswith(".save ")]
    lines[end_line(lines, raw_name)] = "write probe.raw"
    lines = [line.replace("stop after $&points", "stop after 2") for line in lines]
    lines.insert(lines.index(".control"), ".save all")
    log, _ = run_ngspice(folder, lines, userinit)
    if not (folder / "probe.raw").exists():
        raise checkpoint.CheckpointError(f"the node probe in {folder} wrote no raw file")
    return checkpoint.node_names(rawfile.read(folder / "probe.raw"))


def saving_lines(lines, names, raw_name):
    """The deck with every named node saved as well and the whole plot written to cut.raw."""
    lines = list(lines)
    lines[end_line(lines, raw_name)] = "write cut.raw"
    control = lines.index(".control")
    extra = [".save " + " ".join(f"v({name})" for name in names[first:first + 8]) for first in range(0, len(names), 8)]
    return lines[:control] + extra + lines[control:]


def clock_start(lines, tclk, release):
    """The first rising edge of the deck's clock source: the overload deck's starts at release, the transfer deck's
    at time 0."""
    source = next((line for line in lines if line.startswith("Vclk ")), "")
    for delay, start in (("{release+tclk/2}", release + tclk / 2), ("{tclk/2}", tclk / 2)):
        if f"pulse(0 {{vdd}} {delay} " in source:
            return start
    raise checkpoint.CheckpointError(f"unknown clock source '{source}'")


def whole_intervals(start, stop, first_edge, tclk):
    """The launch edges of the whole clock intervals of a piece from start to stop: a quiet window after the edge
    lies inside the piece and the piece runs past the end of the last window. The transfer deck's clock runs
    through reset, so some of its intervals lie in reset."""
    count = int(np.floor((stop - first_edge - checkpoint.END_FRACTION * tclk) / tclk)) + 1
    edges = [first_edge + index * tclk for index in range(max(count, 0))]
    return [edge for edge in edges if edge + checkpoint.WINDOWS[0][0] * tclk > start]


def quiet_checkpoint(vectors, start, vdd, names, first_edge, tclk, back=0):
    """(time, voltages) at the quiet instant of the last whole clock interval of a piece that stopped, or of the
    interval back intervals before it."""
    times = vectors["time"] + start
    edges = whole_intervals(times[0], times[-1], first_edge, tclk)
    if len(edges) <= back:
        raise checkpoint.CheckpointError(f"the piece from {start * 1e6:.4f} us stopped before {back + 1} whole clock "
                                         f"interval{'s' if back else ''}")
    chosen = checkpoint.quiet_index(times, vectors, edges[-1 - back], tclk, vdd)
    return float(times[chosen]), {name: float(vectors[f"v({name})"][chosen]) for name in names}


def continuation_lines(lines, start, voltages, tclk, first_edge, settings):
    """The deck changed to go on from node voltages at an absolute time: supply and reference at their final values,
    reset released (or, from a time in reset, released at its own time), the clock in the same phase, the input at
    its level at that time and the replica's charge source off. The start-up deck has neither an input source nor a
    replica. A time inside the supply ramp is refused."""
    text = "\n".join(lines)
    ramp = re.findall(r"(?im)^\.param\b.*\bramp=(\S+)", text)
    if ramp and start < checkpoint.spice_number(ramp[-1]):
        raise checkpoint.CheckpointError(f"a continuation from {start * 1e6:.4f} us would start inside the supply ramp")
    release = checkpoint.deck_timing(lines)[1]
    lines = [line for line in lines if not line.lower().startswith(".ic ")]
    lines = checkpoint.replace_line(lines, "Vdd ", "Vdd vdd 0 {vdd}")
    lines = checkpoint.replace_line(lines, "Iref ", "Iref vdd iref 1u")
    # clock_source counts the phase from a rising edge at half a period
    lines = checkpoint.replace_line(lines, "Vclk ", checkpoint.clock_source(start - first_edge + tclk / 2, tclk))
    if start < release:
        lines = checkpoint.replace_line(lines, "Vrst ", "Vrst rstsrc 0 pwl(0 0 {release-segment_start} 0 "
                                                        "{release-segment_start+200p} {vdd})")
    else:
        lines = checkpoint.replace_line(lines, "Vrst ", "Vrst rstsrc 0 {vdd}")
    if any(line.startswith("Iin ") for line in lines):
        offset = "+offset/2" if "offset" in " ".join(line for line in lines if line.startswith("Iin ")) else ""
        if settings.get("overdrive", 0) and start < settings["step_at"]:
            lines = checkpoint.replace_line(lines, "Iin ", "Iin inn inp pwl(0 {(level+overdrive)*1.625u" + offset +
                                            "} {step_at-segment_start} {(level+overdrive)*1.625u" + offset + "} "
                                            "{step_at-segment_start+1n} {level*1.625u" + offset + "})")
        else:
            lines = checkpoint.replace_line(lines, "Iin ", "Iin inn inp {level*1.625u" + offset + "}")
        lines = checkpoint.replace_line(lines, "Icref ", "Icref 0 cref 0")
    lines = checkpoint.replace_line(lines, ".tran ", ".tran 0.5n {tstop-segment_start} 0 {tmax}")
    names = sorted(voltages)
    ics = [".ic " + " ".join(f"v({name})={voltages[name]:.12e}" for name in names[first:first + 6])
           for first in range(0, len(names), 6)]
    end = len(lines) - 1 if lines[-1].strip().lower() == ".end" else len(lines)
    return lines[:end] + ics + [f".param segment_start={start!r}"] + lines[end:]


def pieces_file(out):
    return out / "pieces.json"


def resume(job, folder=None):
    """Go on with a job's stopped run from checkpoints, up to MOST_CUTS times; returns the pieces' record."""
    out = (FOLDER if folder is None else folder) / job.name
    case = verify.case_folder(out, job.bench)
    lines = deck_lines(case)
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", "\n".join(lines))[1])
    return continue_run(out, case, lines, vdd, RAW_NAMES[job.bench], job.settings, out / "sim" / "spice", job.name)


def continue_run(out, case, lines, vdd, raw_name, settings, userinit, name):
    """Go on with the stopped run of the deck lines at supply vdd, whose log is case/run.log, from checkpoints, up to
    MOST_CUTS times; the reruns, pieces and their record go in out, each run with the start-up file in userinit.
    Returns the pieces' record."""
    settings = dict(settings)
    tclk, release = checkpoint.deck_timing(lines)
    first_edge = clock_start(lines, tclk, release)
    step_after = settings.get("step_after", settings.get("settle", 10) - 12)
    settings["step_at"] = release + step_after * tclk
    record = json.loads(pieces_file(out).read_text()) if pieces_file(out).exists() else {"pieces": []}
    pieces = record["pieces"]
    cuts = record.setdefault("cuts", {})
    for index, piece in enumerate(pieces, 1):
        piece.setdefault("parent", index - 1)
        piece.setdefault("back", 0)
        if piece["back"] == 0:
            cuts.setdefault(str(index - 1), piece["cut"])
    names = None

    def trajectory(index):
        """(lines, start, log) of piece index; 0 is the run itself."""
        if index == 0:
            return lines, 0.0, (case / "run.log").read_text(errors="replace")
        folder = out / pieces[index - 1]["folder"]
        return ((folder / "deck.sp").read_text().splitlines(), pieces[index - 1]["start"],
                (folder / "run.log").read_text(errors="replace"))

    current = len(pieces)
    while True:
        _, piece_start, piece_log = trajectory(current)
        stopped = stop_time(piece_log)
        if stopped is None:
            break
        stop = piece_start + stopped
        if len(pieces) >= MOST_CUTS:
            record["failure"] = f"stopped again at {stop * 1e6:.4f} us after {MOST_CUTS} continuations"
            break
        if whole_intervals(piece_start, stop, first_edge, tclk):
            # a checkpoint in the last whole interval of the piece that stopped
            parent, back = current, 0
        elif current:
            # the piece stopped before a whole interval: one interval further back on the trajectory before it
            parent, back = pieces[current - 1]["parent"], pieces[current - 1]["back"] + 1
        else:
            record["failure"] = f"stopped at {stop * 1e6:.4f} us, before a whole clock interval after release"
            break
        names = names or probe_names(out / "probe", lines, userinit, raw_name)
        if str(parent) not in cuts:
            parent_lines, parent_start, _ = trajectory(parent)
            cut = f"cut{len(cuts) + 1}"
            print(f"continue: {name} stopped at {stop * 1e6:.4f} us; the piece from {parent_start * 1e6:.4f} us "
                  f"runs again with every node saved", file=sys.stderr)
            cut_log, cut_cpu = run_ngspice(out / cut, saving_lines(parent_lines, names, raw_name), userinit)
            cut_stop = stop_time(cut_log)
            if cut_stop is None:
                record["failure"] = (f"the piece from {parent_start * 1e6:.4f} us stopped, and its rerun with every "
                                     f"node saved did not")
                break
            cuts[str(parent)] = cut
            record.setdefault("cut_runs", {})[cut] = {"stop": parent_start + cut_stop, "cpu_s": cut_cpu}
        cut = cuts[str(parent)]
        parent_start = trajectory(parent)[1]
        vectors = rawfile.read(out / cut / "cut.raw")
        start, voltages = quiet_checkpoint(vectors, parent_start, vdd, names, first_edge, tclk, back)
        piece = {"folder": f"piece{len(pieces) + 1}", "cut": cut, "parent": parent, "back": back, "start": start,
                 "stop": stop}
        print(f"continue: {name} goes on from {start * 1e6:.4f} us", file=sys.stderr)
        _, cpu = run_ngspice(out / piece["folder"],
                             continuation_lines(lines, start, voltages, tclk, first_edge, settings), userinit)
        piece["cpu_s"] = cpu
        pieces.append(piece)
        current = len(pieces)
        pieces_file(out).write_text(json.dumps(record, indent=1))
    pieces_file(out).write_text(json.dumps(record, indent=1))
    return record


def stopped_run(job, folder=None):
    """Whether a finished job's run stopped on a too small time step."""
    try:
        case = verify.case_folder((FOLDER if folder is None else folder) / job.name, job.bench)
    except verify.VerifyError:
        return False
    return stop_time((case / "run.log").read_text(errors="replace")) is not None if (case / "run.log").exists() else False


def resume_logged(job, folder=None):
    """resume(), with its failure as text, so that one run's trouble does not stop the others."""
    try:
        record = resume(job, folder)
    except (verify.VerifyError, checkpoint.CheckpointError, codes.MeasureError, rawfile.RawError, OSError,
            ValueError, KeyError) as error:
        return f"could not go on: {error}"
    return record.get("failure") or f"{len(record['pieces'])} continuations"


def joined_case(job, out, case):
    """A folder holding the job's run's pieces joined at their checkpoints, with the last piece's log."""
    return joined_run(out, RAW_NAMES[job.bench])


def joined_run(out, raw_name):
    """A folder out/joined holding the pieces of a continued run joined at their checkpoints, with the last piece's
    log; returns (folder, the pieces' record)."""
    record = json.loads(pieces_file(out).read_text())
    if record.get("failure"):
        raise verify.VerifyError(record["failure"])
    last = out / record["pieces"][-1]["folder"] / "run.log"
    stopped = stop_time(last.read_text(errors="replace")) if last.exists() else None
    if stopped is not None:
        raise verify.VerifyError(f"piece {len(record['pieces'])} stopped at "
                                 f"{(record['pieces'][-1]['start'] + stopped) * 1e6:.4f} us and has not gone on")
    pieces = record["pieces"]
    # the chain of pieces that the last one continues, each up to the next one's checkpoint, from the rerun with
    # every node saved from which that checkpoint was taken
    chain = [len(pieces)]
    while chain[-1]:
        chain.append(pieces[chain[-1] - 1].get("parent", chain[-1] - 1))
    chain.reverse()
    parts = []
    for position, index in enumerate(chain):
        start = pieces[index - 1]["start"] if index else 0.0
        if position + 1 < len(chain):
            source = out / pieces[chain[position + 1] - 1]["cut"] / "cut.raw"
        else:
            source = out / pieces[index - 1]["folder"] / raw_name
        parts.append((start, rawfile.read(source)))
    names = [name for name in parts[-1][1]]
    joined = {name: [] for name in names}
    for number, (start, vectors) in enumerate(parts):
        times = vectors["time"] + start
        keep = times < parts[number + 1][0] if number + 1 < len(parts) else np.ones(len(times), bool)
        for name in names:
            joined[name].append(times[keep] if name == "time" else vectors[name][keep])
    folder = out / "joined"
    folder.mkdir(exist_ok=True)
    rawfile.write(folder / raw_name, {name: np.concatenate(values) for name, values in joined.items()})
    (folder / "run.log").write_text((out / record["pieces"][-1]["folder"] / "run.log").read_text(errors="replace"))
    return folder, record


def continued_cost(out, pieces):
    """(CPU-s, s wall) of a run's continuations: each piece and each rerun with every node saved."""
    cpu = sum(piece["cpu_s"] + piece.get("cut_cpu_s", 0) for piece in pieces["pieces"])
    cpu += sum(cut["cpu_s"] for cut in pieces.get("cut_runs", {}).values())
    folders = {piece["folder"] for piece in pieces["pieces"]} | {piece["cut"] for piece in pieces["pieces"]}
    folders |= set(pieces.get("cut_runs", {}))
    wall = 0.0
    for name in sorted(folders):
        status = out / name / "job.json"
        if not status.exists():
            raise verify.VerifyError(f"{status} is missing: the piece or rerun {name} did not finish")
        wall += json.loads(status.read_text())["wall_s"]
    return cpu, wall


def continued_case(job, out, case, stopped, record):
    """The folder to measure a run in: its own case, or its pieces joined if it stopped and went on from
    checkpoints, whose pieces and cost are added to the record. A stop with no continuation fails."""
    if not stopped:
        return case
    if not pieces_file(out).exists():
        raise verify.VerifyError(f"ngspice stopped: {stopped[0].strip()}")
    measured, pieces = joined_case(job, out, case)
    record["pieces"] = pieces["pieces"]
    record["cut_runs"] = pieces.get("cut_runs", {})
    cpu, wall = continued_cost(out, pieces)
    record["cpu_s"] += cpu
    record["wall_s"] += wall
    return measured


def job_record(job):
    """The figures, hashes and cost of one finished job, or its failure."""
    out = FOLDER / job.name
    record = {"name": job.name, "bench": job.bench, "corner": job.corner} | job.settings
    status = out / "job.json"
    if not status.exists():
        # a run made in segments by make overload_runs, measured from its table in runs/overload/
        import overload_runs
        segmented = overload_runs.recorded(job) if job.bench == "overload" and not out.exists() else None
        if segmented is not None:
            return record | segmented
        return record | {"failure": "not finished" if out.exists() else "not run"}
    record |= json.loads(status.read_text())
    try:
        case = verify.case_folder(out, job.bench)
        run_log = (case / "run.log").read_text(errors="replace") if (case / "run.log").exists() else ""
        stopped = re.search(r"(?m)^.*timestep too small.*$", run_log, re.IGNORECASE)
        measured = continued_case(job, out, case, stopped, record)
        if job.bench in ("stable_input", "model"):
            record |= verify.printed(out, job)
            record["header"], record["netlist"] = verify.circuit_hashes(sorted(case.glob("*/deck.sp"))[0])
            return record
        record["header"], record["netlist"] = verify.circuit_hashes(case / "run.sp")
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (case / "run.sp").read_text())[1])
        if job.bench == "overload":
            record |= measure(measured, vdd)._asdict()
        else:
            record |= transfer.measure(measured, vdd)._asdict()
            record["error_pct"] = codes.error_pct(record["mean"], record["level"])
    except (verify.VerifyError, checkpoint.CheckpointError, codes.MeasureError, rawfile.RawError, OSError, TypeError,
            ValueError, IndexError, KeyError) as error:
        record["failure"] = str(error)
    return record


def held_text(held):
    spans = runs_of(held)
    return ", ".join(f"{first}" if first == last else f"{first}-{last}" for first, last in spans) or "never"


CONTINUED = "## runs that stopped on \"timestep too small\" and went on from checkpoints"
CONTINUED_TEXT = ("each piece that stopped ran again to its stop with every named node saved; the node voltages at the "
                  "quiet instant of its last whole clock interval are the checkpoint, and the next piece starts there "
                  "under the same options, with reset released at its own time where the checkpoint lies in reset "
                  "(CPU time included above)")


def continuation_report(records):
    """The record's lines on the runs that went on from checkpoints, each piece with where it began."""
    continued = [record for record in records if record.get("pieces")]
    if not continued:
        return []
    lines = ["", CONTINUED, CONTINUED_TEXT]
    for record in continued:
        for number, piece in enumerate(record["pieces"], 1):
            again = piece.get("cut_stop") or record["cut_runs"].get(piece["cut"], {}).get("stop")
            parent = piece.get("parent", number - 1)
            lines.append(f"{record['name']}: piece {number} goes on from {piece['start'] * 1e6:.4f} us, the quiet "
                         f"instant {piece.get('back', 0)} interval(s) before the last whole one of the piece that "
                         f"{'the run' if not parent else 'piece ' + str(parent)} began, after a stop at "
                         f"{piece['stop'] * 1e6:.4f} us (its rerun with every node saved stopped at {again * 1e6:.4f} "
                         f"us); {piece['cpu_s']:.0f} CPU-s")
    return lines


def keep_earlier_rows(lines, earlier, missing):
    """The record's lines with the rows of each run that has no folder under build/overload taken from the earlier
    record and marked, as make verify keeps its own; with them, the run's override note and its continuation lines.
    Returns (lines, CPU-s of the kept rows)."""
    lines, kept_cpu = verify.keep_earlier_rows(lines, earlier, missing, folder="build/overload")
    _, written = verify.earlier_rows(earlier)
    notes, section = {}, None
    for line in earlier.splitlines():
        if line.startswith("## "):
            section = line
        elif section and line.split(" ", 1)[0].rstrip(":") in missing and line.split(" ", 1)[0].endswith(":"):
            row = line if verify.KEPT.search(line) else f"{line}  [kept from the record of {written}]"
            notes.setdefault(section, []).append(row)
    for section, rows in notes.items():
        if section not in lines:
            if section != CONTINUED:
                continue
            lines += ["", section, CONTINUED_TEXT]
        at = lines.index(section) + 1
        while at < len(lines) and not lines[at].startswith("## "):
            at += 1
        while lines[at - 1] == "":
            at -= 1
        lines[at:at] = rows
    return lines, kept_cpu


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
              f"{'correct':>7} {'mean':>7} {'ideal':>6} {'double':>6} {'late':>4} {'vod_step':>8} {'vod_peak':>8} {'vod_low':>8} "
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
                     f"{record['vod_peak'] * 1e3:>8.1f} {record['vod_low'] * 1e3:>8.1f} {record['netlist']:>12}  {cost(record)}")
        notes.append(f"{record['name']}: override set in samples {held_text(record['held'])}, {record['designed']}"
                     + (f"; {record['correction_note']}" if record["correction_note"] else "")
                     + (f"; made in {record['segments']} segments by make overload_runs, measured from "
                        f"runs/overload/{record['name']}.samples" if "segments" in record else ""))
    lines += ["", "recover: samples after the step (or after release) until the override stays clear; -1 if it never does",
              "double: samples in which a phase toggled twice; vop - von in mV at the step's launch edge, and its highest and "
              "lowest after release", ""]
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
            lines += ["", f"## the model at {record['corner']}, the unit-current ends",
                      f"u = -8, 0 and +7 FAILED: {record['failure']} ({cost(record)})"]
            continue
        lines += ["", f"## the model at {record['corner']}, the unit-current ends",
                  f"u = -8: lambda {record['lambda_um8']:.3f}, SNDR {record['sndr_um8_db']:.2f} dB; "
                  f"u = 0: lambda {record['lambda']:.3f}, SNDR {record['sndr_db']:.2f} dB; "
                  f"u = +7: lambda {record['lambda_up7']:.3f}, SNDR {record['sndr_up7_db']:.2f} dB "
                  f"(netlist {record['netlist']}, {cost(record)})"]
    lines += continuation_report(records)
    earlier = RECORD.read_text() if RECORD.exists() else ""
    lines, kept_cpu = keep_earlier_rows(lines, earlier, {record["name"] for record in records
                                                         if record.get("failure") == "not run"})
    total = sum(record.get("cpu_s", 0) for record in records) + kept_cpu
    lines += ["", f"total {total:.0f} CPU-s" + (", kept rows included" if kept_cpu else "")]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--report", action="store_true", help="rewrite the record from the finished runs")
    parser.add_argument("--only", nargs="*", help="run only these jobs")
    parser.add_argument("--resume", nargs="*", help="only go on with these stopped runs from checkpoints")
    arguments = parser.parse_args()
    selected = jobs()
    if arguments.report:
        write_record(selected)
        return 0
    chosen = [job for job in selected if not arguments.only or job.name in arguments.only]
    if arguments.resume is None:
        print(f"overload: {len(chosen)} runs, {arguments.jobs} at a time", file=sys.stderr)
        verify.run_jobs(chosen, arguments.jobs, folder=FOLDER, done=lambda: write_record(jobs()), words=command)
        stopped = [job for job in chosen if job.bench in RAW_NAMES and stopped_run(job)]
    else:
        stopped = [job for job in selected if job.name in arguments.resume]
    # the runs that stopped go on from checkpoints, side by side
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for job, result in zip(stopped, pool.map(resume_logged, stopped)):
            print(f"overload: {job.name}: {result}", file=sys.stderr)
            write_record(selected)
    write_record(selected)
    print(RECORD.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
