"""Continuing a whole-modulator transfer run from a checkpoint of its node voltages

A run is cut into segments. Each segment saves every named node, and after it ends a quiet instant in mid-period of
its last clock interval is chosen: no clock edge near, the ring and its taps as far from mid-supply as that interval
allows. The node voltages there are the checkpoint. The next segment starts from them with .ic (the models'
internal nodes, named with #, are left to the operating point), with the clock's phase kept, reset held released,
the input at its level and the Cint replica's charging source off, since its charge is in the checkpoint.
"""

import math
import re
from pathlib import Path

import numpy as np

# the clock source of benches/transfer.sp: delay tclk/2, 200 ps edges
EDGE = 200e-12
# Quiet instants are looked for in the clock's high plateau, well clear of both edges, and in the low plateau
# before the sample instant at 0.75 of the interval (fractions of the period after the rising edge).
WINDOWS = ((0.10, 0.40), (0.55, 0.70))
# a segment ends just after the last window
END_FRACTION = 0.72
# nodes that a voltage source fixes; an .ic there would fight the source
DRIVEN = {"0", "vdd", "clksrc", "rstsrc", "urd", "ius0", "ius1", "ius2", "ius3", "trs0", "trs1", "trs2", "trs3",
          "trs4"}
# the ring, its taps and the phases, whose distance from mid-supply rates an instant
QUIET = re.compile(r"^(xdut\.xring\.(s\d+|xt\d+\.(mid|sharp))|xdut\.p\d+)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CheckpointError(Exception):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix (1u, 488.28125n)."""
    found = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*([fpnum]?)\s*", text.lower())
    if not found:
        raise CheckpointError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def deck_timing(body):
    """(tclk, release) from the deck's .param lines. A setting that signoff sim adds (--at) repeats a parameter, and
    ngspice takes its last value."""
    values = {}
    for name in ("tclk", "release"):
        found = re.findall(rf"(?im)^\.param\b.*\b{name}=(\S+)", "\n".join(body))
        if not found:
            raise CheckpointError(f"the deck does not set {name}")
        values[name] = spice_number(found[-1])
    return values["tclk"], values["release"]


def rising_edge(index, tclk, release):
    """Start of the index-th rising clock edge after release (index 0 is the first)."""
    first = math.ceil(release / tclk - 0.5) + 0.5
    return (first + index) * tclk


def segment_stop(edge_index, tclk, release):
    """Where a segment that takes its checkpoint after the given launch edge ends."""
    return rising_edge(edge_index, tclk, release) + END_FRACTION * tclk


def node_names(vectors):
    """The named node voltages of a raw file, without the models' internal nodes and the driven nodes."""
    names = []
    for key in vectors:
        found = re.fullmatch(r"v\((.+)\)", key)
        if found and "#" not in found[1] and found[1] not in DRIVEN:
            names.append(found[1])
    return names


def quiet_index(time, vectors, edge, tclk, vdd):
    """Index of the accepted time point, inside the windows after a rising edge, farthest from any switching."""
    quiet = [vectors[key] for key in vectors if (found := re.fullmatch(r"v\((.+)\)", key)) and QUIET.match(found[1])]
    if len(quiet) < 13:
        raise CheckpointError(f"{len(quiet)} ring and phase nodes saved, where 13 or more were expected")
    inside = np.zeros(len(time), bool)
    for low, high in WINDOWS:
        inside |= (time >= edge + low * tclk) & (time <= edge + high * tclk)
    inside[-1] = False
    if not inside.any():
        raise CheckpointError(f"no time point between {edge * 1e6:.4f} and {(edge + tclk) * 1e6:.4f} us")
    margin = np.min(np.abs(np.array(quiet) / vdd - 0.5), axis=0)
    candidates = np.flatnonzero(inside)
    return int(candidates[np.argmax(margin[candidates])])


def clock_source(start, tclk, vdd_text="{vdd}"):
    """The clock source of a continuation that starts at an absolute time, in the same phase."""
    phase = start % tclk
    if EDGE < phase < tclk / 2:
        return f"Vclk clksrc 0 pulse(0 {vdd_text} {tclk / 2 - phase:.9e} 200p 200p {{tclk/2-200p}} {{tclk}})"
    if tclk / 2 + EDGE < phase < tclk:
        return f"Vclk clksrc 0 pulse({vdd_text} 0 {tclk - phase:.9e} 200p 200p {{tclk/2-200p}} {{tclk}})"
    raise CheckpointError(f"a checkpoint at {start * 1e6:.6f} us lies on a clock edge")


def replace_line(lines, prefix, new):
    """Replace the one line that starts with prefix (case-insensitive)."""
    found = [index for index, line in enumerate(lines) if line.lower().startswith(prefix.lower())]
    if len(found) != 1:
        raise CheckpointError(f"the deck has {len(found)} lines that start with '{prefix}', where one was expected")
    lines = list(lines)
    lines[found[0]] = new
    return lines


def continuation_body(body, start, voltages, tclk):
    """The transfer deck's body, changed to go on from node voltages taken at an absolute time."""
    lines = replace_line(body, "Vclk ", clock_source(start, tclk))
    lines = replace_line(lines, "Vrst ", "Vrst rstsrc 0 {vdd}")
    lines = replace_line(lines, "Iin ", "Iin inn inp {level*1.625u+offset/2}")
    lines = replace_line(lines, "Icref ", "Icref 0 cref 0")
    lines = replace_line(lines, ".ic ", "* node voltages of the checkpoint")
    names = sorted(voltages)
    for first in range(0, len(names), 6):
        lines.append(".ic " + " ".join(f"v({name})={voltages[name]:.12e}" for name in names[first:first + 6]))
    return lines


def saving_body(body, names, raw="transfer.raw"):
    """The body with every named node saved and the whole plot, which the deck writes to raw, written to
    segment.raw."""
    saved = re.findall(r"\S+", next(line for line in body if line.lower().startswith(".save ")))[1:]
    extra = [f"v({name})" for name in names if f"v({name})" not in saved]
    lines = list(body)
    for first in range(0, len(extra), 8):
        lines.append(".save " + " ".join(extra[first:first + 8]))
    return replace_line(lines, f"write {raw} ", "write segment.raw")


def write_checkpoint(path, start, voltages, comments):
    """A checkpoint as text: comment lines, the absolute time, then one node and voltage a line."""
    lines = [f"# {comment}" for comment in comments]
    lines += [f"time {start!r}"] + [f"{name} {voltages[name]!r}" for name in sorted(voltages)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_checkpoint(path):
    """(time, {node: voltage}, {key: value} of the '# key: value' comments) of a checkpoint file."""
    comments, voltages, start = {}, {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon:
                comments[key.strip()] = value.strip()
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise CheckpointError(f"{path}, line {number}: '{line}' is no node and voltage") from None
        if not math.isfinite(value):
            raise CheckpointError(f"{path}, line {number}: a voltage that is not finite")
        if fields[0] == "time":
            start = value
        else:
            voltages[fields[0]] = value
    if start is None or not voltages:
        raise CheckpointError(f"{path} holds no time or no node voltages")
    return start, voltages, comments
