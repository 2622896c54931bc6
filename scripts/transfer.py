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

# The deck charges its Cint replica with 100 fC by 101 ns, and its unit-cell replica sits on the DAC's bias.
REPLICA_CHARGE = 100e-15
REPLICA_READ = 200e-9
UNIT_SPREAD = 0.25
# The first samples after release carry the hold flip-flops' reset state, so a balance fit starts after them.
BALANCE_FIRST = 2


class Transfer(NamedTuple):
    mean: float
    level: float
    toggles: int
    supply: float
    plain: float
    correction: float
    late_changes: int
    unit: float
    cint: float
    vod_mean: float
    now: float
    later: float
    fit_residual: float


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


def replica_capacitance(time, charged):
    """Cint from the replica capacitor's voltage after its known charge."""
    if time[-1] < REPLICA_READ:
        raise codes.MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the Cint replica is read")
    volts = float(np.interp(REPLICA_READ, time, charged))
    if not volts > 0:
        raise codes.MeasureError(f"the Cint replica reads {volts:g} V, where a positive voltage was expected")
    return REPLICA_CHARGE / volts


def replica_unit(time, current, start, stop, nominal):
    """The unit-cell replica's mean current over the window, refused far from the unit-current code's value."""
    return checked_unit(codes.mean_between(time, current, start, stop), nominal)


def checked_unit(unit, nominal):
    """A unit-cell replica current, refused far from the unit-current code's value."""
    if not abs(unit / nominal - 1) <= UNIT_SPREAD:
        raise codes.MeasureError(f"the unit-cell replica carries {unit * 1e9:.2f} nA, more than {UNIT_SPREAD:.0%} "
                                 f"from the {nominal * 1e9:.2f} nA of its unit-current code")
    return unit


def measure(folder, vdd, raw_name="transfer.raw", settle=None, count=None, correction_limit=CORRECTION_LIMIT):
    """Corrected mean code and the other figures of a run, over the deck's window or a given one."""
    # read the settings that the deck printed
    log = (folder / "run.log").read_text(errors="replace")
    level = logged_value(log, "input_level")
    planned = logged_integer(log, "settle_samples", CHECKED_BEFORE), logged_integer(log, "measured_samples", 1)
    settle = planned[0] if settle is None else settle
    count = planned[1] if count is None else count
    if settle < CHECKED_BEFORE or count < 1:
        raise codes.MeasureError(f"a window of {count} samples after {settle} is too short to check")
    nominal = codes.unit_current(logged_integer(log, "iu_code", -8, 7))
    print(f"reading {raw_name} for level {level:g}, {settle} settling and {count} measured samples", file=sys.stderr)

    # find the launch edges after reset
    vectors = rawfile.read(folder / raw_name)
    time = vectors["time"]
    check_complete(log, time)
    cint = replica_capacitance(time, vector(vectors, "cref"))
    release = release_time(time, vector(vectors, "rst_n"), vdd)
    edges = codes.launch_edges(time, vector(vectors, "clk"), vdd, after=release)
    marks = [vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]
    override = vector(vectors, "xdut.xread.override")
    vod = vector(vectors, "xdut.vop") - vector(vectors, "xdut.von")
    phases = [vector(vectors, f"xdut.p{index}") for index in range(PHASES)]

    # Refuse a run in which a mark or the override changes long after its launch edge. The flip-flops change only
    # just after a launch edge, and a later change is a state that the simulator flipped in mid-period.
    late = codes.refuse_late_changes(time, marks, override, edges, vdd)

    # sample the codes and check the window
    stream = codes.sample_codes(time, marks, vdd, edges)
    instants = codes.sample_instants(edges)
    plain = checked_window(stream, np.interp(instants, time, override) > vdd / 2, instants, settle, count)
    start, stop = edges[settle], edges[settle + count]

    # Add the charge that the window left on the integrating capacitors and the input nodes, at the run's own unit
    # current.
    unit = replica_unit(time, vector(vectors, "i(vur)", "vur#branch"), start, stop, nominal)
    at_edges = np.interp(edges[:len(stream) + 1], time, vod)
    correction, now, later, residual = window_correction(stream, at_edges, edges, cint, unit, settle, count,
                                                         correction_limit)

    # count toggles from reset on, and average the supply over the window
    toggles = codes.toggles_per_sample(time, phases, vdd, edges)
    supply = -codes.mean_between(time, vector(vectors, "i(vdd)", "vdd#branch"), start, stop)
    vod_mean = codes.mean_between(time, vod, start, stop)
    return Transfer(plain + correction, level, toggles, supply, plain, correction, len(late), unit, cint, vod_mean,
                    now, later, residual)


def checked_window(stream, held, instants, settle, count):
    """The plain mean of the window, refused where the override is set in it or in the samples before it, or where
    the loop was still settling; held and instants are the override and the instant of each sample."""
    window = codes.measured_window(stream, settle, count)
    plain = float(window.mean())
    first = settle - CHECKED_BEFORE
    found = np.flatnonzero(held[first:settle + count])
    if len(found):
        sample = first + found[0]
        if sample >= settle:
            where = f"sample {sample - settle} of the window"
        else:
            where = f"{settle - sample} samples before the window"
        raise codes.MeasureError(f"the override is set at {instants[sample] * 1e6:.4f} us, {where}")
    before = float(stream[first:settle].mean())
    if abs(before - plain) > DRIFT_LIMIT:
        raise codes.MeasureError(f"the loop is still settling: the {CHECKED_BEFORE} codes before the window average "
                                 f"{before:.3f} and the window {plain:.3f}")
    return plain


def window_correction(stream, at_edges, edges, cint, unit, settle, count, limit=CORRECTION_LIMIT):
    """(correction, now, later, rms residual) of the window, from vop - von at the launch edges.

    The steps of vop - von over every sample from the third after release give the shares of a sample's charge
    that show in its own step and the next (codes.balance_point); a code is 2 Iu Ts / Cint.
    """
    steps = step_codes(at_edges, edges[:len(stream) + 1], cint, unit)
    _, now, later, residual = codes.balance_point(stream[BALANCE_FIRST:], steps[BALANCE_FIRST:])
    vod_start, vod_stop = at_edges[settle], at_edges[settle + count]
    start, stop = edges[settle], edges[settle + count]
    delta = (vod_stop - vod_start) * cint / (2 * unit * (stop - start) / count)
    correction = codes.lagged_correction(delta, now, later, stream[settle - 1], stream[settle + count - 1], count)
    print(f"window {start * 1e6:.4f} to {stop * 1e6:.4f} us, vop - von from {vod_start * 1e3:.2f} "
          f"to {vod_stop * 1e3:.2f} mV, unit current {unit * 1e9:.2f} nA, Cint {cint * 1e12:.3f} pF, "
          f"shares {now:.3f} now and {later:.3f} later (rms residual {residual:.4f} code)", file=sys.stderr)
    if abs(correction) > limit:
        raise codes.MeasureError(f"the charge correction is {correction:.3f} codes, more than {limit:g}")
    return correction, now, later, residual


def step_codes(at_edges, edges, cint, unit):
    """The change of vop - von over each sample, in codes of 2 Iu Ts / Cint."""
    return np.diff(at_edges) * cint / (2 * unit * np.diff(edges))


def balance(folder, vdd, first=BALANCE_FIRST, raw_name="transfer.raw"):
    """The fitted balance code of a run, with its two gains and rms residual, from sample first on."""
    vectors = rawfile.read(folder / raw_name)
    time = vectors["time"]
    release = release_time(time, vector(vectors, "rst_n"), vdd)
    edges = codes.launch_edges(time, vector(vectors, "clk"), vdd, after=release)
    stream = codes.sample_codes(time, [vector(vectors, f"d{cell}") for cell in range(codes.CELLS)], vdd, edges)
    if len(stream) < first + 7:
        raise codes.MeasureError(f"{len(stream)} samples after reset, too few for a balance fit from sample {first}")
    edges = edges[first:len(stream) + 1]
    unit = codes.mean_between(time, vector(vectors, "i(vur)", "vur#branch"), edges[0], edges[-1])
    cint = replica_capacitance(time, vector(vectors, "cref"))
    vod = np.interp(edges, time, vector(vectors, "xdut.vop") - vector(vectors, "xdut.von"))
    return codes.balance_point(stream[first:], step_codes(vod, edges, cint, unit))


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
    print(f"unit_na = {run.unit * 1e9:.4f}")
    print(f"cint_pf = {run.cint * 1e12:.5f}")
    print(f"vod_mean_mv = {run.vod_mean * 1e3:.5f}")
    print(f"share_now = {run.now:.5f}")
    print(f"share_later = {run.later:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
