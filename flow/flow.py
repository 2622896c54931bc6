#!/usr/bin/env python3
"""trim_sar through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "trim_sar.sv"] + [ROOT / "flow" / name for name in
                                            ("config.mk", "trim_sar.sdc", "tracks.tcl", "fastroute.tcl")]
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "results" / "ihp-sg13g2" / "trim_sar" / "base"
LOGS = BUILD / "logs" / "ihp-sg13g2" / "trim_sar" / "base"
LIBRARY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}

# Stop a flow that hangs; the block routes in about 4 minutes on 2 cores
FLOW_TIMEOUT = 30 * 60
TIMING_TIMEOUT = 5 * 60

STAGE = re.compile(r"^Running \S+, stage (\S+)$")
SLACK = re.compile(r"^timing (setup|hold) (slow|fast) (-?\d+\.\d+)$")


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def prepare():
    """Copy the sources into a fresh build folder."""
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    for source in SOURCES:
        if not source.is_file():
            raise FlowError(f"missing source {source}")
        shutil.copy(source, BUILD)


def run_flow(home):
    """Run every stage of the flow, printing each stage as it starts."""
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={BUILD / 'config.mk'}", f"WORK_HOME={BUILD}"]
    print(" ".join(command), file=sys.stderr)
    with open(BUILD / "make.log", "w") as log:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       env=os.environ | {"TMPDIR": "/tmp"})
        except OSError as error:
            raise FlowError(f"make: {error}") from error
        try:
            for line in process.stdout:
                log.write(line)
                match = STAGE.match(line.strip())
                if match:
                    print(f"stage {match.group(1)}", file=sys.stderr, flush=True)
            process.wait(timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired as error:
            process.kill()
            raise FlowError("the flow timed out") from error
    if process.returncode != 0:
        raise FlowError(f"the flow exited with {process.returncode}, see {BUILD / 'make.log'}")


def metric(path, name):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if name not in metrics:
        raise FlowError(f"{path.name} has no {name}")
    return metrics[name]


def violations():
    """Count detailed-routing DRC errors and antenna violations after routing."""
    route = LOGS / "5_2_route.json"
    total = 0
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(route, name)
        print(f"{name} {count}", file=sys.stderr)
        total += int(count)
    return total


def parse_timing(text):
    """Return the worst setup and hold slack in ns over both corners."""
    slacks = {}
    problems = []
    reading = False
    for line in text.splitlines():
        line = line.strip()
        match = SLACK.match(line)
        if match:
            slacks[(match.group(1), match.group(2))] = float(match.group(3))
            reading = (match.group(1), match.group(2)) == ("hold", "fast")
        elif line == "timing end":
            reading = False
            slacks["end"] = True
        elif reading and line:
            problems.append(line)
    if problems:
        raise FlowError("timing check_setup: " + "; ".join(problems))
    expected = [(check, corner) for corner in CORNERS for check in ("setup", "hold")]
    missing = [f"{check} {corner}" for check, corner in expected if (check, corner) not in slacks]
    if missing or "end" not in slacks:
        raise FlowError(f"timing report incomplete, missing {', '.join(missing) or 'its end'}")
    for check, corner in expected:
        print(f"{check} slack at {corner}: {slacks[(check, corner)]:.4f} ns", file=sys.stderr)
    return (min(slacks[("setup", corner)] for corner in CORNERS),
            min(slacks[("hold", corner)] for corner in CORNERS))


def timing(home):
    """Time the routed block at both corners with the 5% derate."""
    environment = os.environ | {
        "FLOW_RESULTS": str(RESULTS),
        "SLOW_LIB_FILE": str(home / LIBRARY.format(CORNERS["slow"])),
        "FAST_LIB_FILE": str(home / LIBRARY.format(CORNERS["fast"])),
    }
    command = ["openroad", "-no_init", "-exit", str(TIMING_SCRIPT)]
    print(" ".join(command), file=sys.stderr)
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=TIMING_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad: {error}") from error
    (BUILD / "timing.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode}, see {BUILD / 'timing.log'}")
    return parse_timing(done.stdout)


def main():
    try:
        home = flow_home()
        prepare()
        run_flow(home)
        count = violations()
        setup, hold = timing(home)
        area = float(metric(LOGS / "6_report.json", "finish__design__instance__area__stdcell"))
        die = float(metric(LOGS / "6_report.json", "finish__design__die__area"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
