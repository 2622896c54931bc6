#!/usr/bin/env python3
"""Real-number model bench"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import spectrum  # noqa: E402
import transfer  # noqa: E402

ROOT = modulator.ROOT
FULL_SCALE = 3.25e-6
SAMPLE_RATE = 2.048e6
BAND = 50e3
TONE = 10e3
TONE_DBFS = -12.0
TONE_SAMPLES = 16384
MEAN_SAMPLES = 4096
SETTLE_SAMPLES = 1024
AGREEMENT_LEVEL = 0.4
MIXER_RESISTANCE = 100e3
UNIT_CODES = range(-8, 8)
UNIT_ENDS = (-8, 7)
BOLTZMANN = 1.380649e-23
THERMAL_TOLERANCE = 0.1
PARALLEL = 3
MODEL_SOURCES = ["model/madder.sv", "model/madder_tb.sv"]

# DC grid of the transconductor sweep, and the steps of the ring transients, in volts of vop - von.
# The ring runs only at a few steps, because under the configuration's option set a transient costs about 32 CPU-s
# per simulated us (429 CPU-s for 13.5 us at tt). Its frequency per ampere of ictl is interpolated between them,
# and ictl comes from the DC grid.
GRID_START, GRID_STEP, GRID_POINTS = -0.3, 0.025, 37
GRID = [round(GRID_START + GRID_STEP * index, 3) for index in range(GRID_POINTS)]
# Three transients run side by side, of about equal length.
RING_STEPS = ([-0.1], [0.0], [0.15, 0.6])
RING_SETTLE = 0.3e-6
# A window of 1.2 periods at the least gain holds one whole period of at least one phase: every phase rises once a
# period, and no two rising edges of the ring are more than 2/13 of a period apart.
RING_PERIODS = 1.2
PHASES = 13
# Slower than any corner in hertz per ampere, so that every window holds two whole periods.
RING_GAIN_LEAST = 0.2e12


class ModelError(Exception):
    pass


def pin_bits(code, width):
    """Two's complement bits of a code, least significant first."""
    if not -(1 << (width - 1)) <= code < (1 << (width - 1)):
        raise ModelError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def rotation_marks(start, code, cells=codes.CELLS):
    """Marks of a code whose toggled phases begin at a given cell."""
    return [int((cell - start) % cells < code) for cell in range(cells)]


def feedback_control(vdd):
    """Control lines of the feedback DC deck, each printing one differential input current."""
    lines = [".control"]

    def marks(levels):
        for cell, level in enumerate(levels):
            lines.extend([f"alter vd{cell} dc = {level * vdd}", f"alter vdn{cell} dc = {(1 - level) * vdd}"])

    def pins(name, bits):
        lines.extend(f"alter v{name}{bit} dc = {level * vdd}" for bit, level in enumerate(bits))

    def measure(name):
        lines.extend(["op", f"let {name} = i(vinp) - i(vinn)", f"print {name}"])

    # every cell to one side at each unit-current code
    for code in UNIT_CODES:
        pins("iu", pin_bits(code, 4))
        marks([0] * codes.CELLS)
        measure(f"zero_{code + 8}")
        marks([1] * codes.CELLS)
        measure(f"full_{code + 8}")
    pins("iu", pin_bits(0, 4))

    # one cell at a time
    for cell in range(codes.CELLS):
        marks([int(index == cell) for index in range(codes.CELLS)])
        measure(f"single_{cell}")

    # codes 6 and 7 at every rotation
    for start in range(codes.CELLS):
        for code in (6, 7):
            marks(rotation_marks(start, code))
            measure(f"rotation_{start}_{code}")

    # trim bits one at a time
    marks([0] * codes.CELLS)
    for bit in range(5):
        pins("tr", [int(index == bit) for index in range(5)])
        measure(f"trim_{bit}")
    pins("tr", [0] * 5)

    # integrating capacitor
    lines += ["ac lin 1 100k 100k", "let cint = abs(imag(i(vcap)))/(2*pi*100e3)", "print cint"]
    return lines + ["quit", ".endc"]


def feedback_names():
    names = [f"zero_{code + 8}" for code in UNIT_CODES] + [f"full_{code + 8}" for code in UNIT_CODES]
    names += [f"single_{cell}" for cell in range(codes.CELLS)]
    names += [f"rotation_{start}_{code}" for start in range(codes.CELLS) for code in (6, 7)]
    return names + [f"trim_{bit}" for bit in range(5)] + ["cint"]


def printed_values(log, names):
    """Values that a deck printed as 'name = number', exactly one of each."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise ModelError(f"the run log has {len(found)} values of {name}, where one was expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"{name} is '{found[0]}' in the run log") from None
        if not np.isfinite(values[name]):
            raise ModelError(f"{name} is {found[0]} in the run log")
    return values


def feedback_parameters(values):
    """Unit currents, unit-code scales, offset, trim weights and Cint from the feedback DC currents."""
    empty = values["zero_8"]
    units = [(empty - values[f"single_{cell}"]) / 2 for cell in range(codes.CELLS)]

    # refuse currents that no working feedback path gives
    if not all(0.5 * codes.UNIT_CURRENT < unit < 1.5 * codes.UNIT_CURRENT for unit in units):
        raise ModelError("a DAC unit current lies outside half to one and a half of 250 nA")
    if not 5e-12 < values["cint"] < 20e-12:
        raise ModelError(f"Cint is {values['cint']:g} F")

    swing = {code: values[f"zero_{code + 8}"] - values[f"full_{code + 8}"] for code in UNIT_CODES}
    scales = {code: swing[code] / swing[0] for code in UNIT_CODES}
    rotations = [values[f"rotation_{start}_{code}"] for start in range(codes.CELLS) for code in (6, 7)]
    offset = float(np.mean(rotations))
    weights = [values[f"trim_{bit}"] - empty for bit in range(5)]

    ordered = [scales[code] for code in UNIT_CODES]
    if not all(later > earlier for earlier, later in zip(ordered, ordered[1:])):
        raise ModelError("the unit current does not rise with the unit-current code")
    return {"units": units, "scales": scales, "offset": offset, "weights": weights, "cint": values["cint"]}


def sweep_control(start, step, count):
    """Control lines of the transconductor DC sweep, printing ictl at each vod."""
    # One DC sweep starts each point from the last, which converged where separate operating points did not
    # (with the degeneration a tenth of its size, at vod = 0.175 V at tt).
    lines = [".control", f"dc vdiff {start} {start + step * (count - 1) + step / 2} {step}", "let ictl = i(vsense)"]
    for index in range(count):
        lines += [f"let ictl_{index} = ictl[{index}]", f"print ictl_{index}"]
    return lines + ["quit", ".endc"]


def ring_schedule(steps, currents):
    """(vod, start, measure from, end) of each step of a ring transient, sized by its ictl."""
    schedule = []
    now = 0.0
    for vod, current in zip(steps, currents):
        if not current > 0:
            raise ModelError(f"ictl is {current:g} A at vod = {vod:g} V, so the ring would stop")
        window = RING_PERIODS / (RING_GAIN_LEAST * current)
        schedule.append((vod, now, now + RING_SETTLE, now + RING_SETTLE + window))
        now += RING_SETTLE + window
    return schedule


def ring_source(schedule):
    """PWL source of vdiff with 10 ns edges between steps."""
    points = []
    for vod, start, _, end in schedule:
        points += [(start + (10e-9 if start > 0 else 0.0), vod), (end, vod)]
    text = " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points)
    words = text.split()
    lines = ["Vdiff vdiff 0 pwl("]
    for first in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[first:first + 8]))
    lines.append("+ )")
    return lines


def ring_transient(schedule):
    """Source, analysis and output lines of a ring transient."""
    phases = " ".join(f"v(p{index})" for index in range(PHASES))
    return ring_source(schedule) + [f".tran 2n {schedule[-1][3]:.6e} 0 10n", ".control", "run", "set filetype=binary",
                                    f"write ring.raw {phases} v(vdiff) i(vsense)", "quit", ".endc"]


def ring_curve(grid, currents, steps, frequencies):
    """Ring frequency on the grid: ictl times the ring's hertz per ampere, interpolated between the steps."""
    grid, currents = np.asarray(grid, float), np.asarray(currents, float)
    steps, frequencies = np.asarray(steps, float), np.asarray(frequencies, float)
    at_steps = np.interp(steps, grid, currents)
    gain = np.interp(grid, steps, frequencies / at_steps)
    return np.maximum(0.0, gain * currents)


def ring_frequencies(time, phases, vdd, schedule):
    """Mean frequency over the whole periods of every phase inside each step's measuring window.

    Each phase that rises twice or more gives whole periods; their count over their summed length is the frequency.
    Whole periods only, because p0 carries more load than the other phases and its edges are spaced unequally.
    """
    frequencies = []
    rising = [codes.crossings(time, phase, vdd / 2, +1) for phase in phases]
    for vod, _, begin, end in schedule:
        periods, length = 0, 0.0
        for edges in rising:
            inside = edges[(edges >= begin) & (edges <= end)]
            if len(inside) >= 2:
                periods += len(inside) - 1
                length += inside[-1] - inside[0]
        if periods == 0:
            raise ModelError(f"no phase rises twice in the step at vod = {vod:g} V, where one whole period is needed")
        frequencies.append(periods / length)
    return frequencies


def check_thermal(values, temperature):
    """Refuse a noise run whose poly resistors make no thermal noise."""
    expected = 4 * BOLTZMANN * (temperature + 273.15)
    for name in ("rppd_kt4", "rhigh_kt4"):
        if abs(values[name] / expected - 1) > THERMAL_TOLERANCE:
            raise ModelError(f"{name} is {values[name]:.4g}, where 4kT = {expected:.4g} was expected")


def loop_coefficient(vod, frequency, unit, cint, period=1 / SAMPLE_RATE, step=0.025):
    """Code change per sample for one code of feedback, at the vod where the ring runs at a quarter of the sample rate."""
    vod, frequency = np.asarray(vod, float), np.asarray(frequency, float)
    target = 1 / (4 * period)
    if not (frequency[0] < target < frequency[-1]) or np.any(np.diff(vod) <= 0):
        raise ModelError("the ring curve does not cross a quarter of the sample rate")

    def curve(level):
        slope_low = (frequency[1] - frequency[0]) / (vod[1] - vod[0])
        if level < vod[0]:
            return max(0.0, frequency[0] + slope_low * (level - vod[0]))
        return float(np.interp(level, vod, frequency))

    low, high = vod[0], vod[-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(middle) < target else (low, middle)
    slope = (curve(middle + step) - curve(middle - step)) / (2 * step)
    return 2 * codes.CELLS * period * slope * 2 * unit * period / cint


def parameter_lines(feedback, ring_vod, ring_freq, gain, noise_rms, seed, mixer_resistance=MIXER_RESISTANCE):
    """Lines of the model's parameter file, 'name index value'."""
    lines = [f"cint 0 {feedback['cint']:.9e}", f"ota_gain 0 {gain:.9e}", f"mixer_resistance 0 {mixer_resistance:.9e}",
             f"offset 0 {feedback['offset']:.9e}", f"noise_rms 0 {noise_rms:.9e}", f"noise_band 0 {BAND:.9e}",
             f"sample_period 0 {1 / SAMPLE_RATE:.12e}", f"seed 0 {seed}"]
    lines += [f"unit {cell} {unit:.9e}" for cell, unit in enumerate(feedback["units"])]
    lines += [f"unit_scale {code} {feedback['scales'][code]:.9e}" for code in UNIT_CODES]
    lines += [f"trim_weight {bit} {weight:.9e}" for bit, weight in enumerate(feedback["weights"])]
    for index, (vod, frequency) in enumerate(zip(ring_vod, ring_freq)):
        lines += [f"ring_vod {index} {vod:.9e}", f"ring_freq {index} {frequency:.9e}"]
    return lines


def run_limited(jobs, parallel=PARALLEL):
    """Run (name, start, finish) jobs, at most parallel at once, and return their results by name."""
    waiting, running, results = list(jobs), [], {}
    while waiting or running:
        while waiting and len(running) < parallel:
            name, start, finish = waiting.pop(0)
            print(f"model: starting {name}", file=sys.stderr)
            running.append((name, start(), finish))
        time.sleep(0.5)
        for entry in list(running):
            name, process, finish = entry
            if process.poll() is not None:
                running.remove(entry)
                results[name] = finish(process)
                print(f"model: {name} done", file=sys.stderr)
    return results


def spice_job(name, deck):
    return name, lambda: modulator.start(deck), lambda process: modulator.finish(process, deck)


def model_job(name, folder, executable, parameters, samples, settings):
    """A vvp run of the model testbench that writes its codes to NAME.codes."""
    codes_path = folder / f"{name}.codes"
    log_path = folder / f"{name}.log"
    command = ["vvp", "-n", str(executable), f"+madder_parameters={parameters}", f"+codes={codes_path}",
               f"+samples={samples}", f"+settle={SETTLE_SAMPLES}"] + [f"+{key}={value}" for key, value in settings.items()]

    def start():
        return subprocess.Popen(command, cwd=folder, stdout=open(log_path, "w"), stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)

    def finish(process):
        log = log_path.read_text(errors="replace")
        if process.wait() != 0 or re.search(r"(?m)^(FATAL|ERROR)", log):
            raise ModelError(f"the model run {name} failed, see {log_path}")
        found = re.findall(r"lambda = (\S+) at u = (-?\d+)", log)
        if len(found) != 1:
            raise ModelError(f"the model run {name} printed {len(found)} loop coefficients, where one was expected")
        return float(found[0][0]), spectrum.read_codes(codes_path, samples)

    return name, start, finish


def tone_settings(unit_code):
    amplitude = FULL_SCALE * 10 ** (TONE_DBFS / 20)
    return {"amplitude": f"{amplitude:.9e}", "frequency": f"{TONE:.6f}", "unit": unit_code}


def extract(folder, header, netlist, vdd, temperature, parallel=PARALLEL):
    """Block runs at the corner, reduced to the model's parameters."""
    ring_body = modulator.deck_body("benches/model/ring_curve.sp")

    # transconductor sweep and OTA gain
    decks = {"sweep": modulator.write_deck(folder / "sweep", "ictl sweep", header, netlist,
                                           ring_body + ["Vdiff vdiff 0 dc 0"] + sweep_control(GRID_START, GRID_STEP, GRID_POINTS), {}),
             "ota": modulator.write_deck(folder / "ota", "ota gain", header, netlist,
                                         modulator.deck_body("benches/blocks/ota_dc.sp"), {})}
    logs = run_limited([spice_job(name, deck) for name, deck in decks.items()], parallel)
    currents = list(printed_values(logs["sweep"], [f"ictl_{index}" for index in range(len(GRID))]).values())

    # ring transients, feedback and noise
    schedules = [ring_schedule(steps, np.interp(steps, GRID, currents)) for steps in RING_STEPS]
    decks = {}
    for index, schedule in enumerate(schedules):
        decks[f"ring{index}"] = modulator.write_deck(folder / f"ring{index}", "ring curve", header, netlist,
                                                     ring_body + ring_transient(schedule), {})
    body = modulator.deck_body("benches/model/feedback_dc.sp") + feedback_control(vdd)
    decks["feedback"] = modulator.write_deck(folder / "feedback", "feedback at DC", header, netlist, body, {})
    decks["noise"] = modulator.write_deck(folder / "noise", "input noise", header, netlist,
                                          modulator.deck_body("benches/model/noise.sp"), {})
    logs |= run_limited([spice_job(name, deck) for name, deck in decks.items()], parallel)

    # ring curve
    steps, frequencies = [], []
    for index, schedule in enumerate(schedules):
        vectors = rawfile.read(decks[f"ring{index}"].parent / "ring.raw")
        phases = [transfer.vector(vectors, f"p{phase}") for phase in range(PHASES)]
        frequencies += ring_frequencies(vectors["time"], phases, vdd, schedule)
        steps += [step[0] for step in schedule]
    if list(steps) != sorted(steps):
        raise ModelError(f"the ring steps {steps} are not in rising order")
    for vod, frequency in zip(steps, frequencies):
        print(f"model: ring at vod {vod * 1e3:+.0f} mV runs at {frequency / 1e3:.2f} kHz", file=sys.stderr)
    ring_freq = ring_curve(GRID, currents, steps, frequencies)
    if np.any(np.diff(ring_freq) < -0.02 * ring_freq[1:]):
        raise ModelError("the ring frequency falls as vod rises")

    # feedback, OTA gain and noise
    feedback = feedback_parameters(printed_values(logs["feedback"], feedback_names()))
    gain = 10 ** (printed_values(logs["ota"], ["ota_gain_db"])["ota_gain_db"] / 20)
    noise = printed_values(logs["noise"], ["inoise_total", "rppd_kt4", "rhigh_kt4"])
    check_thermal(noise, temperature)
    return feedback, list(GRID), list(ring_freq), gain, noise["inoise_total"]


def prepare(folder, header, netlist, vdd, temperature, seed):
    """Block runs at the corner, the model's parameter file, the loop coefficient they give, and the model built."""
    feedback, ring_vod, ring_freq, gain, noise_rms = extract(folder, header, netlist, vdd, temperature)
    parameters = folder / "madder_parameters.txt"
    lines = parameter_lines(feedback, ring_vod, ring_freq, gain, noise_rms, seed)
    parameters.write_text("\n".join(lines) + "\n")
    mean_unit = float(np.mean(feedback["units"]))
    print(f"model: unit current {mean_unit * 1e9:.2f} nA mean, offset {feedback['offset'] * 1e9:.2f} nA, "
          f"OTA gain {20 * np.log10(gain):.1f} dB, Cint {feedback['cint'] * 1e12:.3f} pF, in-band noise "
          f"{noise_rms * 1e9:.3f} nA rms (estimate from .noise)", file=sys.stderr)
    expected = loop_coefficient(ring_vod, ring_freq, mean_unit, feedback["cint"])

    # compile the model
    executable = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + [str(ROOT / source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    return parameters, executable, expected


def level_job(folder, executable, parameters):
    return model_job("level", folder, executable, parameters, MEAN_SAMPLES,
                     {"level": f"{AGREEMENT_LEVEL * FULL_SCALE:.9e}"})


def corner_settings():
    """Folder, supply, temperature and seed of the corner that signoff runs."""
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
            1 + int(os.environ.get("SIGNOFF_SEED") or 0))


def main():
    try:
        folder, vdd, temperature, seed = corner_settings()
        header, netlist = modulator.environment_files()
        parameters, executable, expected = prepare(folder, header, netlist, vdd, temperature, seed)

        # run the model: the tone at u = 0 and at both ends of the unit-current range, and the +0.4 FS level
        jobs = [model_job("tone", folder, executable, parameters, TONE_SAMPLES, tone_settings(0)),
                level_job(folder, executable, parameters)]
        jobs += [model_job(f"tone_u{code:+d}", folder, executable, parameters, TONE_SAMPLES, tone_settings(code))
                 for code in UNIT_ENDS]
        runs = run_limited(jobs)

        # reduce the model runs
        lambda_tone, tone_codes = runs["tone"]
        if abs(lambda_tone / expected - 1) > 1e-6:
            raise ModelError(f"the model's loop coefficient {lambda_tone:.6f} differs from the bench's {expected:.6f}")
        sndr = spectrum.sndr_db(tone_codes, SAMPLE_RATE, TONE, BAND)
        model_mean = float(runs["level"][1].mean())
        ends = {code: (runs[f"tone_u{code:+d}"][0], spectrum.sndr_db(runs[f"tone_u{code:+d}"][1], SAMPLE_RATE, TONE, BAND))
                for code in UNIT_ENDS}
    except (KeyError, ValueError, ModelError, modulator.RunError, codes.MeasureError, rawfile.RawError,
            spectrum.SpectrumError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.4f}")
    print(f"lambda = {lambda_tone:.6f}")
    print(f"code_mean_model = {model_mean:.6f}")
    for code, (coefficient, figure) in ends.items():
        name = f"m{-code}" if code < 0 else f"p{code}"
        print(f"sndr_u{name}_db = {figure:.4f}")
        print(f"lambda_u{name} = {coefficient:.6f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: simulations took {used.ru_utime + used.ru_stime:.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
