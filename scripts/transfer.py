#!/usr/bin/env python3
"""Transfer bench figures from the marks and phases of one run"""

import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import rawfile  # noqa: E402

PHASES = 13
CHECKED_BEFORE = 8
DRIFT_LIMIT = 0.5
CORRECTION_LIMIT = 2.0


class Transfer(NamedTuple):
    mean: float
    level: float
    toggles: int
    supply: float
    plain: float
    correction: float
    late_changes: int


def vector(vectors, *names):
    for name in names:
        for key in (name, f"v({name})"):
            if key in vectors:
                return vectors[key]
    raise codes.MeasureError(f"no vector {names[0]} in the raw file")


def logged_value(log, name):
    """A figure that the deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise codes.MeasureError(f"the run log has {len(found)} values of {name}, where one was expected")
    try:
        return float(found[0])
    except ValueError:
        raise codes.MeasureError(f"{name} is '{found[0]}' in the run log") from None


def logged_integer(log, name, least, most=None):
    value = logged_value(log, name)
    if not (value >= least and (most is None or value <= most) and value == round(value)):
        wanted = f"from {least} to {most}" if most is not None else f"of {least} or more"
        raise codes.MeasureError(f"{name} is {value:g} in the run log, where an integer {wanted} was expected")
    return round(value)


def check_complete(log, time):
    """Refuse a run that its time-point budget ended before the end of its transient."""
    # Allow 1 ns, because the log gives the planned stop to six digits only.
    planned = logged_value(log, "planned_stop")
    if time[-1] < planned - 1e-9:
        budget = logged_value(log, "point_budget")
        raise codes.MeasureError(f"the run stopped at {time[-1] * 1e6:.3f} us on its budget of {budget:.0f} time "
                                 f"points, short of the {planned * 1e6:.3f} us that it needs")


def release_time(time, reset, vdd):
    rising = codes.crossings(time, reset, vdd / 2, +1)
    if len(rising) != 1:
        raise codes.MeasureError(f"rst_n rises {len(rising)} times, where once was expected")
    return rising[0]


def measure(folder, vdd, raw_name="transfer.raw"):
    """Corrected mean code, level, toggles, supply current, plain mean, correction and late changes of a run."""
    # read the settings that the deck printed
    log = (folder / "run.log").read_text(errors="replace")
    level = logged_value(log, "input_level")
    settle = logged_integer(log, "settle_samples", CHECKED_BEFORE)
    count = logged_integer(log, "measured_samples", 1)
    cint = logged_value(log, "cint")
    if not cint > 0:
        raise codes.MeasureError(f"cint is {cint:g} F in the run log, where a positive capacitance was expected")
    unit = codes.unit_current(logged_integer(log, "iu_code", -8, 7))
    print(f"reading {raw_name} for level {level:g}, {settle} settling and {count} measured samples", file=sys.stderr)

    # find the launch edges after reset
    vectors = rawfile.read(folder / raw_name)
    time = vectors["time"]
    check_complete(log, time)
    release = release_time(time, vector(vectors, "rst_n"), vdd)
    edges = codes.launch_edges(time, vector(vectors, "clk"), vdd, after=release)
    marks = [vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]
    override = vector(vectors, "xdut.xread.override")
    vod = vector(vectors, "xdut.vop") - vector(vectors, "xdut.von")
    phases = [vector(vectors, f"xdut.p{index}") for index in range(PHASES)]

    # Refuse a run in which a mark or the override changes long after its launch edge. The flip-flops change only
    # just after a launch edge, and a later change is a state that the simulator flipped in mid-period.
    late = codes.late_changes(time, marks + [override], edges, vdd)
    if late:
        instant, index = late[0]
        name = f"d{index}" if index < codes.CELLS else "override"
        preceding = edges[np.searchsorted(edges, instant, side="right") - 1]
        raise codes.MeasureError(f"{len(late)} late changes, the first of {name} at {instant * 1e6:.4f} us, "
                                 f"{(instant - preceding) * 1e9:.1f} ns after its launch edge")

    # sample the codes and cut the window
    stream = codes.sample_codes(time, marks, vdd, edges)
    window = codes.measured_window(stream, settle, count)
    plain = float(window.mean())
    start, stop = edges[settle], edges[settle + count]

    # check the override over the window and the samples before it
    first = settle - CHECKED_BEFORE
    instants = codes.sample_instants(edges)[first:settle + count]
    held = np.flatnonzero(np.interp(instants, time, override) > vdd / 2)
    if len(held):
        sample = first + held[0]
        if sample >= settle:
            where = f"sample {sample - settle} of the window"
        else:
            where = f"{settle - sample} samples before the window"
        raise codes.MeasureError(f"the override is set at {instants[held[0]] * 1e6:.4f} us, {where}")

    # check that the loop had settled before the window
    before = float(stream[first:settle].mean())
    if abs(before - plain) > DRIFT_LIMIT:
        raise codes.MeasureError(f"the loop is still settling: the {CHECKED_BEFORE} codes before the window average "
                                 f"{before:.3f} and the window {plain:.3f}")

    # add the charge that the window left on the integrating capacitors
    vod_start, vod_stop = np.interp([start, stop], time, vod)
    correction = codes.charge_correction(vod_start, vod_stop, cint, unit, (stop - start) / count, count)
    print(f"window {start * 1e6:.4f} to {stop * 1e6:.4f} us, vop - von from {vod_start * 1e3:.2f} "
          f"to {vod_stop * 1e3:.2f} mV", file=sys.stderr)
    if abs(correction) > CORRECTION_LIMIT:
        raise codes.MeasureError(f"the charge correction is {correction:.3f} codes, more than {CORRECTION_LIMIT:g}")

    # count toggles from reset on, and average the supply over the window
    toggles = codes.toggles_per_sample(time, phases, vdd, edges)
    supply = -codes.mean_between(time, vector(vectors, "i(vdd)", "vdd#branch"), start, stop)
    return Transfer(plain + correction, level, toggles, supply, plain, correction, len(late))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        run = measure(folder, vdd)
    except (codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    print(f"late_changes = {run.late_changes}")
    print(f"code_plain = {run.plain:.6f}")
    print(f"code_correction = {run.correction:.6f}")
    print(f"code_mean = {run.mean:.6f}")
    print(f"error_pct = {codes.error_pct(run.mean, run.level):.6f}")
    print(f"toggles_max = {run.toggles}")
    print(f"idd_ua = {run.supply * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
