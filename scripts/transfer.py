#!/usr/bin/env python3
"""Transfer bench figures from the marks and phases of one run"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import rawfile  # noqa: E402

PHASES = 13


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


def release_time(time, reset, vdd):
    rising = codes.crossings(time, reset, vdd / 2, +1)
    if len(rising) != 1:
        raise codes.MeasureError(f"rst_n rises {len(rising)} times, where once was expected")
    return rising[0]


def measure(folder, vdd, raw_name="transfer.raw"):
    """(mean code, level, most toggles of a phase in one sample, supply current) of a transfer run."""
    log = (folder / "run.log").read_text(errors="replace")
    level = logged_value(log, "input_level")
    count = int(logged_value(log, "measured_samples"))
    print(f"reading {raw_name} for level {level:g}, {count} samples", file=sys.stderr)
    vectors = rawfile.read(folder / raw_name)
    time = vectors["time"]
    release = release_time(time, vector(vectors, "rst_n"), vdd)
    edges = codes.clock_edges(time, vector(vectors, "clk"), vdd, after=release)
    marks = [vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]
    stream = codes.measured_window(codes.sample_codes(time, marks, vdd, edges), count=count)
    window = edges[codes.SETTLE_SAMPLES:codes.SETTLE_SAMPLES + count + 1]
    phases = [vector(vectors, f"xdut.p{index}") for index in range(PHASES)]
    supply = -codes.mean_between(time, vector(vectors, "i(vdd)", "vdd#branch"), window[0], window[-1])
    return float(stream.mean()), level, codes.toggles_per_sample(time, phases, vdd, window), supply


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        mean, level, toggles, supply = measure(folder, vdd)
    except (codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    print(f"code_mean = {mean:.6f}")
    print(f"error_pct = {codes.error_pct(mean, level):.6f}")
    print(f"toggles_max = {toggles}")
    print(f"idd_ua = {supply * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
