import numpy as np
import pytest

import stable_input


def write_trace(path, rows):
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))


def test_a_trace_is_read_sample_by_sample(tmp_path):
    rows = [[12, 12, 0], [13, 14, 0], [13, 15, 1], [12, 13, 1]]
    write_trace(tmp_path / "t", rows)
    code, edges, override = stable_input.read_trace(tmp_path / "t", samples=4)
    assert list(code) == [12, 13, 13, 12]
    assert list(edges) == [12, 14, 15, 13]
    assert list(override) == [0, 0, 1, 1]


def test_a_phase_toggles_twice_from_fourteen_edges_on():
    print("13 edges flip each phase once at most; the 14th flips the first phase again")
    doubles, held, mean = stable_input.level_summary(np.array([12, 13, 13, 12]), np.array([12, 14, 15, 13]),
                                                     np.array([0, 0, 1, 1]))
    assert doubles == 2
    assert held == 2
    assert mean == pytest.approx(12.5)


@pytest.mark.parametrize("text, found", [("12 12\n", "not three integers"), ("12 x 0\n", "not three integers"),
                                         ("14 12 0\n", "out of range"), ("12 -1 0\n", "out of range"),
                                         ("12 12 2\n", "out of range"), ("", "holds 0 samples")])
def test_a_garbled_or_short_trace_fails(tmp_path, text, found):
    (tmp_path / "t").write_text(text)
    with pytest.raises(stable_input.StableError, match=found):
        stable_input.read_trace(tmp_path / "t", samples=1)


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        stable_input.read_trace(tmp_path / "none", samples=1)


def test_the_stable_top_is_the_last_level_below_the_first_double_toggle():
    levels = [0.90, 0.91, 0.92, 0.93, 0.94]
    assert stable_input.stable_top(levels, [0, 0, 0, 3, 0]) == 0.92
    print("a quiet level above an unstable one does not count, in whatever order the levels come")
    assert stable_input.stable_top(list(reversed(levels)), [0, 3, 0, 0, 0]) == 0.92
    assert stable_input.stable_top(levels, [0, 0, 0, 0, 0]) == 0.94
    assert stable_input.stable_top(levels, [1, 0, 0, 0, 0]) is None
