#!/usr/bin/env python3
"""Trimmed offset of one mismatch sample through the whole modulator.

The sample's untrimmed offset is measured on the whole modulator's netlist, with the modulator as the deck's first
instance as in the transfer deck, so that both decks draw the same devices in the same order. An operating point of
each deck prints the same bias nodes, and the bench refuses a sample whose two decks do not agree on them. The
model's trim search (the trim bench's own, with the input open) finds the code for that offset, and the whole
modulator then runs at zero input with that code and with the mixer attached.
"""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import model  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import sar  # noqa: E402
import transfer  # noqa: E402
import trim  # noqa: E402

# bias nodes that carry the mismatch of the bias block, printed by both decks
PROBES = ["vbu", "vbuc", "vbt", "vbn", "vbp", "vcmi"]
# The two decks hold the bias block in the same state, so a drawn device alike in both leaves these within a few
# microvolts (0.9 uV at most in sample 1 at tt); the draw of seed 2 moves them by 0.3 to 2.8 mV.
IDENTITY_TOLERANCE = 50e-6


def probe_lines(at=""):
    return [f"let probe_{name} = v(xdut.{name}){at}" for name in PROBES] + [f"print probe_{name}" for name in PROBES]


def read_probes(log, deck):
    found = {}
    for name in PROBES:
        values = re.findall(rf"(?m)^probe_{name}\s*=\s*(\S+)", log)
        if len(values) != 1:
            raise codes.MeasureError(f"the {deck} deck printed {len(values)} values of probe_{name}")
        found[name] = float(values[0])
    return found


def offset_deck(folder, header, netlist):
    """The whole modulator at DC through the 26 rotations, with its bias nodes printed once.

    A plain operating point of the whole modulator with the ring free fails gmin and source stepping and falls back
    to ngspice's transient operating point, which takes up to 90 CPU-minutes. The bench holds the ring's stage
    outputs at the transfer deck's start levels instead, so each point is the operating point from which a
    transient starts, read at its time 0.
    """
    control = trim.offset_control(held=True)
    body = (modulator.deck_body("benches/offset_whole.sp") + control[:1] + [trim.HELD_OPERATING_POINT]
            + probe_lines("[0]") + control[1:])
    return modulator.write_deck(folder / "offset", "untrimmed offset on the whole modulator", header, netlist, body, {})


def identity_deck(folder, header, netlist, settings):
    """The start of the transfer deck, for its bias nodes at the operating point from which its transient starts.

    A plain operating point of the whole modulator finds no solution with the ring free, so the deck runs 2 ns of
    its own transient, whose operating point holds the ring at the deck's initial levels, and reads time 0.
    """
    body = [line for line in modulator.deck_body("benches/transfer.sp") if not line.lower().startswith(".save")]
    start = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
    lets = [f"let probe_{name} = v(xdut.{name})[0]" for name in PROBES]
    prints = [f"print probe_{name}" for name in PROBES]
    body = body[:start] + [".control", "tran 0.5n 2n"] + lets + prints + ["quit", ".endc"]
    return modulator.write_deck(folder / "identity", "transfer deck operating point", header, netlist, body, settings)


def compare_probes(offset_probes, transfer_probes, tolerance=IDENTITY_TOLERANCE):
    """The largest difference between the two decks' bias nodes, refused above the tolerance."""
    worst = max(PROBES, key=lambda name: abs(offset_probes[name] - transfer_probes[name]))
    difference = offset_probes[worst] - transfer_probes[worst]
    if not abs(difference) <= tolerance:
        raise codes.MeasureError(f"the offset and transfer decks differ by {difference * 1e3:.3f} mV at {worst}, so "
                                 f"they did not draw the same sample")
    return abs(difference)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = 1 + int(os.environ.get("SIGNOFF_SEED") or 0)
        if (vdd, temperature) != (trim.SEARCH_VDD, trim.SEARCH_TEMPERATURE):
            raise modulator.RunError(f"corner {corner} is at {vdd:g} V and {temperature:g} C, where the search runs "
                                     f"at {trim.SEARCH_VDD:g} V and {trim.SEARCH_TEMPERATURE:g} C")
        points = modulator.point_budget(sys.argv)
        header, netlist = modulator.environment_files()

        # the sample's untrimmed offset, averaged over the rotations so that unit mismatch cancels
        deck = offset_deck(folder, header, netlist)
        log = modulator.run_all([deck])[0]
        offsets = trim.read_offsets(log)
        offset = sum(offsets.values()) / len(offsets)
        offset_probes = read_probes(log, "offset")
        print(f"trim_sample: untrimmed offset {offset * 1e9:.3f} nA on the whole modulator", file=sys.stderr)

        # a check that the transfer deck draws the same sample; the trim pins do not reach the bias nodes
        log = modulator.run_all([identity_deck(folder, header, netlist, {"level": 0})])[0]
        difference = compare_probes(offset_probes, read_probes(log, "transfer"))
        print(f"trim_sample: the decks agree within {difference * 1e6:.3f} uV on the bias nodes", file=sys.stderr)

        # the model of this sample, and the search for its offset with the input open
        extracted = model.extract(folder / "model", header, netlist, vdd, temperature, parallel=1)
        block_offset = extracted[0]["offset"]
        code = trim.search_code(folder / "search", trim.search_parameters(extracted, offset, seed))
        print(f"trim_sample: the search found code {code}", file=sys.stderr)

        # the trimmed whole modulator at zero input
        settings = {"level": 0, "offset": 0, "samples": trim.TRIMMED_SAMPLES, "points": points}
        settings |= modulator.trim_bits(code)
        body = modulator.deck_body("benches/transfer.sp")
        deck = modulator.write_deck(folder / "trimmed", "trimmed offset", header, netlist, body, settings)
        modulator.run_all([deck])
        run = transfer.measure(deck.parent, vdd, correction_limit=trim.CORRECTION_LIMIT)
    except (KeyError, ValueError, StopIteration, modulator.RunError, model.ModelError, sar.BenchError,
            codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"trim_sample: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_na = {offset * 1e9:.4f}")
    print(f"block_offset_na = {block_offset * 1e9:.4f}")
    print(f"identity_uv = {difference * 1e6:.3f}")
    print(f"trim_code = {code}")
    print(f"code_plain = {run.plain:.6f}")
    print(f"code_correction = {run.correction:.6f}")
    print(f"code_mean = {run.mean:.6f}")
    print(f"late_changes = {run.late_changes}")
    print(f"offset_pct = {(run.mean - codes.MIDSCALE) / codes.MIDSCALE * 100:.6f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_sample: simulations took {used.ru_utime + used.ru_stime:.0f} CPU-s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
