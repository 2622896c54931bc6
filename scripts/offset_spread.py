#!/usr/bin/env python3
"""Spread of the trimmed offset over mismatch, from the model's trim search, recorded in runs/offset_spread.txt"""

import argparse
import hashlib
import json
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
import model  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import sar  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402
import verify  # noqa: E402

ROOT = modulator.ROOT
CONFIG = "signoff/long/madder.toml"
BENCH = "offset_spread"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FOLDER = ROOT / "build" / "offset_spread"
RECORD = ROOT / "runs" / "offset_spread.txt"
MISMATCH_RECORD = ROOT / "runs" / "mismatch.txt"
MODEL_SOURCES = [ROOT / source for source in model.MODEL_SOURCES]
SEARCH_SOURCES = [sar.RTL, sar.MODEL, sar.CODE_BENCH]

DRAWS = 200
# Every corner draws with this seed, so draw n is the same die at each corner, scaled by that corner's sigmas.
DRAW_SEED = 1
LIMIT_PCT = 0.5
# The OTA's input offset stands across the mixer's 200 kOhm, which gives Vos / 100 kOhm of I(inp) - I(inn), the
# differential resistance that the model's mixer_resistance also takes.
MIXER_DIFFERENTIAL = model.MIXER_RESISTANCE
MEAN_SAMPLES = model.MEAN_SAMPLES
SETTLE_SAMPLES = model.SETTLE_SAMPLES
SIMULATION_TIMEOUT = sar.SIMULATION_TIMEOUT
DRAW_COLUMNS = ["draw", "seed", "untrimmed_na", "vos_mv", "code", "nominal_mean", "nominal_pct", "corner_mean",
                "corner_pct"]


class SpreadError(Exception):
    pass


def mismatch_sigmas(text, corner):
    """Sigmas of the untrimmed offset current (A) and the OTA input offset (V) at a corner, from make mismatch."""
    found = {}
    for figure, scale in (("untrimmed_na", 1e-9), ("offset_sys_mv", 1e-3)):
        values = re.findall(rf"(?m)^{figure} {re.escape(corner)}: mean \S+, sigma (\S+), ", text)
        if len(values) != 1:
            raise SpreadError(f"the mismatch record has {len(values)} sigmas of {figure} at {corner}, where one "
                              f"was expected")
        try:
            sigma = float(values[0]) * scale
        except ValueError:
            raise SpreadError(f"the sigma of {figure} at {corner} is '{values[0]}'") from None
        if not (np.isfinite(sigma) and sigma > 0):
            raise SpreadError(f"the sigma of {figure} at {corner} is {values[0]}")
        found[figure] = sigma
    return found["untrimmed_na"], found["offset_sys_mv"]


def draw_offsets(count, seed, sigma_current, sigma_voltage):
    """Untrimmed offset currents and OTA offset voltages, independent normal draws with zero mean."""
    if count < 1 or not (sigma_current > 0 and sigma_voltage > 0):
        raise SpreadError(f"cannot draw {count} offsets with sigmas {sigma_current:g} A and {sigma_voltage:g} V")
    unit = np.random.default_rng(seed).standard_normal((count, 2))
    return unit[:, 0] * sigma_current, unit[:, 1] * sigma_voltage


def spread(values, limit=LIMIT_PCT):
    """Count within the limit on either side, the worst by magnitude with its index, mean and sample sigma."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2:
        raise SpreadError(f"{values.size} trimmed offsets, where two or more were expected")
    if not np.all(np.isfinite(values)):
        raise SpreadError("a trimmed offset is not a finite number")
    worst = int(np.argmax(np.abs(values)))
    within = int(np.sum(np.abs(values) <= limit))
    return {"count": len(values), "within": within, "fraction": within / len(values), "worst_index": worst,
            "worst": float(values[worst]), "mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1))}


def search_output_code(text):
    """The code of one search from the bench's output, with the model's report lines left out."""
    kept = [line for line in text.splitlines()
            if not line.startswith(sar.MODEL_REPORT) or sar.TROUBLE.search(line)]
    return sar.parse_code("\n".join(kept))


def mean_code(log, codes_path, samples=MEAN_SAMPLES):
    """Mean of one model run's codes, refused if the run reported trouble."""
    if re.search(r"(?im)^(fatal|error)", log) or not re.search(rf"(?m)^madder_tb: wrote {samples} codes", log):
        raise SpreadError(f"the model run did not write its {samples} codes: {log.strip().splitlines()[-1:]}")
    return float(spectrum.read_codes(codes_path, samples).mean())


def offset_pct(mean):
    return (mean - codes.MIDSCALE) / codes.MIDSCALE * 100


def run(command, folder):
    """What a command printed, refused if it failed or wrote trouble to stderr."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpreadError(f"{command[0]}: {error}") from error
    if done.returncode != 0 or sar.TROUBLE.search(done.stderr):
        raise SpreadError(f"{' '.join(command)} exited with {done.returncode}: {done.stdout[-500:]}{done.stderr[-500:]}")
    return done.stdout


def compile_image(sources, top, image):
    command = ["iverilog", "-g2012"] + (["-s", top] if top else []) + ["-o", str(image)]
    run(command + [str(source) for source in sources], image.parent)
    return image


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def search(image, folder, lines):
    """The code that the compiled search bench finds around the model with these parameters."""
    parameters = write_lines(folder / "search_parameters.txt", lines)
    return search_output_code(run(["vvp", "-n", str(image), f"+madder_parameters={parameters}"], folder))


def convert(image, folder, name, lines, code):
    """Mean code of the model with these parameters and trim code, at zero input."""
    parameters = write_lines(folder / f"{name}_parameters.txt", lines)
    codes_path = folder / f"{name}.codes"
    log = run(["vvp", "-n", str(image), f"+madder_parameters={parameters}", f"+codes={codes_path}",
               f"+samples={MEAN_SAMPLES}", f"+settle={SETTLE_SAMPLES}", f"+trim={code}"], folder)
    return mean_code(log, codes_path)


def attached_lines(extracted, offset, seed):
    """Model parameter lines with the mixer attached and an input offset current."""
    feedback, ring_vod, ring_freq, gain, noise_rms = extracted
    return model.parameter_lines(feedback | {"offset": offset}, ring_vod, ring_freq, gain, noise_rms, seed)


def trim_weights(text):
    """The five trim weights of a model parameter file, in amperes."""
    found = dict(re.findall(r"(?m)^trim_weight (\d) (\S+)$", text))
    if sorted(found) != [str(bit) for bit in range(5)]:
        raise SpreadError(f"the parameter file has trim weights {sorted(found)}, where bits 0 to 4 were expected")
    try:
        return [float(found[str(bit)]) for bit in range(5)]
    except ValueError:
        raise SpreadError("a trim weight is not a number") from None


def trim_current(code, weights):
    """Differential trim current of a two's complement code from -16 to +15."""
    if not -16 <= code <= 15 or code != int(code):
        raise SpreadError(f"trim code {code} is outside -16..15")
    word = int(code) & 0x1F
    return sum(weight for bit, weight in enumerate(weights) if (word >> bit) & 1)


def write_draws(path, rows):
    lines = ["# " + " ".join(DRAW_COLUMNS)]
    for row in rows:
        lines.append(f"{row['draw']} {row['seed']} {row['untrimmed_na']:+.6f} {row['vos_mv']:+.6f} {row['code']:+d} "
                     f"{row['nominal_mean']:.6f} {row['nominal_pct']:+.6f} {row['corner_mean']:.6f} "
                     f"{row['corner_pct']:+.6f}")
    write_lines(path, lines)


def read_draws(path, count=DRAWS):
    """The draws table of one corner, refused unless it holds every draw in order."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != "# " + " ".join(DRAW_COLUMNS):
        raise SpreadError(f"{path} does not start with the draws table's heading")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != len(DRAW_COLUMNS):
                raise ValueError
            row = {name: float(field) for name, field in zip(DRAW_COLUMNS, fields)}
        except ValueError:
            raise SpreadError(f"{path} line {number}: '{line}' is not {len(DRAW_COLUMNS)} numbers") from None
        if not all(np.isfinite(value) for value in row.values()):
            raise SpreadError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if [row["draw"] for row in rows] != list(range(count)):
        raise SpreadError(f"{path} holds {len(rows)} draws, where draws 0 to {count - 1} in order were expected")
    return rows


def corner_run():
    """Under signoff: every draw's search at 1.2 V and 27 C, and its trimmed offset there and at the corner."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header, netlist = modulator.environment_files()
    sigma_current, sigma_voltage = mismatch_sigmas(MISMATCH_RECORD.read_text(), corner)
    currents, voltages = draw_offsets(DRAWS, DRAW_SEED, sigma_current, sigma_voltage)
    print(f"offset_spread: {DRAWS} draws at {corner}, sigma {sigma_current * 1e9:.3f} nA and "
          f"{sigma_voltage * 1e3:.4f} mV", file=sys.stderr)

    # model parameters at the corner's process, 1.2 V and 27 C, and at the corner, once for every draw
    print("offset_spread: model extraction at 1.2 V and 27 C", file=sys.stderr)
    search_header = trim.nominal_header(header, folder)
    nominal = model.extract(folder / "search_model", search_header, netlist, trim.SEARCH_VDD, trim.SEARCH_TEMPERATURE,
                            parallel=1)
    at_search = (vdd, temperature) == (trim.SEARCH_VDD, trim.SEARCH_TEMPERATURE)
    if at_search:
        at_corner = nominal
    else:
        print(f"offset_spread: model extraction at {vdd:g} V and {temperature:g} C", file=sys.stderr)
        at_corner = model.extract(folder / "corner_model", header, netlist, vdd, temperature, parallel=1)
    nominal_offset, corner_offset = nominal[0]["offset"], at_corner[0]["offset"]
    write_lines(folder / "nominal_model.txt", attached_lines(nominal, nominal_offset, 1))
    write_lines(folder / "corner_model.txt", attached_lines(at_corner, corner_offset, 1))
    print(f"offset_spread: model offset {nominal_offset * 1e9:+.3f} nA at 1.2 V and 27 C, "
          f"{corner_offset * 1e9:+.3f} nA at the corner", file=sys.stderr)

    # compile the search bench and the model bench once
    runs = folder / "draws"
    runs.mkdir(exist_ok=True)
    search_image = compile_image(SEARCH_SOURCES, "trim_search_tb", runs / "search.vvp")
    model_image = compile_image(MODEL_SOURCES, None, runs / "model.vvp")

    # systematic offset at the corner, untrimmed, with the mixer attached
    reference = offset_pct(convert(model_image, runs, "reference", attached_lines(at_corner, corner_offset, 1), 0))
    print(f"offset_spread: untrimmed systematic offset at the corner {reference:+.4f}% FS", file=sys.stderr)

    # search, then the trimmed offset with the mixer attached at 1.2 V and 27 C and at the corner
    rows = []
    for draw, (current, voltage) in enumerate(zip(currents, voltages)):
        seed = draw + 1
        code = search(search_image, runs, trim.search_parameters(nominal, nominal_offset + current, seed))
        mixer_current = voltage / MIXER_DIFFERENTIAL
        nominal_mean = convert(model_image, runs, "nominal",
                               attached_lines(nominal, nominal_offset + current + mixer_current, seed), code)
        corner_mean = nominal_mean if at_search else convert(
            model_image, runs, "corner", attached_lines(at_corner, corner_offset + current + mixer_current, seed), code)
        rows.append({"draw": draw, "seed": seed, "untrimmed_na": current * 1e9, "vos_mv": voltage * 1e3, "code": code,
                     "nominal_mean": nominal_mean, "nominal_pct": offset_pct(nominal_mean), "corner_mean": corner_mean,
                     "corner_pct": offset_pct(corner_mean)})
        if (draw + 1) % 20 == 0:
            print(f"offset_spread: {draw + 1} of {DRAWS} draws done", file=sys.stderr)
    write_draws(folder / "draws.txt", rows)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset_spread: simulations took {used.ru_utime + used.ru_stime:.0f} CPU-s", file=sys.stderr)
    result = spread([row["corner_pct"] for row in rows])
    print(f"offset_nominal_na = {nominal_offset * 1e9:.4f}")
    print(f"offset_corner_na = {corner_offset * 1e9:.4f}")
    print(f"reference_pct = {reference:.6f}")
    print(f"within_fraction = {result['fraction']:.4f}")
    print(f"worst_pct = {result['worst']:.6f}")
    print(f"worst_draw = {result['worst_index']}")
    print(f"mean_pct = {result['mean']:.6f}")
    print(f"sigma_pct = {result['sigma']:.6f}")
    return 0


def corner_folder(corner):
    """The one case folder that signoff sim made for a corner's run."""
    found = [path for path in (FOLDER / corner / "sim" / "spec" / BENCH).glob("*") if path.is_dir()]
    if len(found) != 1:
        raise SpreadError(f"{len(found)} case folders for {BENCH} at {corner}")
    return found[0]


def source_hash(paths):
    return hashlib.sha256(b"".join(Path(path).read_bytes() for path in paths)).hexdigest()[:12]


def corner_record(corner):
    """Statistics, hashes and cost of one corner's finished run, or its failure."""
    record = {"corner": corner}
    status = FOLDER / corner / "job.json"
    if not status.exists():
        return record | {"failure": "not run"}
    record |= json.loads(status.read_text())
    try:
        case = corner_folder(corner)
        rows = read_draws(case / "draws.txt")
        record["sigmas"] = mismatch_sigmas(MISMATCH_RECORD.read_text(), corner)
        record["spread"] = spread([row["corner_pct"] for row in rows])
        record["nominal"] = spread([row["nominal_pct"] for row in rows])
        record["drift"] = spread([row["corner_pct"] - row["nominal_pct"] for row in rows], limit=float("inf"))
        record["codes"] = (min(row["code"] for row in rows), max(row["code"] for row in rows))
        record["worst_row"] = rows[record["spread"]["worst_index"]]
        weights = trim_weights((case / "nominal_model.txt").read_text())
        residues = [row["untrimmed_na"] * 1e-9 + trim_current(row["code"], weights) for row in rows]
        record["residue"] = spread(residues, limit=weights[0] / 2)
        record["step"] = weights[0]
        log = (case / "command.log").read_text(errors="replace")
        for name in ("offset_nominal_na", "offset_corner_na", "reference_pct"):
            found = re.findall(rf"(?m)^{name} = (\S+)$", log)
            if len(found) != 1:
                raise SpreadError(f"the run's log has {len(found)} values of {name}, where one was expected")
            record[name] = float(found[0])
        nominal_deck = case / "search_model" / "feedback" / "deck.sp"
        corner_deck = case / "corner_model" / "feedback" / "deck.sp"
        record["nominal_header"], record["netlist"] = verify.circuit_hashes(nominal_deck)
        record["corner_header"], corner_netlist = verify.circuit_hashes(corner_deck if corner_deck.exists()
                                                                         else nominal_deck)
        if corner_netlist != record["netlist"]:
            raise SpreadError(f"the two extractions read netlists {record['netlist']} and {corner_netlist}")
        record["parameters"] = source_hash([case / "nominal_model.txt", case / "corner_model.txt"])
    except (SpreadError, verify.VerifyError, OSError, KeyError, ValueError) as error:
        record["failure"] = str(error)
    return record


def write_record(wall=None):
    records = [corner_record(corner) for corner in CORNERS]
    lines = ["# Trimmed offset over mismatch from the model's trim search, written by scripts/offset_spread.py "
             "(make offset_spread)",
             f"# {CONFIG}, bench {BENCH}: model parameters from the block benches (DAC array extracted, other blocks "
             "schematic) at the corner's process, 1.2 V and 27 C for the search, and at the corner",
             f"# each corner: {DRAWS} draws with seed {DRAW_SEED} of the untrimmed offset current and the OTA input offset "
             "from normal distributions with the sigmas of runs/mismatch.txt; draw n is the same die at each corner",
             "# search: rtl/trim_sar.sv around the model in Icarus with the input open, the untrimmed offset at the "
             "model's input offset, model noise seed n + 1",
             f"# trimmed offset: the model with the found code and the mixer attached (Vos / {MIXER_DIFFERENTIAL / 1e3:.0f} "
             f"kOhm added to the input offset), mean of {MEAN_SAMPLES} codes after {SETTLE_SAMPLES}, at 1.2 V and 27 C "
             "(nominal) and at the corner; drift is the difference",
             "# the drawn offsets are the same at 1.2 V and 27 C and at the corner, so drift holds the change of the "
             "model's own parameters (systematic offset, trim weights, unit currents, ring and OTA gain) and not that of "
             "the mismatch",
             "# residue: untrimmed offset plus the found code's trim current at 1.2 V and 27 C (the search's own error, "
             "worst of the draws), over_half: draws whose residue exceeds half the least trim step",
             f"# model sources {source_hash(MODEL_SOURCES)}, search sources {source_hash(SEARCH_SOURCES)}",
             f"# written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}", ""]
    heading = (f"{'corner':<8} {'sigma_nA':>8} {'sigma_mV':>8} {'within':>8} {'worst%':>8} {'draw':>4} {'mean%':>8} "
               f"{'sigma%':>7} {'nominal_mean%':>13} {'nominal_sigma%':>14} {'drift%':>7} {'codes':>7} {'residue_nA':>10} "
               f"{'over_half':>9} "
               f"{'netlist':>12} {'header_1.2V':>12} {'header':>12} {'params':>12}  cost")
    lines.append(heading)
    total = 0.0
    for record in records:
        if "cpu_s" in record:
            total += record["cpu_s"]
        cost = f"{record['cpu_s']:.0f} CPU-s, {record['wall_s']:.0f} s wall" if "cpu_s" in record else "not run"
        if "failure" in record:
            lines.append(f"{record['corner']:<8} FAILED: {record['failure']} ({cost})")
            continue
        result, nominal, drift = record["spread"], record["nominal"], record["drift"]
        lines.append(f"{record['corner']:<8} {record['sigmas'][0] * 1e9:>8.3f} {record['sigmas'][1] * 1e3:>8.4f} "
                     f"{result['fraction']:>8.3f} {result['worst']:>+8.4f} {result['worst_index']:>4d} "
                     f"{result['mean']:>+8.4f} {result['sigma']:>7.4f} {nominal['mean']:>+13.4f} "
                     f"{nominal['sigma']:>14.4f} {drift['mean']:>+7.4f} {record['codes'][0]:>+3.0f}..{record['codes'][1]:<+3.0f} "
                     f"{record['residue']['worst'] * 1e9:>+10.3f} {record['residue']['count'] - record['residue']['within']:>9d} "
                     f"{record['netlist']:>12} {record['nominal_header']:>12} {record['corner_header']:>12} "
                     f"{record['parameters']:>12}  {cost}")
    lines += ["", "## worst draw and systematic offsets"]
    for record in records:
        if "failure" in record:
            continue
        row = record["worst_row"]
        lines.append(f"{record['corner']}: worst draw {row['draw']:.0f} (model seed {row['seed']:.0f}): untrimmed "
                     f"{row['untrimmed_na']:+.3f} nA, Vos {row['vos_mv']:+.4f} mV, code {row['code']:+.0f}, trimmed "
                     f"{row['nominal_pct']:+.4f}% FS at 1.2 V and 27 C, {row['corner_pct']:+.4f}% FS at the corner; "
                     f"{record['spread']['within']} of {record['spread']['count']} within {LIMIT_PCT}% FS; model "
                     f"offset {record['offset_nominal_na']:+.3f} nA at 1.2 V and 27 C, {record['offset_corner_na']:+.3f} "
                     f"nA at the corner; untrimmed with the mixer {record['reference_pct']:+.4f}% FS at the corner; "
                     f"drift sigma {record['drift']['sigma']:.4f}% FS")
    lines += ["", f"total {total:.0f} CPU-s" + (f", {wall:.0f} s wall for the corners one after another"
                                                 if wall is not None else "")]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def driver(arguments):
    wall = None
    if not arguments.report:
        selected = [verify.Job(corner, BENCH, corner, {}) for corner in CORNERS]
        started = time.time()
        verify.run_jobs(selected, arguments.jobs, folder=FOLDER, done=lambda: None,
                        words=lambda job, out: ["signoff", "sim", CONFIG, BENCH, "--corner", job.corner, "-j", "1",
                                                "--out", str(out)])
        wall = time.time() - started
        (FOLDER / "wall.json").write_text(json.dumps({"wall_s": wall, "jobs": arguments.jobs}))
    elif (FOLDER / "wall.json").exists():
        saved = json.loads((FOLDER / "wall.json").read_text())
        wall = saved["wall_s"] if saved["jobs"] == 1 else None
    write_record(wall)
    print(RECORD.read_text())
    failed = [record["corner"] for record in map(corner_record, CORNERS) if "failure" in record]
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-run", action="store_true", help="one corner's draws, as signoff runs it")
    parser.add_argument("--jobs", type=int, default=1, help="corners side by side")
    parser.add_argument("--report", action="store_true", help="rewrite the record from the finished runs")
    arguments = parser.parse_args()
    if not arguments.corner_run:
        return driver(arguments)
    try:
        return corner_run()
    except (KeyError, ValueError, SpreadError, model.ModelError, modulator.RunError, sar.BenchError,
            spectrum.SpectrumError, codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"offset_spread: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
