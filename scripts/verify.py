#!/usr/bin/env python3
"""Whole-modulator runs to completion, recorded in runs/verify.txt"""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
# overload.py and the scripts it imports import this file as verify: one module when it runs as a script, so
# that its exceptions are the ones caught here
if __name__ == "__main__":
    sys.modules["verify"] = sys.modules["__main__"]
import agreement  # noqa: E402
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import startup  # noqa: E402
import transfer  # noqa: E402
import trim  # noqa: E402


ROOT = modulator.ROOT
CONFIG = "signoff/long/madder.toml"
POINTS = 999999
CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [-0.4, 0.0, 0.4]
AGREEMENT_LEVEL = 0.4
FOLDER = ROOT / "build" / "verify"
RECORD = ROOT / "runs" / "verify.txt"
LATE_RELEASE = "2u"
# benches whose stopped runs go on from checkpoints
CONTINUED = ("transfer", "startup")

# step check: 10 settling samples and 12 measured, against a configuration run that measures 32
STEP_SETTLE = 10
STEP_SAMPLES = 12
LONG_SAMPLES = 32
SHORT_SAMPLES = 8
STEP_RELTOL = 1e-5
STEP_TMAX = "4n"
SUPPLY_TOLERANCE = 0.01
VOD_TOLERANCE = 3e-3
WINDOW_TOLERANCE = 0.01


class Job(NamedTuple):
    name: str
    bench: str
    corner: str
    settings: dict


class VerifyError(Exception):
    pass


def jobs():
    """Every run, the longest first: the reltol/10 run, then the long configuration run, then by code."""
    step = {"level": AGREEMENT_LEVEL, "settle": STEP_SETTLE}
    listed = [Job("step_reltol", "transfer", "tt", step | {"samples": STEP_SAMPLES, "reltol": STEP_RELTOL}),
              Job("step_configuration", "transfer", "tt", step | {"samples": LONG_SAMPLES})]
    listed += [Job(f"transfer_{corner}_{level:+.1f}", "transfer", corner, {"level": level})
               for corner in CORNERS for level in LEVELS if level > 0]
    listed += [Job(f"startup_{corner}", "startup", corner, {}) for corner in CORNERS]
    # reset released 1 us after the end of the supply ramp, where the ring's bias has come up
    listed += [Job(f"startup_late_{corner}", "startup", corner, {"release": LATE_RELEASE}) for corner in CORNERS]
    listed += [Job("step_tmax", "transfer", "tt", step | {"samples": STEP_SAMPLES, "tmax": STEP_TMAX})]
    listed += [Job(f"transfer_{corner}_{level:+.1f}", "transfer", corner, {"level": level})
               for level in sorted(LEVELS, reverse=True) if level <= 0 for corner in CORNERS]
    listed += [Job(f"trim_{corner}", "trim", corner, {}) for corner in CORNERS]
    listed += [Job(f"model_{corner}", "model", corner, {}) for corner in CORNERS]
    return listed


def command(job, out):
    words = ["signoff", "sim", CONFIG, job.bench, "--corner", job.corner, "-j", "1", "--out", str(out),
             "-D", f"points={POINTS}"]
    if job.bench in ("transfer", "startup"):
        for name, value in (job.settings | {"points": POINTS}).items():
            words += ["--at", f"{name}={value}"]
    return words


def run_jobs(selected, parallel, folder=None, done=None, words=None):
    """Run the jobs side by side, at most parallel at once, each in its own folder with its CPU time saved.

    done() is called after each job ends (by default it rewrites runs/verify.txt), and words(job, out) gives the
    command line (by default signoff sim of this configuration).
    """
    folder = FOLDER if folder is None else folder
    done = (lambda: write_record(jobs())) if done is None else done
    words = command if words is None else words
    waiting, running = list(selected), {}
    while waiting or running:
        while waiting and len(running) < parallel:
            job = waiting.pop(0)
            out = folder / job.name
            out.mkdir(parents=True, exist_ok=True)
            log = open(out / "signoff.log", "w")
            process = subprocess.Popen(words(job, out / "sim"), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
            running[process.pid] = (job, out, time.time())
            print(f"run: started {job.name}", file=sys.stderr)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        job, out, started = running.pop(pid)
        cpu = usage.ru_utime + usage.ru_stime
        (out / "job.json").write_text(json.dumps({"cpu_s": cpu, "wall_s": time.time() - started,
                                                  "exit": os.waitstatus_to_exitcode(status)}))
        print(f"run: {job.name} done after {cpu:.0f} CPU-s", file=sys.stderr)
        done()


def digest(*paths):
    """A hash of the files' lines other than comments, in sorted order.

    signoff heads each netlist with the bench's name and orders the cells by bench, so neither may change the hash.
    """
    lines = sorted(line for path in paths for line in Path(path).read_text().splitlines()
                   if line.strip() and not line.lstrip().startswith("*"))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:12]


def circuit_hashes(deck):
    """Hashes of the model header and of the cell netlist with its parent levels that a deck read."""
    text = deck.read_text()
    parents = [ROOT / parent for parent in modulator.PARENTS]
    if deck.name == "run.sp":
        header, netlist = text.split(".include cells.spice")[0].encode(), deck.parent / "cells.spice"
    else:
        includes = re.findall(r"(?m)^\.include\s+(\S+)", text)
        if len(includes) < 2:
            raise VerifyError(f"{deck} includes no header and netlist")
        header, netlist = Path(includes[0]).read_bytes(), Path(includes[1])
    return hashlib.sha256(header).hexdigest()[:12], digest(netlist, *parents)


def case_folder(out, bench):
    """The one case folder that signoff sim made for the bench."""
    found = [path for path in (out / "sim" / "spec" / bench).glob("*") if path.is_dir()]
    if len(found) != 1:
        raise VerifyError(f"{len(found)} case folders for {bench} in {out}")
    return found[0]


def printed(out, job):
    """The figures that signoff sim printed for a command bench."""
    text = (out / "signoff.log").read_text(errors="replace")
    found = re.findall(rf"(?m)^{job.bench} {job.corner}[^:]*: (.*)$", text)
    if len(found) != 1 or "=" not in found[0]:
        tail = " ".join(text.strip().splitlines()[-2:])
        raise VerifyError(f"no figures: {tail}")
    return {name: float(value) for name, value in (item.split("=") for item in found[0].split(", "))}


def measure(job, out):
    """The record of one finished job: its figures and hashes, or its failure."""
    record = {"name": job.name, "corner": job.corner} | {key: str(value) for key, value in job.settings.items()}
    status = out / "job.json"
    if not status.exists():
        return record | {"failure": "not run"}
    record |= json.loads(status.read_text())
    import overload

    try:
        case = case_folder(out, job.bench)
        stopped = re.search(r"(?m)^.*timestep too small.*$", (case / "run.log").read_text(errors="replace")
                            if (case / "run.log").exists() else "", re.IGNORECASE)
        if stopped and job.bench not in CONTINUED:
            raise VerifyError(f"ngspice stopped: {stopped[0].strip()}")
        measured = overload.continued_case(job, out, case, stopped, record)
        if job.bench == "transfer":
            record["header"], record["netlist"] = circuit_hashes(case / "run.sp")
            vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (case / "run.sp").read_text())[1])
            windows = {"": None}
            if job.name == "step_configuration":
                windows = {"": STEP_SAMPLES, "short_": SHORT_SAMPLES, "long_": LONG_SAMPLES}
            for prefix, count in windows.items():
                run = transfer.measure(measured, vdd, settle=job.settings.get("settle"), count=count)
                record |= {f"{prefix}{name}": value for name, value in run._asdict().items()}
            record["error_pct"] = codes.error_pct(record["mean"], record["level"])
            record |= balance_record(measured, vdd, record["level"])
        elif job.bench == "startup":
            record["header"], record["netlist"] = circuit_hashes(case / "run.sp")
            vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (case / "run.sp").read_text())[1])
            settled, record["toggles"] = startup.measure(measured, vdd)
            record["settle_us"] = settled * 1e6
            record["late_changes"] = 0
        else:
            record |= printed(out, job)
            decks = sorted(case.glob("*/deck.sp"))
            deck = case / "trimmed" / "deck.sp" if job.bench == "trim" else decks[0]
            record["header"], record["netlist"] = circuit_hashes(deck)
            if job.bench == "trim":
                vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", Path(re.findall(r"(?m)^\.include\s+(\S+)",
                                                                                 deck.read_text())[0]).read_text())[1])
                # the trimmed run measured again from its raw file by the present transfer post, joined from its
                # pieces where it stopped and went on from checkpoints (their CPU time is in the job's own)
                measured = deck.parent
                if overload.pieces_file(deck.parent).exists():
                    pieces = json.loads(overload.pieces_file(deck.parent).read_text())
                    record["pieces"], record["cut_runs"] = pieces["pieces"], pieces.get("cut_runs", {})
                    measured = deck.parent / "joined"
                run = transfer.measure(measured, vdd, correction_limit=trim.CORRECTION_LIMIT)
                record |= {"code_plain": run.plain, "code_correction": run.correction, "code_mean": run.mean,
                           "offset_pct": (run.mean - codes.MIDSCALE) / codes.MIDSCALE * 100,
                           "late_changes": run.late_changes}
                record |= balance_record(measured, vdd, 0.0)
    except (VerifyError, overload.checkpoint.CheckpointError, codes.MeasureError, rawfile.RawError, OSError,
            TypeError, ValueError, IndexError, KeyError) as error:
        record["failure"] = str(error)
    return record


def balance_record(folder, vdd, level):
    """The fitted balance code of a finished run and its distance from ideal, or why the fit was refused."""
    try:
        balance, now, later, residual = transfer.balance(folder, vdd)
    except codes.MeasureError as error:
        return {"balance_failure": str(error)}
    return {"balance": balance, "balance_now": now, "balance_later": later, "balance_residual": residual,
            "balance_error_pct": (balance - codes.ideal_code(level)) / codes.MIDSCALE * 100}


def step_check(configuration, other, supply_tolerance=SUPPLY_TOLERANCE, vod_tolerance=VOD_TOLERANCE):
    """What a changed time step may move, against the configuration run over the same 12 samples."""
    failures = []
    if other["late_changes"] != 0:
        failures.append(f"{other['late_changes']} late changes")
    if other["toggles"] != configuration["toggles"]:
        failures.append(f"toggles_max {other['toggles']} against {configuration['toggles']}")
    if abs(other["supply"] / configuration["supply"] - 1) > supply_tolerance:
        failures.append(f"supply {other['supply'] * 1e6:.3f} against {configuration['supply'] * 1e6:.3f} uA")
    if abs(other["vod_mean"] - configuration["vod_mean"]) > vod_tolerance:
        failures.append(f"mean vop - von {other['vod_mean'] * 1e3:.3f} against "
                        f"{configuration['vod_mean'] * 1e3:.3f} mV")
    return failures


def window_check(configuration, tolerance=WINDOW_TOLERANCE):
    """The short window's corrected mean against the 32-sample one of the same run."""
    difference = configuration["short_mean"] - configuration["long_mean"]
    return [] if abs(difference) <= tolerance else [f"short and long windows differ by {difference:+.4f} code"]


def write_record(selected):
    import overload

    records = {job.name: measure(job, FOLDER / job.name) for job in selected}
    lines = ["# Whole-modulator runs to completion, written by scripts/verify.py (make verify)",
             f"# {CONFIG}: DAC array extracted, other blocks schematic, the configuration's option set",
             "# every figure is measured by the present scripts from the run's folder under build/verify when the record is written",
             f"# written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}", ""]
    hashes = sorted({record["netlist"] for record in records.values() if "netlist" in record})
    lines.append(f"netlist hashes: {', '.join(hashes) or 'none'}")
    lines.append("")

    def cost(record):
        if "cpu_s" not in record:
            return "not run"
        return f"{record['cpu_s']:.0f} CPU-s, {record['wall_s']:.0f} s wall"

    def balance_columns(record):
        if "balance" not in record:
            refusals.append(f"{record['name']}: balance fit refused: {record.get('balance_failure', 'not made')}")
            return f"{'refused':>8} {'':>8}"
        return f"{record['balance']:>8.4f} {record['balance_error_pct']:>+8.3f}"

    refusals = []

    def fail_line(record):
        return f"{record['name']:<24} {record['corner']:<8} FAILED: {record['failure']} ({cost(record)})"

    header = (f"{'run':<24} {'corner':<8} {'level':>6} {'plain':>8} {'correct':>8} {'mean':>8} {'error%':>7} "
              f"{'toggles':>7} {'idd_uA':>7} {'unit_nA':>7} {'late':>4} {'balance':>8} {'bal_err%':>8} "
              f"{'netlist':>12}  cost")
    lines += ["## transfer and step check", header]
    for record in records.values():
        if not record["name"].startswith(("transfer", "step")):
            continue
        if "failure" in record:
            lines.append(fail_line(record))
            continue
        lines.append(f"{record['name']:<24} {record['corner']:<8} {record['level']:>+6.2f} {record['plain']:>8.4f} "
                     f"{record['correction']:>+8.4f} {record['mean']:>8.4f} {record['error_pct']:>7.3f} "
                     f"{record['toggles']:>7d} {record['supply'] * 1e6:>7.3f} {record['unit'] * 1e9:>7.2f} "
                     f"{record['late_changes']:>4d} {balance_columns(record)} {record['netlist']:>12}  {cost(record)}")

    lines += ["", "## startup", f"{'run':<24} {'corner':<8} {'release':>7} {'settle_us':>9} {'toggles':>7} {'late':>4} "
              f"{'netlist':>12}  cost"]
    for record in records.values():
        if record["name"].startswith("startup"):
            lines.append(fail_line(record) if "failure" in record else
                         f"{record['name']:<24} {record['corner']:<8} {record.get('release', '1u'):>7} {record['settle_us']:>9.3f} "
                         f"{record['toggles']:>7d} {record['late_changes']:>4d} {record['netlist']:>12}  {cost(record)}")

    lines += ["", "## trim", f"{'run':<24} {'corner':<8} {'untrim%':>8} {'code':>4} {'plain':>8} {'correct':>8} "
              f"{'mean':>8} {'offset%':>8} {'late':>4} {'balance':>8} {'bal_off%':>8} {'netlist':>12}  cost"]
    for record in records.values():
        if record["name"].startswith("trim"):
            lines.append(fail_line(record) if "failure" in record else
                         f"{record['name']:<24} {record['corner']:<8} {record['untrimmed_pct']:>+8.4f} "
                         f"{record['trim_code']:>+4.0f} {record['code_plain']:>8.4f} {record['code_correction']:>+8.4f} "
                         f"{record['code_mean']:>8.4f} {record['offset_pct']:>+8.4f} {record['late_changes']:>4.0f} "
                         f"{balance_columns(record)} {record['netlist']:>12}  {cost(record)}")

    lines += ["", "## model and agreement at +0.4 FS",
              f"{'corner':<8} {'sndr_dB':>8} {'lambda':>7} {'model':>8} {'transistor':>10} {'agree%':>7} "
              f"{'balance':>8} {'agree_bal%':>10} {'netlist':>12}  cost"]
    for corner in CORNERS:
        model, level = records[f"model_{corner}"], records[f"transfer_{corner}_{AGREEMENT_LEVEL:+.1f}"]
        if "failure" in model or "failure" in level:
            lines.append(f"{corner:<8} FAILED: {model.get('failure') or level.get('failure')}")
            continue
        lines.append(f"{corner:<8} {model['sndr_db']:>8.2f} {model['lambda']:>7.3f} {model['code_mean_model']:>8.4f} "
                     f"{level['mean']:>10.4f} {agreement.agreement_pct(model['code_mean_model'], level['mean']):>7.3f} "
                     f"{level.get('balance', float('nan')):>8.4f} "
                     f"{agreement.agreement_pct(model['code_mean_model'], level.get('balance', float('nan'))):>10.3f} "
                     f"{model['netlist']:>12}  {cost(model)}")

    lines += ["", "## step check at tt and +0.4 FS, 12 samples after 10"]
    configuration = records["step_configuration"]
    if "failure" in configuration:
        lines.append(f"configuration run FAILED: {configuration['failure']}")
    else:
        for name in ("step_reltol", "step_tmax"):
            other = records[name]
            if "failure" in other:
                lines.append(f"{name}: FAILED: {other['failure']}")
                continue
            failures = step_check(configuration, other)
            lines.append(f"{name}: {'passes' if not failures else 'FAILS: ' + '; '.join(failures)} "
                         f"(toggles {other['toggles']}/{configuration['toggles']}, supply "
                         f"{other['supply'] * 1e6:.3f}/{configuration['supply'] * 1e6:.3f} uA, mean vop - von "
                         f"{other['vod_mean'] * 1e3:.3f}/{configuration['vod_mean'] * 1e3:.3f} mV, corrected mean "
                         f"{other['mean']:.4f}/{configuration['mean']:.4f}, for the record)")
        failures = window_check(configuration)
        lines.append(f"short window: {'passes' if not failures else 'FAILS: ' + failures[0]} (corrected mean "
                     f"{configuration['short_mean']:.4f} over {SHORT_SAMPLES}, {configuration['long_mean']:.4f} "
                     f"over {LONG_SAMPLES})")
    lines += ["", "## balance fits",
              "balance is the code at which vop - von would stand still, fitted over the samples from the third after",
              "release, each step taken as a share of its own sample's charge and a share of the last sample's"]
    for record in records.values():
        if "balance" in record:
            lines.append(f"{record['name']:<24} shares {record['balance_now']:.3f} and {record['balance_later']:.3f}, "
                         f"rms residual {record['balance_residual']:.4f} code")
    lines += refusals

    lines += overload.continuation_report(list(records.values()))

    earlier = RECORD.read_text() if RECORD.exists() else ""
    lines, kept_cpu = keep_earlier_rows(lines, earlier, {name for name, record in records.items()
                                                          if record.get("failure") == "not run"})
    total = sum(record.get("cpu_s", 0) for record in records.values()) + kept_cpu
    longest = max(records.values(), key=lambda record: record.get("cpu_s", 0))
    lines += ["", f"total {total:.0f} CPU-s, kept rows included; longest run of this record "
                  + (f"{longest['name']}, {cost(longest)}" if "cpu_s" in longest else "none")]
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


KEPT = re.compile(r"  \[kept from the record of [^\]]+\]$")


def earlier_rows(text):
    """The rows of an earlier record by section and first word, and when it was written."""
    rows, section, written = {}, None, None
    for line in text.splitlines():
        if line.startswith("# written "):
            written = line[len("# written "):]
        elif line.startswith("## "):
            section = line
        elif section and line.strip():
            rows.setdefault(section, {}).setdefault(line.split()[0], line)
    return rows, written


def keep_earlier_rows(lines, earlier, missing, folder="build/verify"):
    """The record's lines with each row of a run that has no folder here taken from the earlier record, marked.

    A make verify of some runs, or a record written after build/ was emptied, then leaves the other runs' rows as
    they were. Returns (lines, CPU-s of the kept rows).
    """
    rows, written = earlier_rows(earlier)
    result, section, kept_cpu, kept = [], None, 0.0, 0
    balance = "## balance fits"

    def take(row):
        nonlocal kept_cpu, kept
        kept += 1
        found = re.search(r"\b(\d+) CPU-s", row)
        kept_cpu += float(found[1]) if found else 0.0
        return row if KEPT.search(row) else f"{row}  [kept from the record of {written}]"

    for line in lines:
        if line.startswith("## "):
            if section == balance:
                result += [take(row) for name, row in rows.get(section, {}).items() if name in missing]
            section = line
        if line.startswith("configuration run FAILED: not run") and rows.get(section):
            result += [take(row) for row in rows[section].values()]
            continue
        old = rows.get(section, {}).get(line.split()[0]) if line.strip() else None
        if old and re.search(r"FAILED: not run\b", line) and not re.search(r"FAILED: not run\b", old):
            result.append(take(old))
            continue
        result.append(line)
    if section == balance:
        result += [take(row) for name, row in rows.get(section, {}).items() if name in missing]
    if kept:
        hashes = sorted(set(re.findall(r"\b[0-9a-f]{12}\b", "\n".join(line for line in result if KEPT.search(line)))))
        at = next(number for number, line in enumerate(result) if line.startswith("netlist hashes:"))
        listed = [name for name in result[at].split(": ", 1)[1].split(", ") if name != "none"]
        result[at] = f"netlist hashes: {', '.join(sorted(set(listed) | set(hashes)))}"
        result.insert(at - 1, "# a row that ends in [kept from the record of ...] is that record's: its run had no folder "
                              f"under {folder} when this one was written")
    return result, kept_cpu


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
    import overload

    chosen = [job for job in selected if not arguments.only or job.name in arguments.only]
    if arguments.resume is None:
        print(f"verify: {len(chosen)} runs, {arguments.jobs} at a time", file=sys.stderr)
        run_jobs(chosen, arguments.jobs)
        stopped = [job for job in chosen if job.bench in CONTINUED and overload.stopped_run(job, FOLDER)]
    else:
        stopped = [job for job in selected if job.name in arguments.resume]

    # continue the stopped transfer and start-up runs from checkpoints, side by side
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for job, result in zip(stopped, pool.map(lambda job: overload.resume_logged(job, FOLDER), stopped)):
            print(f"verify: {job.name}: {result}", file=sys.stderr)
            write_record(selected)
    write_record(selected)
    print(RECORD.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
