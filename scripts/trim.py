#!/usr/bin/env python3
"""Trim bench: untrimmed offset from DC runs, the trim code, and the trimmed offset of the whole modulator"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import transfer  # noqa: E402

FULL_SCALE = 3.25e-6
TRIM_STEP = 5e-9
TRIMMED_SAMPLES = 64

# Known offsets that the bench adds at the input, so that a reversed or dead trim shows at every corner.
# They stay within 40 nA, which leaves the trim range for the circuit's own offset.
BENCH_OFFSET = {"tt": 37e-9, "ss_cold": -33e-9, "ff_hot": 29e-9}


def rotations(cells=codes.CELLS):
    """Mark patterns of codes 6 and 7 at each of the 13 rotations."""
    for start in range(cells):
        for code in (6, 7):
            yield start, code, [int((cell - start) % cells < code) for cell in range(cells)]


def offset_control():
    lines = [".control"]
    for start, code, marks in rotations():
        lines += [f"alterparam m{cell}={mark}" for cell, mark in enumerate(marks)]
        lines += ["reset", "op", f"let ip_{start}_{code} = i(vinp) - i(vinn)", f"print ip_{start}_{code}"]
    return lines + ["quit", ".endc"]


def read_offsets(log):
    """The differential currents of the 26 DC runs."""
    found = {}
    for start, code, value in re.findall(r"(?m)^ip_(\d+)_(\d+)\s*=\s*(\S+)", log):
        found[int(start), int(code)] = float(value)
    wanted = {(start, code) for start, code, _ in rotations()}
    if set(found) != wanted:
        raise codes.MeasureError(f"{len(found)} of {len(wanted)} DC offset runs printed a current")
    return found


def nominal_header(header, folder):
    """The corner's models at 1.2 V and 27 C, where the search is made."""
    text = header.read_text()
    if not re.search(r"(?m)^\.temp ", text) or not re.search(r"(?m)^\.param vdd=", text):
        raise modulator.RunError(f"{header} has no .temp or no vdd")
    text = re.sub(r"(?m)^\.temp .*$", ".temp 27", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", ".param vdd=1.2", text)
    path = folder / "nominal_header.spice"
    path.write_text(text)
    return path


def nearest_code(offset):
    """The trim code whose current best cancels a differential input offset."""
    return max(-16, min(15, round(-offset / TRIM_STEP)))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        if corner not in BENCH_OFFSET:
            raise modulator.RunError(f"no bench offset for corner {corner}")
        bench_offset = BENCH_OFFSET[corner]
        points = modulator.point_budget(sys.argv)
        header, netlist = modulator.environment_files()

        # untrimmed offset at 1.2 V and 27 C over every rotation
        body = modulator.deck_body("benches/offset_dc.sp") + offset_control()
        deck = modulator.write_deck(folder / "offset", "offset at DC", nominal_header(header, folder), netlist, body, {})
        currents = read_offsets(modulator.run_all([deck])[0])
        circuit_offset = sum(currents.values()) / len(currents)
        code = nearest_code(circuit_offset + bench_offset)
        print(f"circuit offset {circuit_offset * 1e9:.2f} nA, bench offset {bench_offset * 1e9:.0f} nA, code {code}",
              file=sys.stderr)

        # trimmed offset of the whole modulator at the corner
        body = modulator.deck_body("benches/transfer.sp")
        settings = {"level": 0, "offset": bench_offset, "samples": TRIMMED_SAMPLES, "points": points}
        settings |= modulator.trim_bits(code)
        deck = modulator.write_deck(folder / "trimmed", "trimmed offset", header, netlist, body, settings)
        modulator.run_all([deck])
        mean = transfer.measure(deck.parent, vdd).mean
    except (KeyError, ValueError, modulator.RunError, codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_pct = {circuit_offset / FULL_SCALE * 100:.6f}")
    print(f"trim_code = {code}")
    print(f"offset_pct = {(mean - codes.MIDSCALE) / codes.MIDSCALE * 100:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
