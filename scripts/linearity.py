#!/usr/bin/env python3
"""Linearity bench: mean codes at five input levels and their distance from a straight line"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import transfer  # noqa: E402

LEVELS = [-0.4, -0.2, 0.0, 0.2, 0.4]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        points = modulator.point_budget(sys.argv)
        header, netlist = modulator.environment_files()
        body = modulator.deck_body("benches/transfer.sp")
        settings = {"samples": codes.MEASURED_SAMPLES, "points": points}
        decks = [modulator.write_deck(folder / f"level{index}", f"linearity at {level:+.1f} FS", header, netlist, body,
                                      settings | {"level": level}) for index, level in enumerate(LEVELS)]
        modulator.run_all(decks)
        means = []
        for level, deck in zip(LEVELS, decks):
            run = transfer.measure(deck.parent, vdd)
            if abs(run.level - level) > 1e-9:
                raise codes.MeasureError(f"the run for level {level} reports level {run.level}")
            means.append(run.mean)
            print(f"level {level:+.1f}: mean code {run.mean:.4f}", file=sys.stderr)
        deviation = codes.line_deviation_pct(LEVELS, means)
    except (KeyError, ValueError, modulator.RunError, codes.MeasureError, rawfile.RawError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for index, mean in enumerate(means):
        print(f"code_mean_{index} = {mean:.6f}")
    print(f"inl_pct = {deviation:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
