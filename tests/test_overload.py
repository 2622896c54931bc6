import numpy as np
import pytest

import codes
import overload
import rawfile
from test_transfer import LAUNCHES, PERIOD, RELEASE, SETTLE, VDD, repeat, synthetic_run


def test_runs_of_set_flags():
    assert overload.runs_of([1, 1, 0, 0, 1, 0, 1]) == [(0, 1), (4, 4), (6, 6)]
    assert overload.runs_of([0, 0]) == []
    assert overload.held_text([0, 1, 1, 0, 1]) == "1-2, 4"
    assert overload.held_text([0, 0]) == "never"


def test_the_design_clears_the_override_at_the_first_edge_when_p0_is_quiet():
    quiet = np.zeros(8, bool)
    assert not overload.designed_override(quiet, quiet, 7, 2).any()
    assert not overload.designed_override(quiet, quiet, 7, 1).any()


def test_a_double_edge_sets_the_override_two_samples_later_and_a_quiet_interval_clears_it():
    print("interval 3 is sample 2, with two edges; p0 shows one edge in samples 3 and 4 and none in sample 5")
    rose = np.array([0, 0, 0, 1, 1, 0, 0, 0, 0], bool)
    fell = np.array([0, 0, 0, 1, 0, 1, 0, 0, 0], bool)
    held = overload.designed_override(rose, fell, 8, 2)
    assert list(held.astype(int)) == [0, 0, 0, 0, 1, 1, 1, 0]
    held = overload.designed_override(rose, fell, 8, 1)
    assert list(held.astype(int)) == [0, 0, 0, 1, 1, 1, 0, 0]


def test_reset_keeps_the_override_while_p0_shows_an_edge_before_the_first_launch_edge():
    rose = np.array([1, 0, 0, 0], bool)
    fell = np.zeros(4, bool)
    assert list(overload.designed_override(rose, fell, 3, 1).astype(int)) == [1, 0, 0]
    assert list(overload.designed_override(rose, fell, 3, 2).astype(int)) == [0, 0, 0]


def test_the_override_check_names_the_lag_that_fits_or_the_first_difference():
    rose = np.array([0, 0, 0, 1, 1, 0, 0, 0, 0], bool)
    fell = np.array([0, 0, 0, 1, 0, 1, 0, 0, 0], bool)
    assert overload.override_check([0, 0, 0, 0, 1, 1, 1, 0], rose, fell) == "as designed, with a lag of 2 samples"
    assert overload.override_check([0, 0, 0, 1, 1, 1, 0, 0], rose, fell) == "as designed, with a lag of 1 sample"
    found = overload.override_check([0, 0, 0, 0, 1, 1, 1, 1], rose, fell)
    assert found == "differs from its design: sample 7 at a lag of 2, sample 3 at a lag of 1"


def test_cleared_for_good():
    assert overload.cleared_for_good(np.array([1, 1, 0, 0, 1, 0, 0], bool), 0) == 5
    assert overload.cleared_for_good(np.array([1, 1, 0, 0, 1, 0, 0], bool), 6) == 6
    assert overload.cleared_for_good(np.array([0, 0, 0], bool), 0) == 0
    assert overload.cleared_for_good(np.array([1, 0, 1], bool), 0) == -1


def test_p0_edges_are_counted_in_their_own_interval_and_direction():
    time = np.linspace(0, 4e-6, 40001)
    # p0 rises at 0.5 us and falls at 1.7 us and at 2.95 us after rising at 2.8 us
    p0 = VDD * (((time > 0.5e-6) & (time < 1.7e-6)) | ((time > 2.8e-6) & (time < 2.95e-6)))
    rose, fell = overload.p0_edges(time, p0, VDD, np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6]))
    assert list(rose.astype(int)) == [1, 0, 1, 0]
    assert list(fell.astype(int)) == [0, 1, 1, 0]


def overload_run(folder, raw_writer, stream, level, step_after=0, samples=16, **settings):
    synthetic_run(folder, raw_writer, stream, level, samples=samples, **settings)
    (folder / "transfer.raw").rename(folder / "overload.raw")
    with open(folder / "run.log", "a") as log:
        log.write(f"step_after_samples  =  {step_after:.6e}\n")


def test_a_quiet_run_recovers_at_release_and_reads_its_mean(tmp_path, raw_writer):
    overload_run(tmp_path, raw_writer, repeat([12, 13, 12, 12], 200), 0.9, ring_hz=400e3)
    run = overload.measure(tmp_path, VDD)
    assert run.recovered == 0
    assert run.held[:SETTLE + 16] == [0] * (SETTLE + 16)
    assert run.designed == "as designed, with a lag of 2 samples"
    assert run.plain == pytest.approx(12.25)
    assert run.mean == pytest.approx(12.25, abs=1e-6)
    assert run.correction_note == ""
    assert run.doubles == 0
    assert run.window == (SETTLE, SETTLE + 16)


def test_an_override_in_the_window_is_reported_and_left_uncorrected(tmp_path, raw_writer):
    overload_run(tmp_path, raw_writer, repeat([12, 13, 13, 13], 200), 0.9, step_after=10, ring_hz=400e3,
                 override=(12, 13, SETTLE + 3))
    run = overload.measure(tmp_path, VDD)
    assert run.step_sample == 10
    assert run.recovered == SETTLE + 4
    assert run.correction == 0.0
    assert run.correction_note.startswith("no correction: the override is set")
    assert run.designed.startswith("differs from its design: sample 12")
    assert run.plain == pytest.approx(12.75)


def test_a_ring_past_half_the_sample_rate_toggles_twice(tmp_path, raw_writer):
    print("a 1.5 MHz ring makes about 1.5 edges of each phase a sample, so most samples hold two")
    overload_run(tmp_path, raw_writer, repeat([13], 200), 1.2, ring_hz=1.5e6)
    run = overload.measure(tmp_path, VDD)
    assert run.doubles > 20


def test_a_missing_step_setting_or_raw_file_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([12, 13], 200), 0.9, samples=16)
    (tmp_path / "transfer.raw").rename(tmp_path / "overload.raw")
    with pytest.raises(codes.MeasureError, match="step_after_samples"):
        overload.measure(tmp_path, VDD)
    with open(tmp_path / "run.log", "a") as log:
        log.write("step_after_samples  =  0.000000e+00\n")
    (tmp_path / "overload.raw").unlink()
    with pytest.raises(rawfile.RawError, match="cannot read"):
        overload.measure(tmp_path, VDD)
