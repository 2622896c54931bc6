#!/usr/bin/env python3
"""Integrator step bench: lag of vop - von behind one DAC cell"""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import rawfile  # noqa: E402
from transfer import logged_integer, logged_value, release_time, replica_capacitance, vector  # noqa: E402

BASE_CODE = 6
PULSE_CODE = BASE_CODE + 1
BASELINE_SAMPLES = 2
LATER_SAMPLES = 3
GRID = 0.25e-9
SLOPE_WINDOW = 10e-9
SLOPE_FRACTION = 0.9
# The response is cut 2 ns short of the next launch edge, before the next switching.
EDGE_GUARD = 2e-9
UNIT_SPREAD = 0.25
FIT_RESIDUAL_LIMIT = 0.05


class EdgeResponse(NamedTuple):
    wrong_way: float
    delay: float
    new_slope: float


class LagFit(NamedTuple):
    slope: float
    direct: float
    tau: float
    delay: float
    residual: float


class StepFigures(NamedTuple):
    unit: float
    cint: float
    pulse_edge: int
    shares: tuple
    rising: EdgeResponse
    falling: EdgeResponse
    fit: LagFit
    fitted_shares: tuple
    input_step: float
    input_peak: float
    input_cm_peak: float


def pulse_sample(stream, first):
    """The one sample at the pulse code, with every other sample from first on at the base code."""
    stream = np.asarray(stream)
    pulses = np.flatnonzero(stream[first:] == PULSE_CODE) + first
    others = np.delete(np.arange(first, len(stream)), pulses - first)
    if len(pulses) != 1 or np.any(stream[others] != BASE_CODE):
        raise codes.MeasureError(f"the codes from sample {first} are {stream[first:].tolist()}, where one "
                                 f"{PULSE_CODE} among {BASE_CODE}s was expected")
    return int(pulses[0])


def charge_shares(steps, pulse, baseline=BASELINE_SAMPLES, later=LATER_SAMPLES):
    """Share of the pulse's one code that shows in the step of each sample from the pulse on.

    steps are the changes of vop - von over each sample in codes; the mean of the baseline samples before the
    pulse is the steps' level without it. A code more gives a step one code lower, hence the sign.
    """
    steps = np.asarray(steps, float)
    if pulse < baseline or len(steps) < pulse + 1 + later:
        raise codes.MeasureError(f"{len(steps)} steps, where {baseline} before the pulse at {pulse} and "
                                 f"{later} after it were expected")
    level = steps[pulse - baseline:pulse].mean()
    return tuple(float(level - step) for step in steps[pulse:pulse + 1 + later])


def edge_response(time, wave, edge, span, reference_slope, direction):
    """wave after edge, less its extrapolation at reference_slope, in the expected direction, on a uniform grid."""
    grid = np.arange(0.0, span + GRID / 2, GRID)
    start = np.interp(edge, time, wave)
    response = direction * (np.interp(edge + grid, time, wave) - start - reference_slope * grid)
    return grid, response


def response_figures(grid, response):
    """Wrong-way excursion, delay until the slope holds 90% of its new value, and that new slope."""
    span = grid[-1]
    late = grid >= 0.75 * span
    new_slope = np.polyfit(grid[late], response[late], 1)[0]
    if not new_slope > 0:
        raise codes.MeasureError(f"the response takes up a slope of {new_slope:.4g} V/s, against the code's step")
    half = int(round(SLOPE_WINDOW / 2 / GRID))
    slope = (response[2 * half:] - response[:-2 * half]) / (2 * half * GRID)
    centre = grid[half:-half]
    early = centre <= 0.75 * span
    below = np.flatnonzero(early & (slope < SLOPE_FRACTION * new_slope))
    delay = 0.0
    if len(below):
        last = below[-1]
        if last + 1 < len(slope):
            level = SLOPE_FRACTION * new_slope
            delay = centre[last] + (level - slope[last]) / (slope[last + 1] - slope[last]) * GRID
        else:
            delay = centre[last]
    return EdgeResponse(max(0.0, -float(response.min())), float(delay), float(new_slope))


def lag_step(time, slope, direct, tau, delay):
    """Step response of an integrator behind (1 + s direct tau) / (1 + s tau), from delay on."""
    shifted = np.clip(time - delay, 0.0, None)
    return slope * (shifted - (1 - direct) * tau * (1 - np.exp(-shifted / tau)))


def fit_lag(grid, response):
    """Least-squares fit of lag_step to a response; slope in V/s, times in s."""
    nanoseconds, millivolts = grid * 1e9, response * 1e3
    late = grid >= 0.75 * grid[-1]
    start_slope = max(np.polyfit(nanoseconds[late], millivolts[late], 1)[0], 1e-6)

    def misfit(values):
        return lag_step(nanoseconds, *values) - millivolts

    found = least_squares(misfit, [start_slope, -1.0, 50.0, 2.0],
                          bounds=([0.0, -50.0, 0.5, 0.0], [np.inf, 1.0, 1000.0, 50.0]))
    slope, direct, tau, delay = found.x
    residual = float(np.sqrt(np.mean(found.fun ** 2))) * 1e-3
    scale = float(np.max(np.abs(response)))
    if not found.success or residual > FIT_RESIDUAL_LIMIT * scale:
        raise codes.MeasureError(f"the response does not fit a lagged integrator (rms residual {residual * 1e3:.3f} "
                                 f"mV of {scale * 1e3:.3f} mV)")
    return LagFit(slope * 1e6, float(direct), tau * 1e-9, delay * 1e-9, residual)


def fitted_shares(fit, ideal_slope, period, later=LATER_SAMPLES):
    """Shares of a one-period pulse in its own sample and the later ones, from a lag fit."""
    edges = period * np.arange(later + 2)

    def pulse(time):
        return lag_step(time, fit.slope, fit.direct, fit.tau, fit.delay) \
            - lag_step(time - period, fit.slope, fit.direct, fit.tau, fit.delay)

    return tuple(float(share) for share in np.diff(pulse(edges)) / (ideal_slope * period))


def plateau(time, wave, start, stop):
    """Mean of wave over the last quarter of an interval."""
    return codes.mean_between(time, wave, start + 0.75 * (stop - start), stop)


def step_figures(time, vod, vid, vic, edges, pulse, unit, cint, steps):
    """Every figure of the bench from vop - von, the virtual grounds' difference and common mode."""
    shares = charge_shares(steps, pulse)
    ideal_slope = 2 * unit / cint
    first_edge, second_edge, third_edge = edges[pulse], edges[pulse + 1], edges[pulse + 2]
    before = edges[pulse - BASELINE_SAMPLES]
    base_slope = (np.interp(first_edge, time, vod) - np.interp(before, time, vod)) / (first_edge - before)

    # a code more: vop - von should fall
    grid, rising = edge_response(time, vod, first_edge, second_edge - first_edge - EDGE_GUARD, base_slope, -1)
    rising_figures = response_figures(grid, rising)
    fit = fit_lag(grid, rising)
    period = second_edge - first_edge

    # and back: vop - von should take up the base slope again
    pulse_slope = base_slope - rising_figures.new_slope
    falling_grid, falling = edge_response(time, vod, second_edge, third_edge - second_edge - EDGE_GUARD,
                                          pulse_slope, +1)
    falling_figures = response_figures(falling_grid, falling)

    # the virtual grounds: difference before and in the pulse, and the common mode's largest move
    input_step = plateau(time, vid, first_edge, second_edge) - plateau(time, vid, before + period, first_edge)
    inside = (time >= first_edge) & (time <= second_edge)
    input_peak = float(np.max(np.abs(vid[inside] - plateau(time, vid, before + period, first_edge))))
    common = plateau(time, vic, before + period, first_edge)
    later = (time >= first_edge) & (time <= third_edge)
    input_cm_peak = float(np.max(np.abs(vic[later] - common)))
    return StepFigures(unit, cint, pulse, shares, rising_figures, falling_figures, fit,
                       fitted_shares(fit, ideal_slope, period), float(input_step), input_peak, input_cm_peak)


def measure(folder, vdd):
    log = (folder / "run.log").read_text(errors="replace")
    planned = logged_value(log, "planned_stop")
    pulse_edge = logged_integer(log, "pulse_edge", BASELINE_SAMPLES + 1)
    print("reading integrator_step.raw", file=sys.stderr)
    vectors = rawfile.read(folder / "integrator_step.raw")
    time = vectors["time"]
    if time[-1] < planned - 1e-9:
        raise codes.MeasureError(f"the run stopped at {time[-1] * 1e6:.4f} us, short of {planned * 1e6:.4f} us")

    # sample the codes from the first launch edge after release
    release = release_time(time, vector(vectors, "rst_n"), vdd)
    edges = codes.launch_edges(time, vector(vectors, "clk"), vdd, after=release)
    marks = [vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]
    stream = codes.sample_codes(time, marks, vdd, edges)
    pulse = pulse_sample(stream, pulse_edge - BASELINE_SAMPLES)
    if pulse != pulse_edge:
        raise codes.MeasureError(f"the pulse is in sample {pulse}, where the deck put it in sample {pulse_edge}")

    # scale the steps of vop - von to codes by the replicas
    cint = replica_capacitance(time, vector(vectors, "cref"))
    unit = codes.mean_between(time, vector(vectors, "i(vur)", "vur#branch"), edges[0], edges[len(stream)])
    if not abs(unit / codes.UNIT_CURRENT - 1) <= UNIT_SPREAD:
        raise codes.MeasureError(f"the unit-cell replica carries {unit * 1e9:.2f} nA")
    vod = vector(vectors, "vop") - vector(vectors, "von")
    at_edges = np.interp(edges[:len(stream) + 1], time, vod)
    steps = np.diff(at_edges) * cint / (2 * unit * np.diff(edges[:len(stream) + 1]))
    print("steps of vop - von in codes: " + " ".join(f"{step:+.4f}" for step in steps), file=sys.stderr)

    inp, inn = vector(vectors, "inp"), vector(vectors, "inn")
    return step_figures(time, vod, inp - inn, (inp + inn) / 2, edges, pulse, unit, cint, steps)


def report(figures):
    now, later, *rest = figures.shares
    fit = figures.fit
    ideal_slope = 2 * figures.unit / figures.cint

    # Only the share of the cell's current that the slope shows passes the OTA; the mixer's resistance takes the rest.
    slope_ratio = figures.rising.new_slope / ideal_slope
    gm = 2 * slope_ratio * figures.unit / abs(figures.input_step)
    lines = {
        "unit_na": figures.unit * 1e9,
        "cint_pf": figures.cint * 1e12,
        "share_now": now,
        "share_later": later,
        "share_after": sum(rest),
        "share_total": sum(figures.shares),
        "wrong_way_mv": figures.rising.wrong_way * 1e3,
        "slope_delay_ns": figures.rising.delay * 1e9,
        "slope_ratio": slope_ratio,
        "wrong_way_back_mv": figures.falling.wrong_way * 1e3,
        "slope_delay_back_ns": figures.falling.delay * 1e9,
        "lag_tau_ns": fit.tau * 1e9,
        "lag_direct": fit.direct,
        "lag_delay_ns": fit.delay * 1e9,
        "lag_gain": fit.slope / ideal_slope,
        "ramp_delay_ns": (fit.delay + (1 - fit.direct) * fit.tau) * 1e9,
        "lag_rms_mv": fit.residual * 1e3,
        "share_now_fit": figures.fitted_shares[0],
        "share_later_fit": figures.fitted_shares[1],
        "input_step_mv": figures.input_step * 1e3,
        "input_peak_mv": figures.input_peak * 1e3,
        "input_cm_peak_mv": figures.input_cm_peak * 1e3,
        "gm_input_us": gm * 1e6,
        "zero_gm_mhz": gm / (2 * np.pi * figures.cint) / 1e6,
        "pole_fit_mhz": 1 / (2 * np.pi * fit.tau) / 1e6,
    }
    for name, value in lines.items():
        print(f"{name} = {value:.5g}")
    if fit.direct < 0:
        print(f"zero_fit_mhz = {1 / (2 * np.pi * -fit.direct * fit.tau) / 1e6:.5g}")
    else:
        print(f"the fit has no right-half-plane zero (direct share {fit.direct:.3f})", file=sys.stderr)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder, float(os.environ["SIGNOFF_VDD"]))
    except (codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"integrator_step: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
