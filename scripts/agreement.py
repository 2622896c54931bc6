#!/usr/bin/env python3
"""Agreement bench: the real-number model against the whole modulator on mean code at +0.4 FS"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import model  # noqa: E402
import modulator  # noqa: E402
import rawfile  # noqa: E402
import transfer  # noqa: E402


def agreement_pct(model_mean, transistor_mean):
    """Distance between the two mean codes, in per cent of full scale."""
    return abs(model_mean - transistor_mean) / codes.MIDSCALE * 100


def main():
    try:
        folder, vdd, temperature, seed = model.corner_settings()
        points = modulator.point_budget(sys.argv)
        header, netlist = modulator.environment_files()

        # Run the whole modulator first. Its figure is the one that can fail, and the block runs are not
        # worth their time without it.
        print(f"agreement: whole modulator at +{model.AGREEMENT_LEVEL:g} FS", file=sys.stderr)
        body = modulator.deck_body("benches/transfer.sp")
        deck = modulator.write_deck(folder / "transistor", "model agreement", header, netlist, body,
                                    {"level": model.AGREEMENT_LEVEL, "points": points})
        modulator.run_all([deck])
        measured = transfer.measure(deck.parent, vdd)

        # the model at the same corner and level
        print("agreement: block runs and the model", file=sys.stderr)
        parameters, executable, _ = model.prepare(folder, header, netlist, vdd, temperature, seed)
        runs = model.run_limited([model.level_job(folder, executable, parameters)])
        model_mean = float(runs["level"][1].mean())
    except (KeyError, ValueError, model.ModelError, modulator.RunError, codes.MeasureError, rawfile.RawError,
            OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"code_plain_transistor = {measured.plain:.6f}")
    print(f"code_correction_transistor = {measured.correction:.6f}")
    print(f"code_mean_transistor = {measured.mean:.6f}")
    print(f"code_mean_model = {model_mean:.6f}")
    print(f"agreement_pct = {agreement_pct(model_mean, measured.mean):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
