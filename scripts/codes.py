"""Code streams of the modulator from its sampled marks"""

import numpy as np

CELLS = 13
MIDSCALE = CELLS / 2
SETTLE_SAMPLES = 32
MEASURED_SAMPLES = 128
UNIT_CURRENT = 250e-9

# The readout flip-flops launch on the rising edge of clk, and the marks change a few ns later.
LAUNCH = +1
LATE_ALLOWANCE = 5e-9


class MeasureError(Exception):
    pass


def crossings(time, wave, level, direction=0):
    """Times where wave crosses level, by linear interpolation; direction +1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    left, right = wave[index], wave[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def clock_edges(time, clock, vdd, after=0.0, direction=+1):
    """Clock edges of one direction after a given time."""
    edges = crossings(time, clock, vdd / 2, direction)
    return edges[edges > after]


def launch_edges(time, clock, vdd, after=0.0):
    """Clock edges that launch the marks, after a given time."""
    return clock_edges(time, clock, vdd, after, LAUNCH)


def sample_instants(edges, fraction=0.75):
    """One instant per clock interval, a fraction of the interval after its edge."""
    return edges[:-1] + fraction * np.diff(edges)


def sample_codes(time, marks, vdd, edges, fraction=0.75):
    """One code per clock interval: the number of marks high at a fraction of the interval after its edge."""
    if len(marks) != CELLS:
        raise MeasureError(f"{len(marks)} marks, where {CELLS} were expected")
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    instants = sample_instants(edges, fraction)
    if instants[-1] > time[-1]:
        raise MeasureError("the run ends before the last sample")
    levels = np.array([np.interp(instants, time, mark) for mark in marks]) / vdd
    undecided = (levels > 0.1) & (levels < 0.9)
    if undecided.any():
        cell, sample = np.argwhere(undecided)[0]
        raise MeasureError(f"mark {cell} is at {levels[cell, sample]:.2f} of the supply at {instants[sample] * 1e6:.4f} us")
    return (levels > 0.5).sum(axis=0)


def measured_window(codes, skip=SETTLE_SAMPLES, count=MEASURED_SAMPLES):
    """The codes after the settling samples, exactly count of them."""
    if len(codes) < skip + count:
        raise MeasureError(f"{len(codes)} samples after reset, where {skip + count} are needed")
    return codes[skip:skip + count]


def late_changes(time, outputs, edges, vdd, allowance=LATE_ALLOWANCE):
    """(time, output index) of every crossing of vdd/2 more than allowance after the preceding edge, in time order."""
    if len(edges) == 0:
        raise MeasureError("no launch edge to time the outputs from")
    found = []
    for index, wave in enumerate(outputs):
        changes = crossings(time, wave, vdd / 2)
        changes = changes[changes > edges[0]]
        preceding = edges[np.searchsorted(edges, changes, side="right") - 1]
        found += [(float(instant), index) for instant in changes[changes - preceding > allowance]]
    return sorted(found)


def refuse_late_changes(time, marks, override, edges, vdd):
    """Fail a run in which a mark or the override changes long after its launch edge, naming the first change."""
    late = late_changes(time, list(marks) + [override], edges, vdd)
    if late:
        instant, index = late[0]
        name = f"d{index}" if index < CELLS else "override"
        preceding = edges[np.searchsorted(edges, instant, side="right") - 1]
        raise MeasureError(f"{len(late)} late changes, the first of {name} at {instant * 1e6:.4f} us, "
                           f"{(instant - preceding) * 1e9:.1f} ns after its launch edge")
    return late


def toggles_per_sample(time, phases, vdd, edges):
    """The most crossings that any phase makes between two clock edges."""
    worst = 0
    for phase in phases:
        counts, _ = np.histogram(crossings(time, phase, vdd / 2), bins=edges)
        worst = max(worst, int(counts.max()))
    return worst


def mean_between(time, wave, start, stop):
    """Time average of a waveform between two instants, by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def unit_current(code):
    """DAC unit current for a two's complement unit-current code."""
    if not (-8 <= code <= 7 and code == round(code)):
        raise MeasureError(f"unit-current code {code:g} is not an integer from -8 to 7")
    return UNIT_CURRENT * (32 + round(code)) / 32


def lagged_correction(delta, now, later, before, last, count):
    """Codes to add to the mean of count samples for the charge that the window left behind.

    delta is the change of vop - von over the window in codes (2 Iu Ts / Cint a code). A sample's charge shows in
    vop - von as now times it in its own step and later times it in the next (balance_point), so at each edge the
    last sample's later share is still on its way, on the input nodes. With before the code of the sample before
    the window and last the window's last code, the integrator's state plus that share changes by
    (now + later) * (count * balance - sum of the window's codes) over the window, which gives
    balance - mean = (delta - later * (last - before)) / ((now + later) * count).
    With now = 1 and later = 0 this is the plain charge correction.
    """
    if not now + later > 0 or count < 1:
        raise MeasureError(f"no correction from gains {now:.3f} and {later:.3f} over {count} samples")
    return (delta - later * (last - before)) / ((now + later) * count)


def ideal_code(level):
    """Mean code for an input level in units of full scale."""
    return MIDSCALE * (1 + level)


def error_pct(mean_code, level):
    """Distance of a mean code from ideal, in per cent of full scale."""
    return abs(mean_code - ideal_code(level)) / MIDSCALE * 100


def line_deviation_pct(levels, means):
    """Largest distance of mean codes from their least-squares straight line, in per cent of full scale."""
    levels, means = np.asarray(levels, float), np.asarray(means, float)
    if len(levels) < 3 or len(levels) != len(means) or not np.all(np.isfinite(means)):
        raise MeasureError("a straight-line fit needs three or more finite means, one for each level")
    slope, offset = np.polyfit(levels, means, 1)
    return float(np.max(np.abs(means - (offset + slope * levels))) / MIDSCALE * 100)


def settled_from(codes_stream, input_cm_error, output_cm_error, target=MIDSCALE, window=8,
                 code_tolerance=0.5, cm_tolerance=0.01, tail=8):
    """First sample from which every later sample has both common modes and the running mean code near target."""
    codes_stream = np.asarray(codes_stream, float)
    count = len(codes_stream)
    if not (len(input_cm_error) == len(output_cm_error) == count):
        raise MeasureError("codes and common modes differ in length")
    running = np.full(count, np.inf)
    if count >= window:
        running[window - 1:] = np.convolve(codes_stream, np.ones(window) / window, "valid")
    good = (np.abs(running - target) <= code_tolerance) & (np.abs(input_cm_error) <= cm_tolerance) \
        & (np.abs(output_cm_error) <= cm_tolerance)
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if len(bad) else 0
    if count - first < tail:
        raise MeasureError(f"the loop never settled: only {count - first} good samples at the end of the run")
    return int(first)


def balance_point(stream, steps, least_gain=0.3, most_gain=1.5, residual_limit=0.05, condition_limit=1e3):
    """The code at which the integrator would stand still, from the steps of vop - von over each sample.

    steps[k] is the change over sample k in codes (2 Iu Ts / Cint a code). A sample's charge reaches the
    integrator partly within the sample and partly in the next one, so each step is fitted as
    now * (balance - code[k]) + later * (balance - code[k - 1]). Returns (balance, now, later, rms residual).
    """
    stream, steps = np.asarray(stream, float), np.asarray(steps, float)
    if len(stream) != len(steps) or len(stream) < 7 or not np.all(np.isfinite(steps)):
        raise MeasureError("a balance fit needs seven or more samples with a finite step each")
    design = np.column_stack([-stream[1:], -stream[:-1], np.ones(len(stream) - 1)])
    if np.linalg.cond(design) > condition_limit:
        raise MeasureError("the codes vary too little to fit the integrator's steps")
    (now, later, constant), *_ = np.linalg.lstsq(design, steps[1:], rcond=None)
    residual = float(np.sqrt(np.mean((design @ [now, later, constant] - steps[1:]) ** 2)))
    if not least_gain <= now + later <= most_gain or residual > residual_limit:
        raise MeasureError(f"the integrator's steps do not fit a one-sample lag (gains {now:.3f} and {later:.3f}, "
                           f"rms residual {residual:.4f} code)")
    return float(constant / (now + later)), float(now), float(later), residual
