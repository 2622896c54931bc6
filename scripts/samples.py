"""Per-sample records of a transfer run made in segments, and the transfer figures from them

A run continued from checkpoints exists as segments whose raw files need not outlive the invocation that made them.
Each segment is turned into rows of text, appended to the level's table as soon as it ends:
  run     release time and the Cint replica's capacitance (first segment)
  edge    each launch edge after release, with vop - von there
  sample  the code and the override at each sample instant, 0.75 of a period after its edge
  piece   for each stretch of a clock interval inside the segment: the integrals of the supply current, the
          unit-cell replica's current and vop - von, the crossings of each phase, and the mark or override changes
          more than codes.LATE_ALLOWANCE after the interval's launch edge
figures() sums the pieces of each interval and gives the same figures as transfer.measure gives for a run in one
piece, with the same checks. An overload run's table also holds, for overload.table_measure:
  p0      for each stretch from reset release on (index -1 before the first launch edge), whether p0 rose and fell
  vod     the highest vop - von of the segment, and its lowest from reset release on
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import transfer  # noqa: E402

PHASES = transfer.PHASES
FLOAT = {"release", "cint", "time", "vod", "instant", "start", "stop", "q_vdd", "q_vur", "q_vod", "first_late", "high",
         "low"}
INTEGER = {"segment", "index", "code", "override", "late", "rise", "fall"}
KINDS = {"run": {"segment", "release", "cint"},
         "edge": {"segment", "index", "time", "vod"},
         "sample": {"segment", "index", "instant", "code", "override"},
         "piece": {"segment", "index", "start", "stop", "q_vdd", "q_vur", "q_vod", "toggles", "late", "first_late"},
         "p0": {"segment", "index", "start", "stop", "rise", "fall"},
         "vod": {"segment", "high", "low"}}


class TableError(Exception):
    pass


def integral(time, wave, start, stop):
    return codes.mean_between(time, wave, start, stop) * (stop - start) if stop > start else 0.0


def tabulate(vectors, segment, vdd, earlier=(), release=None, overload=False):
    """Rows of one segment, whose vectors carry absolute time; earlier holds the edges of the segments before it.
    overload adds the p0 and vod rows of an overload run."""
    time = vectors["time"]
    rows = []
    if release is None:
        release = transfer.release_time(time, transfer.vector(vectors, "rst_n"), vdd)
        rows.append({"kind": "run", "segment": segment, "release": release,
                     "cint": transfer.replica_capacitance(time, transfer.vector(vectors, "cref"))})
    earlier = list(earlier)
    if earlier and earlier[-1] >= time[0]:
        raise TableError(f"an earlier edge at {earlier[-1] * 1e6:.4f} us lies inside segment {segment}")
    new = list(codes.launch_edges(time, transfer.vector(vectors, "clk"), vdd, after=max(release, time[0])))
    edges = earlier + new
    vod = transfer.vector(vectors, "xdut.vop") - transfer.vector(vectors, "xdut.von")
    for offset, edge in enumerate(new):
        rows.append({"kind": "edge", "segment": segment, "index": len(earlier) + offset, "time": edge,
                     "vod": float(np.interp(edge, time, vod))})

    # samples whose next edge is in this segment
    marks = [transfer.vector(vectors, f"d{cell}") for cell in range(codes.CELLS)]
    override = transfer.vector(vectors, "xdut.xread.override")
    for index in range(max(len(earlier) - 1, 0), len(edges) - 1):
        pair = np.array(edges[index:index + 2])
        instant = float(codes.sample_instants(pair)[0])
        if instant < time[0]:
            raise TableError(f"the sample instant at {instant * 1e6:.4f} us lies before segment {segment}")
        code = int(codes.sample_codes(time, marks, vdd, pair)[0])
        rows.append({"kind": "sample", "segment": segment, "index": index, "instant": instant, "code": code,
                     "override": int(np.interp(instant, time, override) > vdd / 2)})

    if overload:
        rows += overload_rows(time, vectors, vod, segment, vdd, release, edges)

    # pieces of the clock intervals from the first edge on
    if not edges:
        return rows
    bounds = sorted({float(time[0]), float(time[-1])} | {edge for edge in new})
    phases = [codes.crossings(time, transfer.vector(vectors, f"xdut.p{index}"), vdd / 2) for index in range(PHASES)]
    changes = np.sort(np.concatenate([codes.crossings(time, wave, vdd / 2) for wave in marks + [override]]))
    supply, unit = transfer.vector(vectors, "i(vdd)", "vdd#branch"), transfer.vector(vectors, "i(vur)", "vur#branch")
    for start, stop in zip(bounds[:-1], bounds[1:]):
        index = int(np.searchsorted(edges, start, side="right")) - 1
        if index < 0:
            continue
        inside = changes[(changes >= start) & (changes < stop)]
        late = inside[inside - edges[index] > codes.LATE_ALLOWANCE]
        rows.append({"kind": "piece", "segment": segment, "index": index, "start": start, "stop": stop,
                     "q_vdd": integral(time, supply, start, stop), "q_vur": integral(time, unit, start, stop),
                     "q_vod": integral(time, vod, start, stop),
                     "toggles": [int(np.count_nonzero((found >= start) & (found < stop))) for found in phases],
                     "late": len(late), "first_late": float(late[0]) if len(late) else 0.0})
    return rows


def overload_rows(time, vectors, vod, segment, vdd, release, edges):
    """The p0 rows of the stretches from reset release on and the vod row of one segment."""
    after = time >= release
    if not after.any():
        raise TableError(f"segment {segment} ends before reset release")
    rows = [{"kind": "vod", "segment": segment, "high": float(np.max(vod)), "low": float(np.min(vod[after]))}]
    p0 = transfer.vector(vectors, "xdut.p0")
    rising, falling = codes.crossings(time, p0, vdd / 2, +1), codes.crossings(time, p0, vdd / 2, -1)
    bounds = sorted({max(float(time[0]), release), float(time[-1])} | {edge for edge in edges if edge > time[0]})
    for start, stop in zip(bounds[:-1], bounds[1:]):
        index = int(np.searchsorted(edges, start, side="right")) - 1
        rows.append({"kind": "p0", "segment": segment, "index": index, "start": start, "stop": stop,
                     "rise": int(np.count_nonzero((rising >= start) & (rising < stop))),
                     "fall": int(np.count_nonzero((falling >= start) & (falling < stop)))})
    return rows


def format_row(row):
    fields = [row["kind"]]
    for key, value in row.items():
        if key == "kind":
            continue
        if key == "toggles":
            value = ",".join(str(count) for count in value)
        elif key in FLOAT:
            value = repr(float(value))
        fields.append(f"{key}={value}")
    return " ".join(fields)


def parse_row(line, where):
    kind, *fields = line.split()
    if kind not in KINDS:
        raise TableError(f"{where}: unknown row kind '{kind}'")
    row = {"kind": kind}
    try:
        for field in fields:
            key, equals, value = field.partition("=")
            if not equals or key not in KINDS[kind]:
                raise ValueError
            if key == "toggles":
                row[key] = [int(count) for count in value.split(",")]
                if len(row[key]) != PHASES:
                    raise ValueError
            elif key in INTEGER:
                row[key] = int(value)
            else:
                row[key] = float(value)
                if not np.isfinite(row[key]):
                    raise ValueError
    except ValueError:
        raise TableError(f"{where}: a garbled row '{line}'") from None
    if set(row) - {"kind"} != KINDS[kind]:
        raise TableError(f"{where}: row '{line}' lacks {sorted(KINDS[kind] - set(row))}")
    return row


def read_table(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.strip() and not line.startswith("#"):
            rows.append(parse_row(line, f"{path}, line {number}"))
    return rows


def edge_times(rows):
    """The launch edges of the rows, in order, refused unless they run 0, 1, 2 ... without a gap."""
    edges = sorted((row["index"], row["time"]) for row in rows if row["kind"] == "edge")
    if [index for index, _ in edges] != list(range(len(edges))):
        raise TableError("the edges of the table are not numbered 0, 1, 2 ... without a gap or a repeat")
    return [time for _, time in edges]


def sampled(rows):
    """(cint, launch edges, codes, override flags, sample instants) of a table, refused where a row is missing."""
    runs = [row for row in rows if row["kind"] == "run"]
    if len(runs) != 1:
        raise TableError(f"{len(runs)} run rows, where one was expected")
    edges = np.array(edge_times(rows))
    found = sorted((row["index"], row["code"], row["override"], row["instant"]) for row in rows
                   if row["kind"] == "sample")
    if [index for index, *_ in found] != list(range(len(found))):
        raise TableError("the samples of the table are not numbered 0, 1, 2 ... without a gap or a repeat")
    if len(found) != len(edges) - 1:
        raise TableError(f"{len(found)} samples for {len(edges)} edges")
    stream = np.array([code for _, code, _, _ in found])
    held = np.array([flag for _, _, flag, _ in found])
    instants = np.array([instant for *_, instant in found])
    return runs[0]["cint"], edges, stream, held, instants


def interval_sums(rows, edges):
    """The pieces summed per clock interval, each interval covered once and whole: (sums of q_vdd, q_vur and q_vod,
    toggles of each phase, late changes, the first late change's time or None)."""
    intervals = len(edges) - 1
    sums = {key: np.zeros(intervals) for key in ("q_vdd", "q_vur", "q_vod", "covered")}
    toggles = np.zeros((intervals, PHASES), int)
    late, first_late = 0, None
    for row in rows:
        if row["kind"] != "piece":
            continue
        late += row["late"]
        if row["late"] and (first_late is None or row["first_late"] < first_late):
            first_late = row["first_late"]
        if row["index"] >= intervals:
            continue
        for key in ("q_vdd", "q_vur", "q_vod"):
            sums[key][row["index"]] += row[key]
        sums["covered"][row["index"]] += row["stop"] - row["start"]
        toggles[row["index"]] += row["toggles"]
    gaps = np.flatnonzero(np.abs(sums["covered"] - np.diff(edges)) > 1e-15)
    if len(gaps):
        raise TableError(f"the pieces of clock interval {gaps[0]} cover {sums['covered'][gaps[0]] * 1e9:.3f} ns of "
                         f"{np.diff(edges)[gaps[0]] * 1e9:.3f}")
    return sums, toggles, late, first_late


def figures(rows, settle, count, nominal, correction_limit=transfer.CORRECTION_LIMIT):
    """The transfer figures of a finished run from its rows, as transfer.measure gives them for one raw file."""
    cint, edges, stream, held, instants = sampled(rows)
    sums, toggles, late, first_late = interval_sums(rows, edges)
    if late:
        raise codes.MeasureError(f"{late} late changes, the first at {first_late * 1e6:.4f} us")

    if settle < transfer.CHECKED_BEFORE or count < 1:
        raise codes.MeasureError(f"a window of {count} samples after {settle} is too short to check")
    plain = transfer.checked_window(stream, held, instants, settle, count)
    start, stop = edges[settle], edges[settle + count]
    span = slice(settle, settle + count)
    unit = transfer.checked_unit(float(sums["q_vur"][span].sum() / (stop - start)), nominal)
    at_edges = np.array(sorted((row["index"], row["vod"]) for row in rows if row["kind"] == "edge"))[:, 1]
    correction, now, later, residual = transfer.window_correction(stream, at_edges[:len(stream) + 1], edges, cint,
                                                                  unit, settle, count, correction_limit)
    supply = -float(sums["q_vdd"][span].sum() / (stop - start))
    vod_mean = float(sums["q_vod"][span].sum() / (stop - start))
    return transfer.Transfer(plain + correction, float("nan"), int(toggles.max()), supply, plain, correction, late,
                             unit, cint, vod_mean, now, later, residual)


def codes_so_far(rows):
    """The sampled codes of a table in order, for a run that has not ended."""
    found = sorted((row["index"], row["code"]) for row in rows if row["kind"] == "sample")
    return [code for _, code in found]
