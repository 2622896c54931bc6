#!/usr/bin/env python3
"""Untrimmed input offset at DC, one mismatch sample"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import codes  # noqa: E402
import modulator  # noqa: E402
import trim  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = modulator.environment_files()

        # run every rotation at the corner's own supply and temperature
        body = modulator.deck_body("benches/offset_dc.sp") + trim.offset_control()
        deck = modulator.write_deck(folder / "offset", "offset at DC", header, netlist, body, {})
        currents = trim.read_offsets(modulator.run_all([deck])[0])
    except (KeyError, modulator.RunError, codes.MeasureError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    # average the rotations so that unit mismatch cancels
    offset = sum(currents.values()) / len(currents)
    print(f"untrimmed_na = {offset * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
