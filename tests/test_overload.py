import numpy as np
import pytest

import codes
import modulator
import overload
import rawfile
import samples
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


def test_the_stop_time_is_read_from_the_log():
    log = ('doAnalyses: TRAN:  Timestep too small; time = 4.4925e-06, timestep = 1e-20: trouble with node "iref"\n'
           "run simulation(s) aborted\n")
    assert overload.stop_time(log) == pytest.approx(4.4925e-6)
    assert overload.stop_time("ngspice-45 done\n") is None


OVERLOAD_LINES = [".param tclk=488.28125n ramp=1u release=1u tstop='release+(settle+samples+0.75)*tclk'",
                  "Vdd vdd 0 pwl(0 0 {ramp} {vdd})", "Iref vdd iref pwl(0 0 {ramp} 1u)",
                  "Vclk clksrc 0 pulse(0 {vdd} {release+tclk/2} 200p 200p {tclk/2-200p} {tclk})",
                  "Vrst rstsrc 0 pwl(0 0 {release} 0 {release+200p} {vdd})",
                  "Iin inn inp pwl(0 0 {ramp} {(level+overdrive)*1.625u} {step_at} {(level+overdrive)*1.625u} "
                  "{step_at+1n} {level*1.625u})",
                  "Icref 0 cref pwl(0 0 1n 1u 100n 1u 101n 0)", ".tran 0.5n {tstop} 0 {tmax}", ".control", "run",
                  "write overload.raw v(clk)", ".endc", ".end"]


def test_the_clock_starts_where_each_deck_starts_it():
    assert overload.clock_start(OVERLOAD_LINES, PERIOD, RELEASE) == pytest.approx(RELEASE + PERIOD / 2)
    transfer_clock = "Vclk clksrc 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})"
    lines = [transfer_clock if line.startswith("Vclk ") else line for line in OVERLOAD_LINES]
    assert overload.clock_start(lines, PERIOD, RELEASE) == pytest.approx(PERIOD / 2)
    with pytest.raises(overload.checkpoint.CheckpointError):
        overload.clock_start([line for line in OVERLOAD_LINES if not line.startswith("Vclk ")], PERIOD, RELEASE)


@pytest.mark.parametrize("start, stepped", [(3.0e-6, False), (9.0e-6, True)])
def test_a_continuation_keeps_the_input_and_the_clock_in_step(start, stepped):
    print("a continuation before the step keeps the step at its own time; one after it holds the level")
    step_at = RELEASE + 14 * PERIOD
    lines = overload.continuation_lines(OVERLOAD_LINES, start, {"a": 0.5, "b": 0.25}, PERIOD, RELEASE + PERIOD / 2,
                                        {"overdrive": 0.3, "step_at": step_at})
    text = "\n".join(lines)
    assert "Vdd vdd 0 {vdd}" in lines and "Iref vdd iref 1u" in lines and "Vrst rstsrc 0 {vdd}" in lines
    assert "Icref 0 cref 0" in lines
    assert ".tran 0.5n {tstop-segment_start} 0 {tmax}" in lines
    assert ".ic v(a)=5.000000000000e-01 v(b)=2.500000000000e-01" in lines
    assert lines[-1] == ".end" and lines[-2] == f".param segment_start={start!r}"
    iin = next(line for line in lines if line.startswith("Iin "))
    if stepped:
        assert iin == "Iin inn inp {level*1.625u}"
    else:
        assert "{step_at-segment_start}" in iin and iin.endswith("{level*1.625u})")
    # the next rising edge of the continuation's clock falls on the original's
    clock = next(line for line in lines if line.startswith("Vclk "))
    delay = float(clock.split()[5])
    low_first = clock.startswith("Vclk clksrc 0 pulse(0 ")
    edges = RELEASE + PERIOD / 2 + PERIOD * np.arange(40)
    following = edges[edges > start][0]
    expected = following - start if low_first else following - PERIOD / 2 - start
    assert delay == pytest.approx(expected if expected > 0 else expected + PERIOD, abs=1e-12)
    assert "pulse(" in text


def test_a_continuation_of_the_transfer_deck_keeps_its_bench_offset():
    lines = [line if not line.startswith("Iin ") else
             "Iin inn inp pwl(0 {(level+overdrive)*1.625u+offset/2} {step_at} {(level+overdrive)*1.625u+offset/2} "
             "{step_at+1n} {level*1.625u+offset/2})" for line in OVERLOAD_LINES]
    lines = overload.continuation_lines(lines, 3.0e-6, {"a": 0.5}, PERIOD, RELEASE + PERIOD / 2,
                                        {"step_at": 0.0})
    assert "Iin inn inp {level*1.625u+offset/2}" in lines


def test_a_continuation_from_a_time_in_reset_releases_reset_at_its_own_time():
    print("the transfer deck's clock runs through reset; a checkpoint at 0.39 us goes on with reset held to 1 us")
    lines = modulator.deck_body("benches/transfer.sp")
    lines = overload.continuation_lines(lines, 0.39e-6, {"a": 0.5}, PERIOD, PERIOD / 2, {"step_at": 0.0})
    assert "Vrst rstsrc 0 pwl(0 0 {release-segment_start} 0 {release-segment_start+200p} {vdd})" in lines
    lines = overload.continuation_lines(modulator.deck_body("benches/transfer.sp"), 1.1e-6, {"a": 0.5}, PERIOD,
                                        PERIOD / 2, {"step_at": 0.0})
    assert "Vrst rstsrc 0 {vdd}" in lines


def test_a_continuation_from_inside_the_supply_ramp_is_refused():
    with pytest.raises(overload.checkpoint.CheckpointError, match="inside the supply ramp"):
        overload.continuation_lines(modulator.deck_body("benches/startup.sp"), 0.9e-6, {"a": 0.5}, PERIOD,
                                    RELEASE + PERIOD / 2, {})


def test_a_continuation_of_the_startup_deck_holds_the_supply_and_releases_reset():
    lines = modulator.deck_body("benches/startup.sp")
    lines = overload.continuation_lines(lines, 4.0e-6, {"a": 0.5}, PERIOD, RELEASE + PERIOD / 2, {})
    assert "Vdd vdd 0 {vdd}" in lines and "Iref vdd iref 1u" in lines and "Vrst rstsrc 0 {vdd}" in lines
    assert ".tran 0.5n {tstop-segment_start} 0 {tmax}" in lines and ".ic v(a)=5.000000000000e-01" in lines
    assert not any(line.startswith(("Iin ", "Icref ")) for line in lines)


def test_the_checkpoint_is_the_quiet_instant_of_the_last_whole_interval(tmp_path):
    time = np.arange(0, 5e-6, 1e-9)
    first = RELEASE + PERIOD / 2
    ring = {f"v(xdut.p{index})": np.full_like(time, 0.6) for index in range(13)}
    # the phases sit at mid-supply except at one instant of each interval, 0.3 of a period after its edge
    for key in ring:
        for edge in first + PERIOD * np.arange(12):
            ring[key][np.abs(time - (edge + 0.3 * PERIOD)) < 0.5e-9] = 1.2
    vectors = {"time": time, "v(n1)": time * 1e5} | ring
    stop = 4.4925e-6
    keep = time <= stop
    vectors = {key: value[keep] for key, value in vectors.items()}
    instant, voltages = overload.quiet_checkpoint(vectors, 0.0, VDD, ["n1"], first, PERIOD)
    last_whole = max(edge for edge in first + PERIOD * np.arange(12) if edge + 0.72 * PERIOD < stop)
    assert instant == pytest.approx(last_whole + 0.3 * PERIOD, abs=1e-9)
    assert voltages["n1"] == pytest.approx(instant * 1e5, rel=1e-6)


def test_a_piece_that_stopped_before_a_whole_interval_gives_no_checkpoint():
    time = np.arange(0, 1.2e-6, 1e-9)
    vectors = {"time": time} | {f"v(xdut.p{index})": np.zeros_like(time) for index in range(13)}
    with pytest.raises(overload.checkpoint.CheckpointError, match="stopped before 1 whole clock interval"):
        overload.quiet_checkpoint(vectors, 0.0, VDD, [], RELEASE + PERIOD / 2, PERIOD)


def test_joined_vectors_are_written_and_read_back(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.1, 0.2, 0.3])}
    rawfile.write(tmp_path / "j.raw", vectors)
    back = rawfile.read(tmp_path / "j.raw")
    assert list(back["time"]) == pytest.approx([0.0, 1e-9, 2e-9])
    assert list(back["v(a)"]) == pytest.approx([0.1, 0.2, 0.3])


def test_the_pieces_join_at_their_checkpoints(tmp_path):
    print("the first piece comes from its rerun with every node saved, up to the checkpoint; the next goes on from it")
    out, case = tmp_path / "job", tmp_path / "job" / "case"
    for folder in (case, out / "cut1", out / "piece1"):
        folder.mkdir(parents=True)
    rawfile.write(case / "overload.raw", {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(a)": np.zeros(4)})
    rawfile.write(out / "cut1" / "cut.raw", {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(a)": np.array([1.0, 2, 3, 4]),
                                                  "v(extra)": np.zeros(4)})
    rawfile.write(out / "piece1" / "overload.raw", {"time": np.array([0.0, 0.5, 1.5]), "v(a)": np.array([3.0, 5, 6])})
    (out / "piece1" / "run.log").write_text("input_level = 0.9\n")
    (out / "pieces.json").write_text('{"pieces": [{"folder": "piece1", "cut": "cut1", "start": 2.0, "stop": 3.1, '
                                     '"cut_stop": 3.1, "cut_cpu_s": 5, "cpu_s": 7}]}')
    job = overload.Job("powerup_ss_cold", "overload", "ss_cold", {})
    folder, record = overload.joined_case(job, out, case)
    joined = rawfile.read(folder / "overload.raw")
    assert list(joined["time"]) == pytest.approx([0.0, 1.0, 2.0, 2.5, 3.5])
    assert list(joined["v(a)"]) == pytest.approx([1.0, 2.0, 3.0, 5.0, 6.0])
    assert "v(extra)" not in joined
    assert (folder / "run.log").read_text() == "input_level = 0.9\n"
    (out / "pieces.json").write_text('{"pieces": [], "failure": "stopped again"}')
    with pytest.raises(overload.verify.VerifyError, match="stopped again"):
        overload.joined_case(job, out, case)


def test_a_piece_that_went_on_from_further_back_leaves_the_piece_it_replaces_out(tmp_path):
    print("piece 1 stopped before a whole interval, so piece 2 went on from an earlier instant of the run itself")
    out, case = tmp_path / "job", tmp_path / "job" / "case"
    for folder in (case, out / "cut1", out / "piece1", out / "piece2"):
        folder.mkdir(parents=True)
    rawfile.write(case / "overload.raw", {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(a)": np.zeros(4)})
    rawfile.write(out / "cut1" / "cut.raw", {"time": np.array([0.0, 0.5, 1.0, 2.0, 3.0]),
                                                  "v(a)": np.array([1.0, 1.5, 2, 3, 4])})
    rawfile.write(out / "piece1" / "overload.raw", {"time": np.array([0.0, 0.1]), "v(a)": np.array([9.0, 9])})
    rawfile.write(out / "piece2" / "overload.raw", {"time": np.array([0.0, 2.0]), "v(a)": np.array([7.0, 8])})
    (out / "piece2" / "run.log").write_text("input_level = 0.9\n")
    (out / "pieces.json").write_text(
        '{"pieces": [{"folder": "piece1", "cut": "cut1", "parent": 0, "back": 0, "start": 2.0, "stop": 3.1, "cpu_s": 1},'
        ' {"folder": "piece2", "cut": "cut1", "parent": 0, "back": 1, "start": 1.0, "stop": 2.1, "cpu_s": 2}],'
        ' "cuts": {"0": "cut1"}}')
    job = overload.Job("step_ss_cold", "overload", "ss_cold", {})
    folder, _ = overload.joined_case(job, out, case)
    joined = rawfile.read(folder / "overload.raw")
    assert list(joined["time"]) == pytest.approx([0.0, 0.5, 1.0, 3.0])
    assert list(joined["v(a)"]) == pytest.approx([1.0, 1.5, 7.0, 8.0])


def test_the_cost_of_a_continued_run_counts_each_piece_and_rerun_once(tmp_path):
    print("piece 1 and 2 share the rerun cut1; cut2 is a rerun of piece 1 in the second format; each is counted once")
    out = tmp_path / "job"
    walls = {"piece1": 10.0, "piece2": 200.0, "cut1": 3000.0, "cut2": 40000.0}
    for name, wall in walls.items():
        (out / name).mkdir(parents=True)
        (out / name / "job.json").write_text(f'{{"cpu_s": 1, "wall_s": {wall}}}')
    pieces = {"pieces": [{"folder": "piece1", "cut": "cut1", "cut_cpu_s": 5, "cpu_s": 7},
                         {"folder": "piece2", "cut": "cut1", "cpu_s": 11}],
              "cut_runs": {"cut2": {"stop": 1.0, "cpu_s": 13}}}
    assert overload.continued_cost(out, pieces) == pytest.approx((36.0, 43210.0))
    (out / "cut2" / "job.json").unlink()
    with pytest.raises(overload.verify.VerifyError, match="cut2 did not finish"):
        overload.continued_cost(out, pieces)


def test_whole_intervals_need_the_quiet_window_inside_the_piece():
    first = RELEASE + PERIOD / 2
    edges = overload.whole_intervals(0.0, first + 2 * PERIOD, first, PERIOD)
    assert edges == pytest.approx([first, first + PERIOD])
    assert overload.whole_intervals(first + 0.5 * PERIOD, first + 1.5 * PERIOD, first, PERIOD) == []


OVERLOAD_EARLIER = """# written 2026-12-25 22:12 UTC

netlist hashes: 2cea16ba6e14

## power-up and the step, samples counted from reset release
run   corner
step_ff_hot   ff_hot  +1.2>+0.9  14  9  30-45  13.0000  2cea16ba6e14  12351 CPU-s, 13718 s wall
powerup_ff_hot  ff_hot  FAILED: not run (not run)

recover: samples after the step
step_ff_hot: override set in samples 14-22, as designed

## unit-current ends and the maximum stable input, transfer deck
run   corner
unit_ff_hot_-8  ff_hot  +0.00  -8  6.5004  2cea16ba6e14  2576 CPU-s, 11842 s wall

## the model at ff_hot, the unit-current ends
u = -8: lambda 0.549, SNDR 58.96 dB (netlist 2cea16ba6e14, 359 CPU-s, 908 s wall)

## runs that stopped on "timestep too small" and went on from checkpoints
each piece that stopped ran again
step_ff_hot: piece 1 goes on from 4.0041 us; 5346 CPU-s
step_ff_hot: piece 2 goes on from 11.3227 us; 3058 CPU-s

total 15286 CPU-s
"""

OVERLOAD_NEW = ["# written 2026-12-26 01:00 UTC", "", "netlist hashes: 2cea16ba6e14", "",
                "## power-up and the step, samples counted from reset release", "run   corner",
                "step_ff_hot   ff_hot   FAILED: not run (not run)",
                "powerup_ff_hot  ff_hot  +0.9  0  2  14-29  12.3100  2cea16ba6e14  7294 CPU-s, 13713 s wall", "",
                "recover: samples after the step", "powerup_ff_hot: override set in samples 0-1, as designed", "",
                "## unit-current ends and the maximum stable input, transfer deck", "run   corner",
                "unit_ff_hot_-8     ff_hot   FAILED: not run (not run)", "",
                "## the model at ff_hot, the unit-current ends", "u = -8, 0 and +7 FAILED: not run (not run)"]


def test_the_record_keeps_the_rows_notes_and_pieces_of_runs_without_a_folder():
    lines, cpu = overload.keep_earlier_rows(list(OVERLOAD_NEW), OVERLOAD_EARLIER,
                                            {"step_ff_hot", "unit_ff_hot_-8", "model_ff_hot"})
    kept = "  [kept from the record of 2026-12-25 22:12 UTC]"
    assert "step_ff_hot   ff_hot  +1.2>+0.9  14  9  30-45  13.0000  2cea16ba6e14  12351 CPU-s, 13718 s wall" + kept in lines
    assert "unit_ff_hot_-8  ff_hot  +0.00  -8  6.5004  2cea16ba6e14  2576 CPU-s, 11842 s wall" + kept in lines
    assert "u = -8: lambda 0.549, SNDR 58.96 dB (netlist 2cea16ba6e14, 359 CPU-s, 908 s wall)" + kept in lines
    # the new run's own row and note stand; the kept run's note follows them inside its section
    assert "powerup_ff_hot  ff_hot  +0.9  0  2  14-29  12.3100  2cea16ba6e14  7294 CPU-s, 13713 s wall" in lines
    notes = lines.index("powerup_ff_hot: override set in samples 0-1, as designed")
    assert lines[notes + 1] == "step_ff_hot: override set in samples 14-22, as designed" + kept
    assert lines[notes + 2] == ""
    # both continuation lines, under their own heading, which the new lines did not have
    heading = lines.index('## runs that stopped on "timestep too small" and went on from checkpoints')
    assert lines[heading + 2:] == ["step_ff_hot: piece 1 goes on from 4.0041 us; 5346 CPU-s" + kept,
                                   "step_ff_hot: piece 2 goes on from 11.3227 us; 3058 CPU-s" + kept]
    assert cpu == 12351 + 2576 + 359
    assert "FAILED: not run" not in "\n".join(lines)
    assert any("no folder under build/overload" in line for line in lines)


def test_a_run_not_run_before_either_stays_not_run_and_a_run_with_a_folder_keeps_nothing():
    new = OVERLOAD_NEW[:6] + ["step_ff_hot   ff_hot  +1.2>+0.9  14  8  30-45  12.9000  2cea16ba6e14  12000 CPU-s, 13000 s wall",
                              "powerup_ff_hot  ff_hot  FAILED: not run (not run)"]
    lines, cpu = overload.keep_earlier_rows(list(new), OVERLOAD_EARLIER, {"powerup_ff_hot"})
    assert lines == new and cpu == 0
    # a run that has its folder now is never replaced, even when its line failed
    failed = [line.replace("step_ff_hot   ff_hot   FAILED: not run (not run)",
                           "step_ff_hot   ff_hot   FAILED: piece 1 stopped at 3.1 us (10 CPU-s, 12 s wall)")
              for line in OVERLOAD_NEW[:10]]
    lines, cpu = overload.keep_earlier_rows(list(failed), OVERLOAD_EARLIER, set())
    assert lines == failed and cpu == 0


def overload_table(vectors, cuts):
    """The rows of an overload run cut into segments at the given instants, each cut point in both."""
    time = vectors["time"]
    bounds = [0] + [int(np.argmin(np.abs(time - cut))) for cut in cuts] + [len(time) - 1]
    rows, edges, release = [], [], None
    for number, (first, last) in enumerate(zip(bounds[:-1], bounds[1:]), 1):
        part = {name: wave[first:last + 1] for name, wave in vectors.items()}
        rows += samples.tabulate(part, number, VDD, edges, release, overload=True)
        edges = samples.edge_times(rows)
        release = next(row["release"] for row in rows if row["kind"] == "run")
    return rows


# cuts in mid-period after launch edges 5 and 13; the first one in the stretch from reset release to the first edge
OVERLOAD_CUTS = [RELEASE + 1.6 * PERIOD, RELEASE + (3 + 5 + 0.25) * PERIOD, RELEASE + (3 + 13 + 0.6) * PERIOD]


@pytest.mark.parametrize("cuts", [[], OVERLOAD_CUTS[1:2], OVERLOAD_CUTS])
@pytest.mark.parametrize("stream, level, settings", [
    (repeat([12, 13, 12, 12], 200), 0.9, {"ring_hz": 400e3}),
    (repeat([12, 13, 13, 13], 200), 0.9, {"step_after": 10, "ring_hz": 400e3, "override": (12, 13, SETTLE + 3)}),
    (repeat([13], 200), 1.2, {"ring_hz": 1.5e6}),
    (repeat([12, 13, 12, 12], 200), 0.9, {"step_after": 3, "ring_hz": 400e3, "override": (4, 5, 6)}),
])
def test_an_overload_run_in_segments_gives_the_figures_of_the_run_in_one_piece(tmp_path, raw_writer, cuts, stream,
                                                                                level, settings):
    overload_run(tmp_path, raw_writer, stream, level, **settings)
    whole = overload.measure(tmp_path, VDD)
    vectors = rawfile.read(tmp_path / "overload.raw")
    table = overload_table(vectors, cuts)
    pieces = overload.table_measure(table, SETTLE, 16, settings.get("step_after", 0), codes.unit_current(0))
    for name in Overload_FIELDS:
        expected, found = getattr(whole, name), getattr(pieces, name)
        if isinstance(expected, float) and np.isnan(expected):
            assert np.isnan(found), name
        elif isinstance(expected, (str, list, tuple)):
            assert found == expected, name
        else:
            assert found == pytest.approx(expected, rel=1e-9, abs=1e-12), name


Overload_FIELDS = ("step_sample", "held", "doubles", "designed", "recovered", "window", "plain", "correction", "mean",
                   "correction_note", "vod_step", "vod_peak", "vod_low", "late_changes")


def test_the_overload_figures_read_back_from_the_written_table(tmp_path, raw_writer):
    overload_run(tmp_path, raw_writer, repeat([12, 13, 13, 13], 200), 0.9, step_after=10, ring_hz=400e3,
                 override=(12, 13))
    rows = overload_table(rawfile.read(tmp_path / "overload.raw"), OVERLOAD_CUTS)
    path = tmp_path / "run.samples"
    path.write_text("\n".join(samples.format_row(row) for row in rows) + "\n")
    again = overload.table_measure(samples.read_table(path), SETTLE, 16, 10, codes.unit_current(0))
    assert again == overload.table_measure(rows, SETTLE, 16, 10, codes.unit_current(0))
    assert again.recovered == 14 and again.held[12:14] == [1, 1]


def test_an_overload_table_without_its_p0_or_vod_rows_is_refused(tmp_path, raw_writer):
    overload_run(tmp_path, raw_writer, repeat([12, 13, 12, 12], 200), 0.9, ring_hz=400e3)
    rows = overload_table(rawfile.read(tmp_path / "overload.raw"), OVERLOAD_CUTS)
    with pytest.raises(samples.TableError, match="no vod rows"):
        overload.table_measure([row for row in rows if row["kind"] != "vod"], SETTLE, 16, 0, codes.unit_current(0))
    missing = [row for row in rows if not (row["kind"] == "p0" and row["index"] == 7)]
    with pytest.raises(samples.TableError, match="interval 7"):
        overload.table_measure(missing, SETTLE, 16, 0, codes.unit_current(0))
    with pytest.raises(codes.MeasureError, match="samples after reset"):
        overload.table_measure(rows, SETTLE, 400, 0, codes.unit_current(0))
