import pytest

import codes
import modulator
import sar
import trim


def test_every_cell_is_used_equally_over_the_rotations():
    patterns = list(trim.rotations())
    assert len(patterns) == 26
    for cell in range(13):
        assert sum(marks[cell] for _, _, marks in patterns) == 13
    for _, code, marks in patterns:
        assert sum(marks) == code


def test_rotated_marks_are_contiguous_around_the_ring():
    for start, code, marks in trim.rotations():
        on = [cell for cell in range(13) if marks[cell]]
        assert on == sorted((start + step) % 13 for step in range(code))


def test_offsets_are_read_from_the_log():
    log = "\n".join(f"ip_{start}_{code} = {1e-9 * (start + code):.6e}" for start, code, _ in trim.rotations())
    found = trim.read_offsets(log)
    assert found[12, 7] == pytest.approx(19e-9)
    assert sum(found.values()) / len(found) == pytest.approx(12.5e-9)


def test_a_missing_offset_run_fails():
    log = "\n".join(f"ip_{start}_{code} = 1e-9" for start, code, _ in trim.rotations() if (start, code) != (3, 6))
    with pytest.raises(codes.MeasureError, match="25 of 26"):
        trim.read_offsets(log)


@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0]), (1, [1, 0, 0, 0, 0]), (15, [1, 1, 1, 1, 0]),
    (-1, [1, 1, 1, 1, 1]), (-16, [0, 0, 0, 0, 1]), (-6, [0, 1, 0, 1, 1]),
])
def test_trim_bits_are_twos_complement(code, bits):
    assert [modulator.trim_bits(code)[f"tr{bit}"] for bit in range(5)] == bits


def test_trim_code_out_of_range_fails():
    with pytest.raises(modulator.RunError):
        modulator.trim_bits(16)


def test_nominal_header_sets_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp -20\n.param vdd=1.08\n")
    text = trim.nominal_header(header, tmp_path).read_text()
    assert ".temp 27" in text and ".param vdd=1.2" in text and "mos_ss" in text
    assert "-20" not in text and "1.08" not in text


def test_a_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.param vdd=1.08\n")
    with pytest.raises(modulator.RunError):
        trim.nominal_header(header, tmp_path)


class FinishedRun:
    """A process that has ended with the given exit code."""

    def __init__(self, code=0):
        self.code = code

    def wait(self):
        return self.code


def test_a_run_that_needed_source_stepping_is_kept(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                   "Note: Source stepping completed\nDoing analysis at TEMP = 27\n")
    assert "source stepping" in modulator.finish(FinishedRun(), tmp_path / "deck.sp")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 7.5e-06",
                                  "Error: The operating point could not be simulated successfully.",
                                  "run simulation(s) aborted"])
def test_a_stopped_run_is_refused(tmp_path, line):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n" + line + "\n")
    with pytest.raises(modulator.RunError):
        modulator.finish(FinishedRun(), tmp_path / "deck.sp")


def test_a_run_with_a_nonzero_exit_is_refused(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    with pytest.raises(modulator.RunError, match="exit code 1"):
        modulator.finish(FinishedRun(1), tmp_path / "deck.sp")


def search_model(offset):
    """Parameters of the search bench's model, each line 'name index value', with an input offset."""
    lines = sar.model_parameters().splitlines()
    feedback = {"units": [sar.UNIT_CURRENT] * 13, "scales": {code: (32 + code) / 32 for code in range(-8, 8)},
                "offset": 0.0, "weights": sar.TRIM_WEIGHTS, "cint": sar.MODEL_SCALARS["cint"]}
    ring = [line.split() for line in lines if line.startswith("ring_")]
    ring_vod = [float(value) for key, _, value in ring if key == "ring_vod"]
    ring_freq = [float(value) for key, _, value in ring if key == "ring_freq"]
    return trim.search_parameters((feedback, ring_vod, ring_freq, sar.MODEL_SCALARS["ota_gain"],
                                   sar.MODEL_SCALARS["noise_rms"]), offset, seed=17)


def test_the_search_parameters_carry_the_offset_and_an_open_input():
    print("checking the search's parameter lines")
    values = {(key, int(index)): float(value) for key, index, value in map(str.split, search_model(31e-9))}
    assert values[("offset", 0)] == pytest.approx(31e-9)
    assert values[("mixer_resistance", 0)] == pytest.approx(1e12)
    assert values[("trim_weight", 4)] == pytest.approx(-80e-9)


@pytest.mark.parametrize("corner", sorted(trim.BENCH_OFFSET))
def test_the_search_cancels_the_bench_offset_within_one_step(tmp_path, corner):
    for circuit_offset in (-12e-9, 7e-9):
        offset = circuit_offset + trim.BENCH_OFFSET[corner]
        print(f"searching at {corner} with {offset * 1e9:.1f} nA")
        code = trim.search_code(tmp_path, search_model(offset))
        assert abs(offset + code * trim.TRIM_STEP) <= trim.TRIM_STEP


def test_the_bench_offsets_leave_trim_range():
    assert all(abs(offset) <= 40e-9 for offset in trim.BENCH_OFFSET.values())


def test_a_search_that_prints_no_code_fails():
    print("parsing a search run with no code")
    with pytest.raises(sar.BenchError):
        sar.parse_code("bench = trim_search_tb\ncycles = 1571\n")


def test_a_code_outside_the_range_fails():
    with pytest.raises(sar.BenchError):
        sar.parse_code("bench = trim_search_tb\ncycles = 1571\ntrim_code = 16\n")


def test_the_held_offset_runs_read_the_operating_point_of_a_transient_at_time_0():
    plain, held = trim.offset_control(), trim.offset_control(held=True)
    assert plain.count("op") == 26 and held.count("op") == 0
    assert held.count(trim.HELD_OPERATING_POINT) == 26
    assert "let ip_0_6 = i(vinp)[0] - i(vinn)[0]" in held and "let ip_0_6 = i(vinp) - i(vinn)" in plain
    assert held[0] == ".control" and held[-2:] == ["quit", ".endc"]
