import numpy as np
import pytest

from conftest import run_script

VDD = 1.2
PERIOD = 488.28125e-9
RELEASE = 1e-6


def ring_phases(time, extra=()):
    """Phases of a ring with one wavefront, each toggling every 1 us from 1.3 us, so once a sample at most, plus
    (phase, instants) pairs of extra toggles."""
    phases = {}
    for index in range(13):
        toggles = list(1.3e-6 + index * 1e-6 / 13 + 1e-6 * np.arange(13))
        toggles += [instant for phase, instants in extra if phase == index for instant in instants]
        count = (time[:, None] >= np.array(toggles)[None, :]).sum(axis=1)
        phases[f"v(xdut.p{index})"] = VDD * (count % 2)
    return phases


def synthetic_startup(folder, raw_writer, stuck=False, input_cm_step=0.0, planned_stop=None, late_override=None,
                      extra_toggles=(), drop_phase=None):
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
    vectors |= ring_phases(time, extra_toggles)
    if drop_phase is not None:
        del vectors[f"v(xdut.p{drop_phase})"]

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


def test_one_toggle_a_sample(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer)
    code, figures, _ = run_post(tmp_path)
    assert code == 0 and figures["toggles_max"] == 1


# sample k after release runs from RELEASE + (k + 0.5) PERIOD to one period later
def inside(sample, *fractions):
    return [RELEASE + (sample + 0.5 + fraction) * PERIOD for fraction in fractions]


def test_a_phase_toggling_twice_in_a_sample(tmp_path, raw_writer):
    # p4 has no toggle of its own in sample 3 (2.709 to 3.197 us) and gets two there
    synthetic_startup(tmp_path, raw_writer, extra_toggles=[(4, inside(3, 0.2, 0.3))])
    code, figures, _ = run_post(tmp_path)
    assert code == 0 and figures["toggles_max"] == 2


def test_the_worst_phase_in_either_order(tmp_path, raw_writer):
    # In sample 12 (7.104 to 7.592 us) p2 toggles once of its own (7.454 us) and p9 not at all. One of them gets
    # two more toggles there and the other four more.
    for first, second, worst in ((2, 9, 4), (9, 2, 5)):
        synthetic_startup(tmp_path, raw_writer, extra_toggles=[(first, inside(12, 0.1, 0.15)),
                                                               (second, inside(12, 0.1, 0.15, 0.2, 0.25))])
        code, figures, _ = run_post(tmp_path)
        assert code == 0 and figures["toggles_max"] == worst


def test_toggles_before_the_first_sample_are_not_counted(tmp_path, raw_writer):
    # a burst during reset and before the first launch edge after release
    synthetic_startup(tmp_path, raw_writer, extra_toggles=[(6, [0.5e-6, 0.6e-6, 0.7e-6, RELEASE + 0.1 * PERIOD,
                                                                RELEASE + 0.2 * PERIOD])])
    code, figures, _ = run_post(tmp_path)
    assert code == 0 and figures["toggles_max"] == 1


def test_a_missing_phase_fails(tmp_path, raw_writer):
    synthetic_startup(tmp_path, raw_writer, drop_phase=7)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "no vector xdut.p7" in message
