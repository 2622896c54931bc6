import numpy as np
import pytest

import codes
import rawfile
import samples
import transfer
from test_transfer import PERIOD, RELEASE, repeat, synthetic_run

VDD = 1.2
STREAM = repeat([6, 7, 7, 6, 7, 6, 6, 7], 300)


def chunks(vectors, cuts):
    """The vectors cut at the given instants, each cut point in both pieces, as segments of a continued run."""
    time = vectors["time"]
    bounds = [0] + [int(np.argmin(np.abs(time - cut))) for cut in cuts] + [len(time) - 1]
    return [{name: wave[first:last + 1] for name, wave in vectors.items()} for first, last in zip(bounds[:-1], bounds[1:])]


def table(vectors, cuts):
    rows, edges, release = [], [], None
    for number, part in enumerate(chunks(vectors, cuts), 1):
        found = samples.tabulate(part, number, VDD, edges, release)
        rows += found
        edges = samples.edge_times(rows)
        release = next(row["release"] for row in rows if row["kind"] == "run")
    return rows


@pytest.fixture
def run(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, STREAM, 0.0, settle=10, samples=32)
    return tmp_path, rawfile.read(tmp_path / "transfer.raw")


# cuts in mid-period: a quarter and 0.6 of a period after launch edges 5, 13 and 14
CUTS = [RELEASE + (3 + 5 + 0.25) * PERIOD, RELEASE + (3 + 13 + 0.6) * PERIOD, RELEASE + (3 + 14 + 0.3) * PERIOD]


@pytest.mark.parametrize("cuts", [[], CUTS[:1], CUTS])
def test_a_run_in_segments_gives_the_figures_of_the_run_in_one_piece(run, cuts):
    folder, vectors = run
    whole = transfer.measure(folder, VDD)
    pieces = samples.figures(table(vectors, cuts), 10, 32, codes.unit_current(0))
    for name in ("mean", "plain", "correction", "toggles", "supply", "unit", "cint", "vod_mean", "now", "later"):
        assert getattr(pieces, name) == pytest.approx(getattr(whole, name), rel=1e-9, abs=1e-12), name


def test_the_table_reads_back_as_written(run, tmp_path):
    _, vectors = run
    rows = table(vectors, CUTS)
    path = tmp_path / "level.samples"
    path.write_text("# test\n" + "\n".join(samples.format_row(row) for row in rows) + "\n")
    again = samples.read_table(path)
    first, second = (samples.figures(found, 10, 32, codes.unit_current(0)) for found in (again, rows))
    assert first._replace(level=0) == second._replace(level=0)
    assert samples.codes_so_far(again)[:12] == [3, 10, 5, 8, 6, 7, 6, 8, 5, 7, 7, 6]


def test_a_missing_piece_is_refused(run):
    _, vectors = run
    rows = [row for row in table(vectors, CUTS) if not (row["kind"] == "piece" and row["segment"] == 2)]
    with pytest.raises(samples.TableError, match=r"clock interval \d+ cover"):
        samples.figures(rows, 10, 32, codes.unit_current(0))


def test_a_missing_edge_is_refused(run):
    _, vectors = run
    rows = [row for row in table(vectors, CUTS) if not (row["kind"] == "edge" and row["index"] == 7)]
    with pytest.raises(samples.TableError, match="without a gap"):
        samples.figures(rows, 10, 32, codes.unit_current(0))


@pytest.mark.parametrize("line", ["edge segment=1 index=0 time=1e-6", "edge segment=1 index=0 time=x vod=0",
                                  "wire segment=1", "edge segment=1 index=0 time=1e-6 vod=0 extra=1",
                                  "piece segment=1 index=0 start=0 stop=1 q_vdd=0 q_vur=0 q_vod=0 toggles=1,2 late=0 "
                                  "first_late=0", "edge segment=1 index=0 time=nan vod=0"])
def test_a_garbled_row_is_refused(line, tmp_path):
    path = tmp_path / "level.samples"
    path.write_text(line + "\n")
    with pytest.raises(samples.TableError):
        samples.read_table(path)


def test_a_late_change_in_a_later_segment_is_refused(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, STREAM, 0.0, settle=10, samples=32, late=(6, 20, 0.4 * PERIOD))
    with pytest.raises(codes.MeasureError, match="1 late changes"):
        transfer.measure(tmp_path, VDD)
    rows = table(rawfile.read(tmp_path / "transfer.raw"), CUTS)
    with pytest.raises(codes.MeasureError, match="1 late changes"):
        samples.figures(rows, 10, 32, codes.unit_current(0))


def test_an_override_before_the_window_is_refused(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, STREAM, 0.0, settle=10, samples=32, override=(6,))
    rows = table(rawfile.read(tmp_path / "transfer.raw"), CUTS)
    with pytest.raises(codes.MeasureError, match="4 samples before the window"):
        samples.figures(rows, 10, 32, codes.unit_current(0))


def test_the_level_table_is_built_from_the_segments_raw_files(run, tmp_path, raw_writer, monkeypatch):
    import linearity_runs

    folder, vectors = run
    monkeypatch.setattr(linearity_runs, "RECORD", tmp_path / "record")
    monkeypatch.setattr(linearity_runs, "FOLDER", tmp_path / "build")
    (tmp_path / "record").mkdir()
    parts = chunks(vectors, CUTS[:2])
    rows = []
    for number, part in enumerate(parts, 1):
        start = float(part["time"][0])
        segment = tmp_path / "build" / "level+0.0" / f"segment{number:02d}"
        segment.mkdir(parents=True)
        (segment / "deck.sp").write_text(f"* segment\n.param segment_start={start!r}\n.end\n")
        raw_writer(segment / "segment.raw", part | {"time": part["time"] - start})
        rows.append({"segment": str(number), "tmax": "8n",
                     "status": "complete" if number == len(parts) else "finished"})
    found = linearity_runs.update_table("level+0.0", rows, None)
    whole = transfer.measure(folder, VDD)
    assert samples.figures(found, 10, 32, codes.unit_current(0)).mean == pytest.approx(whole.mean, rel=1e-9)
    again = samples.read_table(tmp_path / "record" / "level+0.0.samples")
    assert samples.codes_so_far(again) == samples.codes_so_far(found)

    # rows once written stay when the raw files are gone; a segment without rows and without a raw file fails
    for part in (tmp_path / "build" / "level+0.0").glob("*/segment.raw"):
        part.unlink()
    assert samples.codes_so_far(linearity_runs.update_table("level+0.0", rows, None)) == samples.codes_so_far(found)
    with pytest.raises(linearity_runs.RunsError, match="raw file is gone"):
        linearity_runs.update_table("level+0.0", rows + [{"segment": "4", "tmax": "8n", "status": "finished"}], 1.0)


def test_a_stopped_segment_is_tried_with_each_tighter_step_in_turn():
    import linearity_runs

    assert linearity_runs.next_step("8n") == "7.9n"
    assert linearity_runs.next_step("7.9n") == "4n"
    assert linearity_runs.next_step("4n") is None
    assert linearity_runs.next_step("3n") is None
    names = [linearity_runs.segment_folder("level+0.4", 6, step).name for step in ("8n", "7.9n", "4n")]
    assert names == ["segment06", "segment06_retry", "segment06_tmax4n"]


CHECK = "continuation check at -0.4 FS: one run to 9.3848 us against the same run continued once at 5.1823 us"


def test_the_continuation_check_is_carried_over_only_for_the_same_netlist(tmp_path):
    import linearity_runs

    def check(text, hashes):
        path = tmp_path / "linearity.txt"
        path.write_text(text)
        return linearity_runs.recorded_check(path, hashes)

    report = f"# header\n\nnetlist hashes: 655ccdd044e7\n\n## level-0.4: complete\n\n{CHECK}\n"
    assert check(report, ["655ccdd044e7"]) == CHECK
    assert check(report, ["0123456789ab"]) is None
    assert check(report, []) is None
    # a report of two netlists, or with no check, one not run, or two checks, carries nothing over
    mixed = report.replace("655ccdd044e7", "655ccdd044e7, 0123456789ab")
    assert check(mixed, ["655ccdd044e7"]) is None
    assert check(report.replace(CHECK, ""), ["655ccdd044e7"]) is None
    not_run = report.replace(CHECK, "continuation check: not run to its end in this build folder")
    assert check(not_run, ["655ccdd044e7"]) is None
    assert check(report + CHECK + "\n", ["655ccdd044e7"]) is None
    assert check("", ["655ccdd044e7"]) is None
    # no report at all
    assert linearity_runs.recorded_check(tmp_path / "missing.txt", ["655ccdd044e7"]) is None
