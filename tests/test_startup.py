import numpy as np
import pytest

from conftest import run_script

VDD = 1.2
PERIOD = 488.28125e-9
RELEASE = 1e-6


def synthetic_startup(folder, raw_writer, stuck=False, input_cm_step=0.0, planned_stop=None, late_override=None):
    time = np.arange(0, 14e-6, 2e-9)
    clock_start = RELEASE + PERIOD / 2
    clock = np.where(((time - clock_start) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= clock_start)
    edges = clock_start + PERIOD * np.arange(30)
    code = np.full_like(time, 13, dtype=int)
    for sample, edge in enumerate(edges):
        code[time >= edge + 1e-9] = 13 if stuck or sample < 10 else 6 + sample % 2
    vectors = {"time": time, "v(clk)": clock, "v(rst_n)": np.where(time < RELEASE, 0.0, VDD)}
    for cell in range(13):
        vectors[f"v(d{cell})"] = np.where(code > cell, VDD, 0.0)
    settling = np.exp(-np.clip(time - RELEASE, 0, None) / 1e-6)
    vectors["v(inp)"] = 0.35 + 0.2 * settling + input_cm_step * (time > 9e-6)
    vectors["v(inn)"] = 0.35 + 0.2 * settling + input_cm_step * (time > 9e-6)
    vectors["v(xdut.vop)"] = 0.62 + 0.1 * settling
    vectors["v(xdut.von)"] = 0.58 + 0.1 * settling
    vectors["v(xdut.vcmi)"] = np.full_like(time, 0.35)
    vectors["v(xdut.vcmo)"] = np.full_like(time, 0.60)

    # override set through reset and cleared just after the tenth launch edge, or late by the given delay
    cleared = edges[10] + (1e-9 if late_override is None else late_override)
    vectors["v(xdut.xread.override)"] = np.where(time < cleared, VDD, 0.0)
    raw_writer(folder / "startup.raw", vectors)
    stop = time[-1] if planned_stop is None else planned_stop
    (folder / "run.log").write_text(f"planned_stop = {stop:.9e}\npoint_budget = 6000\n")


def run_post(folder):
    return run_script("startup.py", folder, VDD)


def test_settling_after_the_codes_and_common_modes(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    # common modes are within 10 mV once exp(-t/1us) * 0.1 < 0.01, 2.3 us after release;
    # the running mean of eight codes is near 6.5 from sample 17, which comes later
    expected = RELEASE + PERIOD / 2 + 17.75 * PERIOD
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=1e-3)


def test_a_late_common_mode_step_moves_the_settling(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer, input_cm_step=0.05)
    code, _, message = run_post(tmp_path)
    assert code != 0 and "never settled" in message


def test_a_loop_held_at_full_scale_fails(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer, stuck=True)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "never settled" in message


def test_a_run_stopped_by_its_point_budget_fails(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer, planned_stop=20e-6)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "short of the 20.000 us" in message


def test_an_override_clearing_in_mid_period_fails(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer, late_override=150e-9)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "1 late changes, the first of override" in message


def test_an_override_clearing_just_after_its_edge_passes(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer, late_override=3e-9)
    code, figures, _ = run_post(tmp_path)
    assert code == 0 and "settle_us" in figures
