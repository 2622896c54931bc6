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
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import checkpoint  # noqa: E402
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import verify  # noqa: E402

ROOT = modulator.ROOT
LEVELS = [0.4, 0.2, 0.0, -0.2, -0.4]  # the most expensive first
SETTLE = 10
SAMPLES = codes.MEASURED_SAMPLES
SEGMENT_SAMPLES = 8
RETRY_TMAX = "7.9n"
CHECK_LEVEL = -0.4
CHECK_SEGMENTS = 2
RECORD = ROOT / "runs" / "linearity"
FOLDER = ROOT / "build" / "linearity"
GENERATOR = "scripts/linearity_runs.py (make linearity)"


def level_name(level):
    return f"level{level:+.1f}"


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


def append_segment(path, fields, comments):
    if not path.exists():
        path.write_text("".join(f"# {comment}\n" for comment in comments))
    with open(path, "a") as stream:
        stream.write(" ".join(f"{key}={value}" for key, value in fields.items()) + "\n")


class Level:
    """One level's run: where it stands and its next segment."""

    def __init__(self, level, context):
        self.level, self.context = level, context
        self.name = level_name(level)
        self.checkpoint = RECORD / f"{self.name}.checkpoint"
        self.segments = RECORD / f"{self.name}.segments"
        rows = read_segments(self.segments)
        if rows and (rows[0].get("netlist") != context["netlist"] or rows[0].get("header") != context["header"]):
            print(f"linearity: {self.name}: the recorded segments are of another circuit and are void", file=sys.stderr)
            self.segments.unlink()
            self.checkpoint.unlink(missing_ok=True)
            rows = []
        self.rows = [row for row in rows if row["status"] in ("finished", "complete")]
        self.done = bool(rows) and rows[-1]["status"] in ("complete", "failed")
        # a segment that stopped and whose retry did not end is retried again
        self.retry = RETRY_TMAX if rows and rows[-1]["status"] == "stopped" else None

    def settings(self, tmax=None):
        values = {"level": self.level, "settle": SETTLE, "samples": SAMPLES, "points": self.context["points"]}
        return values | ({"tmax": tmax} if tmax else {})

    def next_deck(self, tmax=None, stop_index=None):
        """Write the next segment's deck; returns (deck, segment number, start, stop index or None for the end)."""
        context = self.context
        number = len(self.rows) + 1
        index = SEGMENT_SAMPLES * number if stop_index is None else stop_index
        final = index >= SETTLE + SAMPLES
        body = checkpoint.saving_body(context["body"], context["nodes"])
        start = 0.0
        if self.rows:
            start, voltages, comments = checkpoint.read_checkpoint(self.checkpoint)
            if comments.get("netlist") != context["netlist"]:
                raise checkpoint.CheckpointError(f"{self.checkpoint} is of netlist {comments.get('netlist')}")
            body = checkpoint.continuation_body(body, start, voltages, context["tclk"])
        stop = "tstop" if final else f"{checkpoint.segment_stop(index, context['tclk'], context['release']):.12e}"
        body = checkpoint.replace_line(body, ".tran ", ".tran 0.5n {segment_stop-segment_start} 0 {tmax}")
        suffix = "_retry" if tmax else ""
        folder = FOLDER / self.name / f"segment{number:02d}{suffix}"
        deck = modulator.write_deck(folder, f"linearity at {self.level:+.1f} FS, segment {number}",
                                    context["header_file"], context["netlist_file"], body,
                                    self.settings(tmax) | {"segment_start": f"{start!r}", "segment_stop": stop})
        return deck, number, start, None if final else index

    def finished(self, deck, number, start, index, usage, wall, tmax):
        """Take a segment that ended: write its checkpoint and its row, or record its failure."""
        log = (deck.parent / "run.log").read_text(errors="replace")
        failure = modulator.FAILURE.search(log)
        row = {"segment": number, "start_us": f"{start * 1e6:.6f}", "cpu_s": f"{usage:.0f}", "wall_s": f"{wall:.0f}",
               "tmax": tmax or "8n", "date": time.strftime("%Y-%m-%d"), "netlist": self.context["netlist"],
               "header": self.context["header"]}
        comments = [f"linearity run at {self.level:+.1f} FS, tt, {SETTLE} settling and {SAMPLES} measured samples, "
                    f"one line for each segment; written by {GENERATOR}"]
        if failure or not (deck.parent / "segment.raw").exists():
            reason = failure[0] if failure else "no segment.raw"
            stopped = re.findall(r"(?m)^.*(?:timestep too small|simulation interrupted).*$", log)
            row |= {"status": "failed", "reason": re.sub(r"\s+", "_", (stopped[-1] if stopped else reason).strip())}
            if not tmax:
                # A stop is retried once from the same checkpoint with a step ceiling of 7.9 ns, a tighter setting.
                row["status"] = "stopped"
                append_segment(self.segments, row, comments)
                return RETRY_TMAX
            append_segment(self.segments, row, comments)
            self.done = True
            return None
        vectors = rawfile.read(deck.parent / "segment.raw")
        times = vectors["time"] + start
        if index is None:
            row |= {"stop_us": f"{times[-1] * 1e6:.6f}", "status": "complete"}
            self.done = True
        else:
            edge = checkpoint.rising_edge(index, self.context["tclk"], self.context["release"])
            chosen = checkpoint.quiet_index(times, vectors, edge, self.context["tclk"], self.context["vdd"])
            voltages = {name: float(vectors[f"v({name})"][chosen]) for name in self.context["nodes"]}
            checkpoint.write_checkpoint(self.checkpoint, float(times[chosen]), voltages, [
                f"generator: {GENERATOR}, from the node voltages of segment {number}",
                f"level: {self.level:+.1f}", f"netlist: {self.context['netlist']}", f"header: {self.context['header']}",
                f"after launch edge: {index}"])
            row |= {"stop_us": f"{times[chosen] * 1e6:.6f}", "status": "finished"}
        append_segment(self.segments, row, comments)
        self.rows = [r for r in read_segments(self.segments) if r["status"] in ("finished", "complete")]
        return None


def probe_nodes(context):
    """Every named node of the circuit, from a run of two time points that saves everything."""
    folder = FOLDER / "nodes"
    body = [line if not line.lower().startswith("write transfer.raw ") else "write probe.raw"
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


def run(points, check):
    """Run every level that is not complete, side by side, one ngspice thread each."""
    header_file, netlist_file = modulator.environment_files()
    body = modulator.deck_body("benches/transfer.sp")
    tclk, release = checkpoint.deck_timing(body)
    FOLDER.mkdir(parents=True, exist_ok=True)
    RECORD.mkdir(parents=True, exist_ok=True)
    header_hash, netlist_hash = verify.circuit_hashes(
        modulator.write_deck(FOLDER / "hash", "hash", header_file, netlist_file, body, {}))
    context = {"body": body, "header_file": header_file, "netlist_file": netlist_file, "points": points,
               "tclk": tclk, "release": release, "vdd": float(os.environ["SIGNOFF_VDD"]),
               "header": header_hash, "netlist": netlist_hash}
    context["nodes"] = probe_nodes(context)
    print(f"linearity: netlist {netlist_hash}, header {header_hash}, {len(context['nodes'])} nodes saved",
          file=sys.stderr)
    levels = [Level(level, context) for level in LEVELS]
    running = {}

    def launch(item, tmax=None):
        deck, number, start, index = item.next_deck(tmax)
        process = modulator.start(deck)
        running[process.pid] = (item, deck, number, start, index, time.time(), tmax)
        print(f"linearity: {item.name} segment {number} from {start * 1e6:.4f} us started", file=sys.stderr)

    for item in levels:
        if not item.done:
            launch(item, item.retry)
    if check and not (FOLDER / "continuation_check" / "job.json").exists():
        deck = check_deck(context)
        process = modulator.start(deck)
        running[process.pid] = (None, deck, 0, 0.0, None, time.time(), None)
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        item, deck, number, start, index, started, tmax = running.pop(pid)
        cpu, wall = usage.ru_utime + usage.ru_stime, time.time() - started
        if item is None:
            (deck.parent / "job.json").write_text(json.dumps({"cpu_s": cpu, "wall_s": wall,
                                                              "exit": os.waitstatus_to_exitcode(status)}))
            print(f"linearity: continuation check run ended after {cpu:.0f} CPU-s", file=sys.stderr)
            continue
        try:
            retry = item.finished(deck, number, start, index, cpu, wall, tmax)
        except (ValueError, KeyError, checkpoint.CheckpointError, rawfile.RawError, OSError) as error:
            # the other levels go on; this one stops with its last good checkpoint
            print(f"linearity: {item.name} segment {number} could not be taken: {error}", file=sys.stderr)
            item.done, retry = True, None
        print(f"linearity: {item.name} segment {number} ended after {cpu:.0f} CPU-s"
              + (", retried with tmax " + retry if retry else ""), file=sys.stderr)
        if retry:
            launch(item, retry)
        elif not item.done:
            launch(item)
    return 0


def main():
    try:
        points = modulator.point_budget(sys.argv[:2])
        return run(points, check="--check" in sys.argv[2:])
    except (KeyError, ValueError, modulator.RunError, checkpoint.CheckpointError, rawfile.RawError,
            OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
