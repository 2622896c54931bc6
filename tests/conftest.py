import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rawfile  # noqa: E402
CASES = Path(__file__).resolve().parent / "cases"


def write_raw(path, vectors, binary=True):
    """Write vectors (time first) as an ngspice raw file, binary by the project's own writer or ASCII."""
    if binary:
        rawfile.write(path, vectors)
        return
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([np.asarray(vectors[name], float) for name in names])
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nValues:\n").encode())
        for index, row in enumerate(table):
            stream.write((f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in row) + "\n\n").encode())


@pytest.fixture
def raw_writer():
    return write_raw


def run_script(name, folder, vdd=1.2):
    """Run a post script on a run folder and return (exit code, figures, messages)."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / name)], env=environment,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, {key: float(value) for key, value in figures.items()}, done.stderr
