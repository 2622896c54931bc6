#!/usr/bin/env python3
"""Trim bench: untrimmed offset and the model's trim search at 1.2 V and 27 C, then the trimmed whole modulator"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import model  # noqa: E402
import modulator  # noqa: E402
import overload  # noqa: E402
import rawfile  # noqa: E402
import sar  # noqa: E402
import transfer  # noqa: E402

FULL_SCALE = 3.25e-6
TRIM_STEP = 5e-9
TRIMMED_SAMPLES = 8
# The correction is only as good as the fitted shares of the integrator's steps, so a larger one is refused here.
CORRECTION_LIMIT = 0.5
SEARCH_VDD = 1.2
SEARCH_TEMPERATURE = 27.0
# The input is open during a search, so the model's mixer resistance is a teraohm, as in the search bench.
OPEN_INPUT_RESISTANCE = 1e12

# Known offsets that the bench adds at the input, so that a reversed or dead trim shows at every corner.
# They stay within 40 nA, which leaves the trim range for the circuit's own offset.
BENCH_OFFSET = {"tt": 37e-9, "ss_cold": -33e-9, "ff_hot": 29e-9}


def rotations(cells=codes.CELLS):
    """Mark patterns of codes 6 and 7 at each of the 13 rotations."""
    for start in range(cells):
        for code in (6, 7):
            yield start, code, [int((cell - start) % cells < code) for cell in range(cells)]


# The operating point of a deck whose .ic cards hold nodes: the start of a transient, read at its time 0.
HELD_OPERATING_POINT = "tran 0.5n 1n"


def offset_control(held=False):
    """The 26 DC runs of the rotations; held: each is the operating point with the deck's .ic nodes held."""
    lines = [".control"]
    at = "[0]" if held else ""
    for start, code, marks in rotations():
        lines += [f"alterparam m{cell}={mark}" for cell, mark in enumerate(marks)]
        lines += ["reset", HELD_OPERATING_POINT if held else "op",
                  f"let ip_{start}_{code} = i(vinp){at} - i(vinn){at}", f"print ip_{start}_{code}"]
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
    text = re.sub(r"(?m)^\.temp .*$", f".temp {SEARCH_TEMPERATURE:g}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={SEARCH_VDD:g}", text)
    path = folder / "nominal_header.spice"
    path.write_text(text)
    return path


def search_parameters(extracted, input_offset, seed):
    """Model parameter lines for a search with the input open and a given input offset."""
    feedback, ring_vod, ring_freq, gain, noise_rms = extracted
    return model.parameter_lines(feedback | {"offset": input_offset}, ring_vod, ring_freq, gain, noise_rms, seed,
                                 mixer_resistance=OPEN_INPUT_RESISTANCE)


def search_code(folder, lines):
    """The code that the trim search finds around the model with these parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "madder_parameters.txt"
    parameters.write_text("\n".join(lines) + "\n")
    return sar.search_code(parameters, folder)


def trimmed_run(deck, vdd):
    """The folder to measure the trimmed run in: its own, or, where ngspice stopped on a too small time step, the
    folder of its pieces continued from checkpoints at quiet instants and joined, as make verify continues a stopped
    transfer run (scripts/overload.py)."""
    process = modulator.start(deck)
    process.wait()
    log = (deck.parent / "run.log").read_text(errors="replace")
    if overload.stop_time(log) is None:
        modulator.finish(process, deck)
        return deck.parent
    print(f"trim: the trimmed run stopped at {overload.stop_time(log) * 1e6:.4f} us and goes on from checkpoints",
          file=sys.stderr)
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise modulator.RunError("SPICE_USERINIT_DIR is not set, so a continuation would run without signoff's "
                                 "start-up file")
    record = overload.continue_run(deck.parent, deck.parent, deck.read_text().splitlines(), vdd,
                                   overload.RAW_NAMES["transfer"], {"level": 0}, os.environ["SPICE_USERINIT_DIR"],
                                   "trimmed run")
    if record.get("failure"):
        raise modulator.RunError(f"the trimmed run could not go on: {record['failure']}")
    folder, record = overload.joined_run(deck.parent, overload.RAW_NAMES["transfer"])
    print(f"trim: the trimmed run went on {len(record['pieces'])} times", file=sys.stderr)
    return folder


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        if corner not in BENCH_OFFSET:
            raise modulator.RunError(f"no bench offset for corner {corner}")
        bench_offset = BENCH_OFFSET[corner]
        seed = 1 + int(os.environ.get("SIGNOFF_SEED") or 0)
        points = modulator.point_budget(sys.argv)
        header, netlist = modulator.environment_files()
        search_header = nominal_header(header, folder)

        # Extract the model at the corner's process, 1.2 V and 27 C from the rewritten header, because signoff
        # hands a command only the corner's own supply and temperature. The blocks run one at a time. The
        # extraction's feedback deck gives the untrimmed offset over every rotation of codes 6 and 7.
        print("trim: model extraction at 1.2 V and 27 C", file=sys.stderr)
        extracted = model.extract(folder / "model", search_header, netlist, SEARCH_VDD, SEARCH_TEMPERATURE, parallel=1)
        circuit_offset = extracted[0]["offset"]
        print(f"trim: circuit offset {circuit_offset * 1e9:.2f} nA, bench offset {bench_offset * 1e9:.0f} nA",
              file=sys.stderr)

        # search with the untrimmed and the bench offset at the open input
        print("trim: trim search around the model", file=sys.stderr)
        code = search_code(folder / "search", search_parameters(extracted, circuit_offset + bench_offset, seed))
        print(f"trim: the search found code {code}", file=sys.stderr)

        # trimmed offset of the whole modulator at the corner
        body = modulator.deck_body("benches/transfer.sp")
        settings = {"level": 0, "offset": bench_offset, "samples": TRIMMED_SAMPLES, "points": points}
        settings |= modulator.trim_bits(code)
        deck = modulator.write_deck(folder / "trimmed", "trimmed offset", header, netlist, body, settings)
        run = transfer.measure(trimmed_run(deck, vdd), vdd, correction_limit=CORRECTION_LIMIT)
    except (KeyError, ValueError, modulator.RunError, model.ModelError, sar.BenchError, codes.MeasureError,
            rawfile.RawError, OSError, overload.checkpoint.CheckpointError, overload.verify.VerifyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_pct = {circuit_offset / FULL_SCALE * 100:.6f}")
    print(f"trim_code = {code}")
    print(f"code_plain = {run.plain:.6f}")
    print(f"code_correction = {run.correction:.6f}")
    print(f"code_mean = {run.mean:.6f}")
    print(f"late_changes = {run.late_changes}")
    print(f"offset_pct = {(run.mean - codes.MIDSCALE) / codes.MIDSCALE * 100:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
