"""Whole-modulator and DC runs for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["circuits/integrator.spice", "circuits/madder.spice"]
# A failed convergence aid (gmin or source stepping) is no failure when a later one succeeds.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


class RunError(Exception):
    pass


def environment_files():
    """The corner's model header and the cells' netlist that signoff hands to a command."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} does not exist")
    return header, netlist


def point_budget(arguments):
    """The time-point budget of each whole-modulator run, the command's one argument."""
    if len(arguments) != 2 or not arguments[1].isdigit() or int(arguments[1]) < 1:
        raise RunError(f"expected one positive time-point budget as the argument, got {arguments[1:]}")
    return int(arguments[1])


def deck_body(path):
    """A deck's lines without its title, its .include lines and .end."""
    lines = (ROOT / path).read_text().splitlines()[1:]
    return [line for line in lines if not re.match(r"(?i)\s*\.(include|end)\b", line)]


def write_deck(folder, title, header, netlist, body, parameters):
    """A runnable deck: models, cells, parents, body and the parameters that override the body's."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    lines += body
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    return folder / "deck.sp"


def start(deck):
    log = open(deck.parent / "run.log", "w")
    # Line buffering keeps messages on stderr out of the middle of a printed number.
    return subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL)


def finish(process, deck):
    """Wait for a run and refuse it if ngspice failed."""
    code = process.wait()
    log = (deck.parent / "run.log").read_text(errors="replace")
    found = FAILURE.search(log)
    if code != 0 or found:
        raise RunError(f"ngspice failed in {deck.parent}: " + (found[0] if found else f"exit code {code}"))
    return log


def run_all(decks):
    """Run decks side by side and return their logs."""
    print(f"running {len(decks)} ngspice decks", file=sys.stderr)
    processes = [start(deck) for deck in decks]
    return [finish(process, deck) for process, deck in zip(processes, decks)]


def trim_bits(code):
    """tr0..tr4 of a two's complement trim code from -16 to +15."""
    if not -16 <= code <= 15:
        raise RunError(f"trim code {code} is outside -16..15")
    word = code & 0x1F
    return {f"tr{bit}": (word >> bit) & 1 for bit in range(5)}
