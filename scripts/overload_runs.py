#!/usr/bin/env python3
"""make overload_runs: make overload's power-up and step runs at one corner, each in segments continued from
checkpoints in runs/overload/, so that a run longer than one invocation goes on in the next

Each run is the overload deck (benches/overload.sp) with make overload's settings for its job. It runs in segments
of 8 samples from power-up, as make linearity's levels do (scripts/linearity_runs.py): after each segment the node
voltages at a quiet instant of its last clock interval are written to runs/overload/ with the netlist hash, and
the segment's sampled records (scripts/samples.py, with p0's edges and the extremes of vop - von) are added to the
run's table. A segment that stops on "timestep too small" is tried again with tighter maximum steps and then cut
before its stop, as a linearity segment is. scripts/overload.py measures a run from its table once its last
segment is complete (overload.table_measure). A checkpoint of another circuit is void, and its run starts again.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import checkpoint  # noqa: E402
import codes  # noqa: E402
import linearity_runs  # noqa: E402
import modulator  # noqa: E402
import overload  # noqa: E402
import rawfile  # noqa: E402
import samples  # noqa: E402

ROOT = modulator.ROOT
RECORD = ROOT / "runs" / "overload"
FOLDER = ROOT / "build" / "overload_runs"
GENERATOR = "scripts/overload_runs.py (make overload_runs)"


class Run(linearity_runs.Level):
    """One overload job's run in segments."""

    generator = GENERATOR
    table_generator = GENERATOR
    table_kind = {"overload": True}
    raw = "overload.raw"

    def __init__(self, job, context):
        self.job = job
        super().__init__(job.settings["level"], context)

    def run_name(self):
        return self.job.name

    def record_folder(self):
        return RECORD

    def folder(self, number, tmax):
        suffix = "" if tmax in (None, linearity_runs.STEP) else f"_tmax{tmax}"
        return FOLDER / self.name / f"segment{number:02d}{suffix}"

    def total_samples(self):
        return self.job.settings["settle"] + self.job.settings["samples"]

    def table_title(self):
        return f"the overload run {self.name} at {self.job.corner}"

    def checkpoint_comments(self):
        return [f"run: {self.name}", f"corner: {self.job.corner}"]

    def segments_comment(self):
        values = ", ".join(f"{name} {value}" for name, value in self.job.settings.items())
        return (f"overload run {self.name} at {self.job.corner} ({values}), one line for each segment; written by "
                f"{self.generator}")

    def settings(self, tmax=None):
        return dict(self.job.settings) | {"points": self.context["points"]} | ({"tmax": tmax} if tmax else {})

    def continuation(self, body, start, voltages):
        tclk, release = self.context["tclk"], self.context["release"]
        settings = dict(self.job.settings)
        settings["step_at"] = release + settings["step_after"] * tclk
        lines = overload.continuation_lines(body, start, voltages, tclk, overload.clock_start(body, tclk, release),
                                            settings)
        # the deck's own segment_start follows from write_deck's parameters
        return [line for line in lines if not line.startswith(".param segment_start=")]


def unit_code(settings):
    return settings.get("iu0", 0) + 2 * settings.get("iu1", 0) + 4 * settings.get("iu2", 0) - 8 * settings.get("iu3", 0)


def recorded(job, record=None):
    """The figures of a job's run in segments from its table once complete, where it stands if not, or None when
    it has no segments."""
    record = RECORD if record is None else record
    rows = linearity_runs.read_segments(record / f"{job.name}.segments")
    if not rows:
        return None
    taken = linearity_runs.taken(rows)
    found = {"netlist": rows[0]["netlist"], "header": rows[0]["header"],
             "cpu_s": sum(float(row["cpu_s"]) for row in rows), "wall_s": sum(float(row["wall_s"]) for row in rows),
             "segments": len(taken)}
    if not taken or taken[-1]["status"] != "complete":
        last = rows[-1]
        where = f"{len(taken)} segments to {float(taken[-1]['stop_us']):.4f} us" if taken else "no segment"
        stopped = f", the last try {last['status']}" if last["status"] not in ("finished", "complete") else ""
        return found | {"failure": f"in segments: {where}{stopped}, going on from runs/overload/{job.name}.checkpoint"}
    try:
        table = samples.read_table(record / f"{job.name}.samples")
        settings = job.settings
        found |= overload.table_measure(table, settings["settle"], settings["samples"], settings["step_after"],
                                        codes.unit_current(unit_code(settings)))._asdict()
    except (samples.TableError, codes.MeasureError, OSError, KeyError, ValueError, IndexError) as error:
        found["failure"] = str(error)
    return found


def run(points, names):
    """Run the corner's overload jobs that are not complete, side by side, one ngspice thread each."""
    corner = os.environ["SIGNOFF_CORNER"]
    chosen = [job for job in overload.jobs() if job.bench == "overload" and job.corner == corner
              and (not names or job.name in names)]
    if not chosen:
        raise linearity_runs.RunsError(f"no overload run at {corner}" + (f" among {names}" if names else ""))
    RECORD.mkdir(parents=True, exist_ok=True)
    context = linearity_runs.run_context("benches/overload.sp", FOLDER / corner, points, Run.raw)
    items = [Run(job, context) for job in chosen]
    linearity_runs.drive(items, {})
    linearity_runs.print_ended(items, "runs")
    return 0


def main():
    try:
        points = modulator.point_budget(sys.argv[:2])
        names = [] if sys.argv[2:] in ([], ["all"]) else sys.argv[2].split(",")
        return run(points, names)
    except (KeyError, ValueError, linearity_runs.RunsError, modulator.RunError, checkpoint.CheckpointError,
            rawfile.RawError, samples.TableError, codes.MeasureError, OSError) as error:
        print(f"overload_runs: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
