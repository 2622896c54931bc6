#!/usr/bin/env python3
"""Start-up bench: time from power-up until the loop has settled at zero input, and the ring's toggles"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import rawfile  # noqa: E402
from transfer import PHASES, check_complete, release_time, vector  # noqa: E402


def measure(folder, vdd):
    """(settling instant, most toggles of any phase in one sample from reset release) of a power-up run."""
    print("reading startup.raw", file=sys.stderr)
    log = (folder / "run.log").read_text(errors="replace")
    vectors = rawfile.read(folder / "startup.raw")
    time = vectors["time"]
    check_complete(log, time)
    release = release_time(time, vector(vectors, "rst_n"), vdd)
    edges = codes.clock_edges(time, vector(vectors, "clk"), vdd, after=release)
    marks = [vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]

    # refuse a run in which the simulator flipped a flip-flop in mid-period
    codes.refuse_late_changes(time, marks, vector(vectors, "xdut.xread.override"), edges, vdd)
    stream = codes.sample_codes(time, marks, vdd, edges)
    toggles = codes.toggles_per_sample(time, [vector(vectors, f"xdut.p{index}") for index in range(PHASES)], vdd, edges)
    instants = edges[:-1] + 0.75 * np.diff(edges)

    # compare both common modes with their references at each sample
    def at_samples(name):
        return np.interp(instants, time, vector(vectors, name))

    input_error = (at_samples("inp") + at_samples("inn")) / 2 - at_samples("xdut.vcmi")
    output_error = (at_samples("xdut.vop") + at_samples("xdut.von")) / 2 - at_samples("xdut.vcmo")
    first = codes.settled_from(stream, input_error, output_error)
    print(f"settled at sample {first} of {len(stream)}, at most {toggles} toggles of a phase in a sample",
          file=sys.stderr)
    return instants[first], toggles


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settled, toggles = measure(folder, float(os.environ["SIGNOFF_VDD"]))
    except (codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settled * 1e6:.4f}")
    print(f"toggles_max = {toggles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
