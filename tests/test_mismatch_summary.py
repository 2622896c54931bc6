"""Mismatch sample statistics"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "signoff" / "mismatch" / "summary.py"
spec = importlib.util.spec_from_file_location("summary", SCRIPT)
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)


def write_samples(root, corner, values, figure="offset_mv"):
    for number, value in enumerate(values, start=1):
        folder = root / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"op done\n{figure} = {value}\n")


def run(tmp_path, samples, *figures):
    bench = tmp_path / "build" / "signoff" / "cfg.sim.bench" / "spec" / "bench"
    return bench, lambda: subprocess.run([sys.executable, str(SCRIPT), "cfg", "bench", str(samples), *figures],
                                         cwd=tmp_path, capture_output=True, text=True)


def test_values_by_sample(tmp_path):
    write_samples(tmp_path, "tt", [0.5, -1.5, 2.0])
    assert summary.sample_values(tmp_path, "tt", "offset_mv") == {1: 0.5, 2: -1.5, 3: 2.0}


def test_worst_in_both_orders(tmp_path):
    for order, values in enumerate(([2.0, 0.1, -3.0], [-3.0, 2.0, 0.1])):
        bench, go = run(tmp_path / f"order{order}", 3, "offset_mv:abs")
        for corner in summary.CORNERS:
            write_samples(bench, corner, values)
        done = go()
        assert done.returncode == 0, done.stdout
        assert done.stdout.count("worst -3 ") == 3
        assert "mean -0.3, sigma 2.524" in done.stdout


def test_lowest_gain_is_worst(tmp_path):
    bench, go = run(tmp_path, 2, "gain_db:min")
    for corner in summary.CORNERS:
        write_samples(bench, corner, [57.0, 53.0], figure="gain_db")
    done = go()
    assert done.returncode == 0 and done.stdout.count("worst 53 ") == 3


def test_missing_corner_fails(tmp_path):
    bench, go = run(tmp_path, 2, "offset_mv:abs")
    write_samples(bench, "tt", [1.0, 2.0])
    done = go()
    assert done.returncode == 1 and "ss_cold: no sample was run" in done.stdout


def test_short_or_garbled_set_fails(tmp_path):
    write_samples(tmp_path, "tt", [1.0])
    (tmp_path / "tt_sample_1" / "run.log").write_text("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(ValueError):
        summary.sample_values(tmp_path, "tt", "offset_mv")
    bench, go = run(tmp_path / "short", 3, "offset_mv:abs")
    for corner in summary.CORNERS:
        write_samples(bench, corner, [1.0, 2.0])
    done = go()
    assert done.returncode == 1 and "2 of 3 samples printed" in done.stdout
