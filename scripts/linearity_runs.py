#!/usr/bin/env python3
"""make linearity: the five linearity levels run to completion, each in segments continued from checkpoints

Each level is one transfer run of 10 settling and 128 measured samples at tt, under the configuration's option set.
It runs in segments of SEGMENT_SAMPLES samples; after each segment the node voltages at a quiet instant of its last
clock interval are written to runs/linearity/ with the netlist hash, and the next segment starts from them
(scripts/checkpoint.py). A later invocation goes on from the last checkpoint whose hashes match the present circuit;
a checkpoint of another circuit is void and its level starts again from power-up. The segments' raw files stay in
build/linearity/. The first two segments of the -0.4 FS level are also run in one piece, to check the continuation.
"""

import json
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import checkpoint  # noqa: E402
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import samples  # noqa: E402
import verify  # noqa: E402

ROOT = modulator.ROOT
LEVELS = [0.4, 0.2, 0.0, -0.2, -0.4]  # the most expensive first
SETTLE = 10
SAMPLES = codes.MEASURED_SAMPLES
SEGMENT_SAMPLES = 8
# After a stop the segment is tried again from the same checkpoint with these maximum steps in turn, each tighter
# than the configuration's 8 ns; a level stops for good when the last of them stops too.
STEP = "8n"
RETRIES = ["7.9n", "4n"]
CHECK_LEVEL = -0.4
CHECK_SEGMENTS = 2
RECORD = ROOT / "runs" / "linearity"
FOLDER = ROOT / "build" / "linearity"
REPORT = ROOT / "runs" / "linearity.txt"
GENERATOR = "scripts/linearity_runs.py (make linearity)"
TABLE_GENERATOR = "scripts/linearity_runs.py (make linearity) and scripts/linearity_report.py"
# the linearity row is held at tt, 1.2 V
VDD = 1.2


class RunsError(Exception):
    pass


CHECK_PREFIX = "continuation check at "


def recorded_check(path, hashes):
    """The continuation check line of the report at path if that report is of the same netlists, or None.

    The check's raw files stay in the build folder of the invocation that ran it, so a later report carries its line
    over from the report before it, as long as every level still runs the netlist that the check ran.
    """
    if not path.exists():
        return None
    text = path.read_text(errors="replace")
    found = [line for line in text.splitlines() if line.startswith(CHECK_PREFIX)]
    netlists = [line for line in text.splitlines() if line.startswith("netlist hashes: ")]
    if len(found) != 1 or len(netlists) != 1 or not hashes:
        return None
    return found[0] if netlists[0] == f"netlist hashes: {', '.join(hashes)}" else None


def level_name(level):
    return f"level{level:+.1f}"


def next_step(tmax):
    """The maximum step of the next try after a stop with tmax, or None after the last."""
    order = [STEP] + RETRIES
    position = order.index(tmax) if tmax in order else len(order)
    return order[position + 1] if position + 1 < len(order) else None


def segment_folder(name, number, tmax):
    """Where a segment ran with a maximum step; the first retry's folder keeps its older name."""
    suffix = "" if tmax in (None, STEP) else "_retry" if tmax == RETRIES[0] else f"_tmax{tmax}"
    return FOLDER / name / f"segment{number:02d}{suffix}"


def read_segments(path):
    """The finished segments of a level, as dicts, from its segments file."""
    if not path.exists():
        return []
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        rows.append(dict(field.split("=", 1) for field in line.split()))
    return rows


def taken(rows):
    """The segments that a level goes on from: finished, or complete at the run's end."""
    return [row for row in rows if row["status"] in ("finished", "complete")]


def append_segment(path, fields, comments):
    if not path.exists():
        path.write_text("".join(f"# {comment}\n" for comment in comments))
    with open(path, "a") as stream:
        stream.write(" ".join(f"{key}={value}" for key, value in fields.items()) + "\n")


def segment_start(folder):
    """The absolute start time that a segment's deck was given, exactly as written."""
    found = re.findall(r"(?m)^\.param segment_start=(\S+)$", (folder / "deck.sp").read_text())
    if len(found) != 1:
        raise RunsError(f"{folder}/deck.sp sets segment_start {len(found)} times")
    return float(found[0])


def segment_vectors(folder, stop=None):
    """A segment's vectors on absolute time, cut at stop (the next segment's start) where given."""
    vectors = rawfile.read(folder / "segment.raw")
    vectors["time"] = vectors["time"] + segment_start(folder)
    if stop is not None:
        keep = vectors["time"] <= stop
        if not keep.any() or vectors["time"][keep][-1] != stop:
            raise RunsError(f"{folder} has no time point at {stop!r} s, where the next segment started")
        vectors = {name: wave[keep] for name, wave in vectors.items()}
    return vectors


def update_table(name, rows_finished, checkpoint_time, run=None):
    """Add the rows of every finished segment that the run's table lacks; returns the table's rows. run is the
    Level (or other segmented run) whose folders, supply and table these are; by default the linearity level."""
    record = run.record if run is not None else RECORD
    folder_of = run.folder if run is not None else (lambda number, tmax: segment_folder(name, number, tmax))
    vdd, kind = (run.vdd, run.table_kind) if run is not None else (VDD, {})
    path = record / f"{name}.samples"
    rows = samples.read_table(path) if path.exists() else []
    have = {row["segment"] for row in rows}
    added = False
    for position, row in enumerate(rows_finished):
        number = int(row["segment"])
        if number in have:
            continue
        folder = folder_of(number, row["tmax"])
        if not (folder / "segment.raw").exists():
            raise RunsError(f"{name}: segment {number} has no rows and its raw file is gone from {folder}")
        if row["status"] == "complete":
            stop = None
        elif position + 1 < len(rows_finished):
            following = rows_finished[position + 1]
            stop = segment_start(folder_of(int(following["segment"]), following["tmax"]))
        else:
            stop = checkpoint_time
        earlier = samples.edge_times(rows)
        release = next((found["release"] for found in rows if found["kind"] == "run"), None)
        rows += samples.tabulate(segment_vectors(folder, stop), number, vdd, earlier, release, **kind)
        added = True
    if added:
        title = run.table_title() if run is not None else f"the linearity run at {name[5:]} FS"
        generator = run.table_generator if run is not None else TABLE_GENERATOR
        owner = "run" if run is not None and type(run) is not Level else "level"
        lines = [f"# sampled records of {title}, one segment after another; "
                 f"generated by {generator} from the segments' raw files", f"# netlist: see the {owner}'s segments file"]
        path.write_text("\n".join(lines + [samples.format_row(found) for found in rows]) + "\n")
    return rows


class Level:
    """One level's run: where it stands and its next segment. A subclass runs another deck in segments the same
    way (scripts/overload_runs.py)."""

    generator = GENERATOR
    table_generator = TABLE_GENERATOR
    table_kind = {}
    raw = "transfer.raw"

    def __init__(self, level, context):
        self.level, self.context = level, context
        self.name = self.run_name()
        self.record = self.record_folder()
        self.vdd = context.get("vdd", VDD)
        self.checkpoint = self.record / f"{self.name}.checkpoint"
        self.segments = self.record / f"{self.name}.segments"
        self.table = self.record / f"{self.name}.samples"
        rows = read_segments(self.segments)
        if rows and (rows[0].get("netlist") != context["netlist"] or rows[0].get("header") != context["header"]):
            # the sampled table too, or its rows of the other circuit would stand for the new segments of the same
            # numbers
            print(f"{self.name}: the recorded segments are of another circuit and are void", file=sys.stderr)
            self.segments.unlink()
            self.checkpoint.unlink(missing_ok=True)
            self.table.unlink(missing_ok=True)
            rows = []
        self.rows = taken(rows)
        # a segment that stopped is tried again with the next maximum step, while one is left
        last = rows[-1] if rows else {}
        self.retry = next_step(last["tmax"]) if last.get("status") in ("stopped", "failed") else None
        self.done = last.get("status") == "complete" or (last.get("status") in ("stopped", "failed")
                                                         and self.retry is None)
        if last.get("status") == "failed" and self.retry is None:
            number = int(last["segment"])
            self.cut_before_stop(number, segment_start(self.folder(number, STEP)))

    def run_name(self):
        return level_name(self.level)

    def record_folder(self):
        return RECORD

    def folder(self, number, tmax):
        return segment_folder(self.name, number, tmax)

    def total_samples(self):
        return SETTLE + SAMPLES

    def table_title(self):
        return f"the linearity run at {self.level:+.1f} FS"

    def checkpoint_comments(self):
        return [f"level: {self.level:+.1f}"]

    def segments_comment(self):
        return (f"linearity run at {self.level:+.1f} FS, tt, {SETTLE} settling and {SAMPLES} measured samples, "
                f"one line for each segment; written by {self.generator}")

    def continuation(self, body, start, voltages):
        return checkpoint.continuation_body(body, start, voltages, self.context["tclk"])

    def update(self, stop):
        return update_table(self.name, self.rows, stop, self)

    def cut_before_stop(self, number, start):
        """After every maximum step has stopped at the same point, go on from a quiet instant before the stop.

        The configuration's try of the segment is kept up to the quiet instant of its last whole clock interval
        before the stop, and the level goes on from a checkpoint there, once for each segment. The run after it
        then differs from the stopped one by what a continuation changes (runs/linearity.txt, continuation check).
        """
        if any(row["segment"] == str(number) and row.get("reason", "").startswith("cut") for row in
               read_segments(self.segments)):
            return
        folder = self.folder(number, STEP)
        vectors = rawfile.read(folder / "segment.raw")
        times = vectors["time"] + start
        tclk, release = self.context["tclk"], self.context["release"]
        index = max((found for found in range(self.total_samples())
                     if checkpoint.rising_edge(found, tclk, release) + checkpoint.WINDOWS[0][0] * tclk > start
                     and checkpoint.rising_edge(found, tclk, release) + checkpoint.END_FRACTION * tclk < times[-1]),
                    default=None)
        if index is None:
            print(f"{self.name} segment {number} stopped before a whole clock interval", file=sys.stderr)
            return
        stop = self.take_checkpoint(times, vectors, number, index, ", cut before its stop")
        row = {"segment": number, "start_us": f"{start * 1e6:.6f}", "cpu_s": "0", "wall_s": "0", "tmax": STEP,
               "date": time.strftime("%Y-%m-%d"), "netlist": self.context["netlist"], "header": self.context["header"],
               "stop_us": f"{stop * 1e6:.6f}", "status": "finished",
               "reason": "cut_from_its_stopped_8n_try_at_the_last_quiet_instant_before_the_stop"}
        append_segment(self.segments, row, [])
        self.rows = taken(read_segments(self.segments))
        self.update(stop)
        self.done = False

    def take_checkpoint(self, times, vectors, number, index, note=""):
        """Write the node voltages at the quiet instant after launch edge index as the checkpoint; returns its time."""
        tclk = self.context["tclk"]
        edge = checkpoint.rising_edge(index, tclk, self.context["release"])
        chosen = checkpoint.quiet_index(times, vectors, edge, tclk, self.context["vdd"])
        voltages = {name: float(vectors[f"v({name})"][chosen]) for name in self.context["nodes"]}
        checkpoint.write_checkpoint(self.checkpoint, float(times[chosen]), voltages, [
            f"generator: {self.generator}, from the node voltages of segment {number}{note}",
            *self.checkpoint_comments(), f"netlist: {self.context['netlist']}", f"header: {self.context['header']}",
            f"after launch edge: {index}"])
        return float(times[chosen])

    def settings(self, tmax=None):
        values = {"level": self.level, "settle": SETTLE, "samples": SAMPLES, "points": self.context["points"]}
        return values | ({"tmax": tmax} if tmax else {})

    def next_deck(self, tmax=None):
        """Write the next segment's deck; returns (deck, segment number, start, stop index or None for the end)."""
        context = self.context
        number = len(self.rows) + 1
        index = SEGMENT_SAMPLES * number
        final = index >= self.total_samples()
        body = checkpoint.saving_body(context["body"], context["nodes"], self.raw)
        start = 0.0
        if self.rows:
            start, voltages, comments = checkpoint.read_checkpoint(self.checkpoint)
            if comments.get("netlist") != context["netlist"]:
                raise checkpoint.CheckpointError(f"{self.checkpoint} is of netlist {comments.get('netlist')}")
            body = self.continuation(body, start, voltages)
        stop = "tstop" if final else f"{checkpoint.segment_stop(index, context['tclk'], context['release']):.12e}"
        body = checkpoint.replace_line(body, ".tran ", ".tran 0.5n {segment_stop-segment_start} 0 {tmax}")
        folder = self.folder(number, tmax)
        deck = modulator.write_deck(folder, f"{self.table_title()}, segment {number}",
                                    context["header_file"], context["netlist_file"], body,
                                    self.settings(tmax) | {"segment_start": f"{start!r}", "segment_stop": stop})
        return deck, number, start, None if final else index

    def finished(self, deck, number, start, index, usage, wall, tmax):
        """Take a segment that ended: write its checkpoint and its row, or record its failure."""
        log = (deck.parent / "run.log").read_text(errors="replace")
        failure = modulator.FAILURE.search(log)
        row = {"segment": number, "start_us": f"{start * 1e6:.6f}", "cpu_s": f"{usage:.0f}", "wall_s": f"{wall:.0f}",
               "tmax": tmax or STEP, "date": time.strftime("%Y-%m-%d"), "netlist": self.context["netlist"],
               "header": self.context["header"]}
        comments = [self.segments_comment()]
        if failure or not (deck.parent / "segment.raw").exists():
            reason = failure[0] if failure else "no segment.raw"
            stopped = re.findall(r"(?m)^.*(?:timestep too small|simulation interrupted).*$", log)
            retry = next_step(tmax or STEP)
            row |= {"status": "stopped" if retry else "failed",
                    "reason": re.sub(r"\s+", "_", (stopped[-1] if stopped else reason).strip())}
            append_segment(self.segments, row, comments)
            self.done = retry is None
            if self.done:
                self.cut_before_stop(number, start)
            return retry
        vectors = rawfile.read(deck.parent / "segment.raw")
        times = vectors["time"] + start
        if index is None:
            stop = None
            row |= {"stop_us": f"{times[-1] * 1e6:.6f}", "status": "complete"}
            self.done = True
        else:
            stop = self.take_checkpoint(times, vectors, number, index)
            row |= {"stop_us": f"{stop * 1e6:.6f}", "status": "finished"}
        append_segment(self.segments, row, comments)
        self.rows = taken(read_segments(self.segments))
        # the segment's sampled records, so that the level's table never waits for an earlier invocation's raw files
        self.update(stop)
        return None


def probe_nodes(context, folder=None, raw="transfer.raw"):
    """Every named node of the circuit, from a run of two time points that saves everything; the deck body writes
    raw."""
    folder = FOLDER / "nodes" if folder is None else folder
    body = [line if not line.lower().startswith(f"write {raw} ") else "write probe.raw"
            for line in context["body"]] + [".save all"]
    deck = modulator.write_deck(folder, "node names", context["header_file"], context["netlist_file"], body,
                                {"level": 0, "points": 2})
    modulator.finish(modulator.start(deck), deck)
    return checkpoint.node_names(rawfile.read(folder / "probe.raw"))


def check_deck(context):
    """The first CHECK_SEGMENTS segments of the check level in one piece, every node saved."""
    body = checkpoint.saving_body(context["body"], context["nodes"])
    body = checkpoint.replace_line(body, ".tran ", ".tran 0.5n {segment_stop-segment_start} 0 {tmax}")
    stop = checkpoint.segment_stop(SEGMENT_SAMPLES * CHECK_SEGMENTS, context["tclk"], context["release"])
    return modulator.write_deck(FOLDER / "continuation_check", f"linearity at {CHECK_LEVEL:+.1f} FS in one piece",
                                context["header_file"], context["netlist_file"], body,
                                {"level": CHECK_LEVEL, "settle": SETTLE, "samples": SAMPLES,
                                 "points": context["points"], "segment_start": "0.0", "segment_stop": f"{stop:.12e}"})


def launch(running, item, tmax=None):
    deck, number, start, index = item.next_deck(tmax)
    process = modulator.start(deck)
    running[process.pid] = (item, deck, number, start, index, time.time(), tmax)
    print(f"{item.name} segment {number} from {start * 1e6:.4f} us started", file=sys.stderr)


def drive(items, running):
    """Run the items' segments side by side, one ngspice thread each, until every item is done. running may hold
    other runs already (with item None), whose CPU time is written to job.json beside their deck when they end."""
    for item in items:
        if not item.done:
            launch(running, item, item.retry)
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        item, deck, number, start, index, started, tmax = running.pop(pid)
        cpu, wall = usage.ru_utime + usage.ru_stime, time.time() - started
        if item is None:
            (deck.parent / "job.json").write_text(json.dumps({"cpu_s": cpu, "wall_s": wall,
                                                              "exit": os.waitstatus_to_exitcode(status)}))
            print(f"{deck.parent.name} run ended after {cpu:.0f} CPU-s", file=sys.stderr)
            continue
        try:
            retry = item.finished(deck, number, start, index, cpu, wall, tmax)
        except (ValueError, KeyError, checkpoint.CheckpointError, rawfile.RawError, samples.TableError,
                codes.MeasureError, RunsError, OSError) as error:
            # the other runs go on; this one stops with its last good checkpoint
            print(f"{item.name} segment {number} could not be taken: {error}", file=sys.stderr)
            item.done, retry = True, None
        print(f"{item.name} segment {number} ended after {cpu:.0f} CPU-s"
              + (", retried with tmax " + retry if retry else ""), file=sys.stderr)
        if retry:
            launch(running, item, retry)
        elif not item.done:
            launch(running, item)


def run_context(bench, folder, points, raw="transfer.raw", vdd=None):
    """What every segment of a bench's runs shares: the deck body, the environment's files and their hashes, the
    clock's timing, the corner's supply (refused where it is not vdd) and every named node of the circuit."""
    header_file, netlist_file = modulator.environment_files()
    body = modulator.deck_body(bench)
    tclk, release = checkpoint.deck_timing(body)
    folder.mkdir(parents=True, exist_ok=True)
    header_hash, netlist_hash = verify.circuit_hashes(
        modulator.write_deck(folder / "hash", "hash", header_file, netlist_file, body, {}))
    context = {"body": body, "header_file": header_file, "netlist_file": netlist_file, "points": points,
               "tclk": tclk, "release": release, "vdd": float(os.environ["SIGNOFF_VDD"]),
               "header": header_hash, "netlist": netlist_hash}
    if vdd is not None and abs(context["vdd"] - vdd) > 1e-9:
        raise RunsError(f"the runs are at {vdd} V, and this corner's supply is {context['vdd']} V")
    context["nodes"] = probe_nodes(context, folder / "nodes", raw)
    print(f"{os.environ.get('SIGNOFF_CORNER', '')}: netlist {netlist_hash}, header {header_hash}, "
          f"{len(context['nodes'])} nodes saved", file=sys.stderr)
    return context


def print_ended(items, word):
    complete = [item for item in items if item.rows and item.rows[-1]["status"] == "complete"]
    print(f"{word}_complete = {len(complete)}")
    print(f"{word}_ended_otherwise = {len(items) - len(complete)}")


def run(points, check, chosen=LEVELS):
    """Run every level that is not complete, side by side, one ngspice thread each."""
    RECORD.mkdir(parents=True, exist_ok=True)
    context = run_context("benches/transfer.sp", FOLDER, points, vdd=VDD)
    levels = [Level(level, context) for level in chosen]
    running = {}
    ran = (FOLDER / "continuation_check" / "job.json").exists()
    if check and not ran and not recorded_check(REPORT, [context["netlist"]]):
        deck = check_deck(context)
        process = modulator.start(deck)
        running[process.pid] = (None, deck, 0, 0.0, None, time.time(), None)
    drive(levels, running)
    print_ended(levels, "levels")
    return 0


def main():
    try:
        points = modulator.point_budget(sys.argv[:2])
        flags = sys.argv[2:]
        chosen = LEVELS
        if "--levels" in flags:
            chosen = [float(value) for value in flags[flags.index("--levels") + 1].split(",")]
            if not set(chosen) <= set(LEVELS):
                raise RunsError(f"levels {chosen} are not all among {LEVELS}")
        return run(points, check="--check" in flags, chosen=chosen)
    except (KeyError, ValueError, RunsError, modulator.RunError, checkpoint.CheckpointError, rawfile.RawError,
            samples.TableError, codes.MeasureError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
