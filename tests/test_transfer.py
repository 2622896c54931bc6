import numpy as np
import pytest

import rawfile
from conftest import ROOT, run_script

VDD = 1.2
PERIOD = 488.28125e-9
RELEASE = 1e-6


def synthetic_run(folder, raw_writer, pattern, level, ring_hz=512e3, log_level=True):
    """A transfer run whose marks repeat the pattern of codes and whose ring runs at ring_hz."""
    step = 2e-9
    time = np.arange(0, RELEASE + 170 * PERIOD, step)
    clock_start = PERIOD / 2
    clock = np.where(((time - clock_start) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= clock_start)
    reset = np.where(time < RELEASE, 0.0, VDD)
    edges = clock_start + PERIOD * np.arange(200)
    first = np.searchsorted(edges, RELEASE)
    code = np.zeros_like(time, dtype=int)
    for sample, edge in enumerate(edges[first:]):
        code[time >= edge + 1e-9] = pattern[sample % len(pattern)]
    vectors = {"time": time, "v(clk)": clock, "v(rst_n)": reset}
    for cell in range(13):
        vectors[f"v(d{cell})"] = np.where(code > cell, VDD, 0.0)
    stage = 1 / (26 * ring_hz)
    for index in range(13):
        vectors[f"v(xdut.p{index})"] = np.where(((time - index * stage) % (26 * stage)) < 13 * stage, VDD, 0.0)
    # supply: 20 uA with a 10 uA pulse during the first quarter of every clock period
    phase = ((time - clock_start) % PERIOD) / PERIOD
    vectors["i(vdd)"] = -(20e-6 + 10e-6 * (phase < 0.25))
    raw_writer(folder / "transfer.raw", vectors)
    log = "Doing analysis at TEMP = 27\n" + (f"input_level         =  {level:.6e}\n" if log_level else "") + "measured_samples = 1.280000e+02\n"
    (folder / "run.log").write_text(log)


def run_post(folder):
    return run_script("transfer.py", folder, VDD)


def test_zero_input_alternating_codes(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, [6, 7], 0.0)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(6.5)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["toggles_max"] == 1
    assert figures["idd_ua"] == pytest.approx(22.5, abs=0.02)


def test_positive_level_with_a_known_error(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, [9, 9, 9, 10, 9, 9, 9, 10], 0.4)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(9.25)
    assert figures["error_pct"] == pytest.approx(0.15 / 6.5 * 100)


def test_negative_level_is_not_read_as_positive(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, [4, 4, 4, 3], -0.4)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(3.75)
    assert figures["error_pct"] == pytest.approx(0.15 / 6.5 * 100)


def test_a_ring_past_half_the_clock_toggles_twice(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, [6, 7], 0.0, ring_hz=1.3e6)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["toggles_max"] == 2


def test_missing_level_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, [6, 7], 0.0, log_level=False)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "input_level" in message


def test_truncated_raw_file_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, [6, 7], 0.0)
    data = (tmp_path / "transfer.raw").read_bytes()
    (tmp_path / "transfer.raw").write_bytes(data[: len(data) // 2])
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "bytes of data" in message


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("input_level = 0\nmeasured_samples = 128\n")
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "cannot read" in message


def test_raw_reader_takes_ascii_and_binary(tmp_path, raw_writer):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.5, 1.0])}
    raw_writer(tmp_path / "b.raw", vectors, binary=True)
    raw_writer(tmp_path / "a.raw", vectors, binary=False)
    for name in ("a.raw", "b.raw"):
        found = rawfile.read(tmp_path / name)
        assert np.allclose(found["v(a)"], [0.0, 0.5, 1.0])


def test_raw_reader_refuses_a_garbled_header():
    with pytest.raises(rawfile.RawError, match="garbled variable line"):
        rawfile.read(ROOT / "tests" / "cases" / "cut_raw_header.txt")
