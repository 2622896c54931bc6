import numpy as np
import pytest

from conftest import run_script

VDD = 1.2
PERIOD = 488.28125e-9
RELEASE = 200e-9
FIRST = 250e-9
PULSE = 4
TAIL = 4
UNIT = 250e-9
CINT = 10e-12
SWITCH = 3e-9
# a lagged integrator with a right-half-plane zero at 1/(3 tau), 0.9 of the ideal gain, and a small base drift
DIRECT = -3.0
TAU = 50e-9
GAIN = 0.9
DRIFT = 0.02
GM = 70e-6


def lag_step(time, slope, direct, tau):
    shifted = np.clip(time, 0.0, None)
    return slope * (shifted - (1 - direct) * tau * (1 - np.exp(-shifted / tau)))


def expected_shares(direct, tau, gain):
    def step(time):
        return gain * lag_step(time - SWITCH, 1.0, direct, tau) / PERIOD

    pulse = [step(k * PERIOD) - step((k - 1) * PERIOD) for k in range(1, 5)]
    return np.diff([0.0] + pulse)


def synthetic_step(folder, raw_writer, direct=DIRECT, tau=TAU, pulse=PULSE, second_pulse=None, stop_short=0.0):
    """Marks at code 6 with one sample at 7, and vop - von, inp and inn of a known lagged integrator."""
    stop = FIRST + (PULSE + TAIL) * PERIOD + 20e-9
    time = np.arange(0, stop - stop_short, 0.2e-9)
    edges = FIRST + PERIOD * np.arange(PULSE + TAIL + 1)
    clock = np.where(((time - FIRST) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= FIRST)
    code = np.full_like(time, 13, dtype=int)
    for sample, edge in enumerate(edges):
        code[time >= edge + SWITCH] = 7 if sample in (pulse, second_pulse) else 6
    vectors = {"time": time, "v(clk)": clock, "v(rst_n)": np.where(time < RELEASE, 0.0, VDD)}
    for cell in range(13):
        vectors[f"v(d{cell})"] = np.where(code > cell, VDD, 0.0)

    # vop - von from each code change through the lag, inp - inn settling to 2 gain Iu / gm with the same lag
    slope = GAIN * 2 * UNIT / CINT
    vod = DRIFT * 2 * UNIT / CINT * (time - RELEASE)
    vid = np.zeros_like(time)
    for sample in (pulse, second_pulse):
        if sample is None:
            continue
        for start, sign in ((edges[sample] + SWITCH, -1), (edges[sample + 1] + SWITCH, +1)):
            vod += sign * lag_step(time - start, slope, direct, tau)
            vid += sign * 2 * GAIN * UNIT / GM * (time > start) * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    vectors["v(inp)"] = 0.35 + vid / 2
    vectors["v(inn)"] = 0.35 - vid / 2
    vectors["v(vop)"] = 0.6 + vod / 2
    vectors["v(von)"] = 0.6 - vod / 2
    vectors["v(cref)"] = np.clip(time / 101e-9, 0, 1) * 100e-15 / CINT
    vectors["i(vur)"] = np.full_like(time, UNIT)
    raw_writer(folder / "integrator_step.raw", vectors)
    (folder / "run.log").write_text(f"planned_stop = {stop:.9e}\npulse_edge = {PULSE}\n")


def run_post(folder):
    return run_script("integrator_step.py", folder, VDD)


def test_known_lag(tmp_path, raw_writer):
    synthetic_step(tmp_path, raw_writer)
    status, figures, messages = run_post(tmp_path)
    assert status == 0, messages
    shares = expected_shares(DIRECT, TAU, GAIN)
    assert figures["share_now"] == pytest.approx(shares[0], abs=0.005)
    assert figures["share_later"] == pytest.approx(shares[1], abs=0.005)
    assert figures["share_total"] == pytest.approx(GAIN, abs=0.005)
    assert figures["share_now"] == pytest.approx(0.525, abs=0.01)
    assert figures["share_later"] == pytest.approx(0.375, abs=0.01)

    # wrong-way dip S tau (1 - d - ln(1 - d)) and 90% slope at tau ln(10 (1 - d)), after the switching delay
    dip = GAIN * 2 * UNIT / CINT * TAU * (-DIRECT - np.log(1 - DIRECT))
    assert figures["wrong_way_mv"] == pytest.approx(dip * 1e3, rel=0.02)
    assert figures["wrong_way_back_mv"] == pytest.approx(dip * 1e3, rel=0.05)
    delay = SWITCH + TAU * np.log(10 * (1 - DIRECT))
    assert figures["slope_delay_ns"] == pytest.approx(delay * 1e9, abs=3)
    assert figures["slope_delay_back_ns"] == pytest.approx(delay * 1e9, abs=3)

    # the fit returns the lag, and its shares match the measured ones
    assert figures["lag_tau_ns"] == pytest.approx(TAU * 1e9, rel=0.03)
    assert figures["lag_direct"] == pytest.approx(DIRECT, rel=0.03)
    assert figures["lag_gain"] == pytest.approx(GAIN, rel=0.01)
    assert figures["lag_delay_ns"] == pytest.approx(SWITCH * 1e9, abs=0.5)
    assert figures["ramp_delay_ns"] == pytest.approx((SWITCH + (1 - DIRECT) * TAU) * 1e9, rel=0.02)
    assert figures["zero_fit_mhz"] == pytest.approx(1 / (2 * np.pi * 3 * TAU) / 1e6, rel=0.03)
    assert figures["share_now_fit"] == pytest.approx(shares[0], abs=0.005)
    assert figures["share_later_fit"] == pytest.approx(shares[1], abs=0.005)

    # the virtual grounds give the OTA's transconductance, from the share of the current that reaches Cint
    assert figures["input_step_mv"] == pytest.approx(-2 * GAIN * UNIT / GM * 1e3, rel=0.01)
    assert figures["gm_input_us"] == pytest.approx(GM * 1e6, rel=0.01)
    assert figures["unit_na"] == pytest.approx(250, rel=1e-3)
    assert figures["cint_pf"] == pytest.approx(10, rel=1e-3)


def test_faster_lag_leaves_less_for_later(tmp_path, raw_writer):
    synthetic_step(tmp_path, raw_writer, direct=-1.0, tau=20e-9)
    status, figures, messages = run_post(tmp_path)
    assert status == 0, messages
    shares = expected_shares(-1.0, 20e-9, GAIN)
    assert figures["share_now"] == pytest.approx(shares[0], abs=0.005)
    assert figures["share_later"] == pytest.approx(shares[1], abs=0.005)
    assert figures["share_now"] > 0.8
    assert figures["wrong_way_mv"] == pytest.approx(GAIN * 2 * UNIT / CINT * 20e-9 * (1 - np.log(2)) * 1e3,
                                                    rel=0.03)


def test_no_zero_means_no_wrong_way(tmp_path, raw_writer):
    synthetic_step(tmp_path, raw_writer, direct=0.5, tau=40e-9)
    status, figures, messages = run_post(tmp_path)
    assert status == 0, messages
    assert figures["wrong_way_mv"] == pytest.approx(0, abs=0.02)
    assert figures["lag_direct"] == pytest.approx(0.5, abs=0.02)
    assert "zero_fit_mhz" not in figures


@pytest.mark.parametrize("binary", [True, False])
def test_garbled_raw_fails(tmp_path, raw_writer, binary):
    synthetic_step(tmp_path, lambda path, vectors: raw_writer(path, vectors, binary))
    data = (tmp_path / "integrator_step.raw").read_bytes()
    (tmp_path / "integrator_step.raw").write_bytes(data[:len(data) // 2])
    status, figures, messages = run_post(tmp_path)
    assert status != 0 and not figures
    assert "integrator_step:" in messages


def test_missing_raw_fails(tmp_path, raw_writer):
    synthetic_step(tmp_path, raw_writer)
    (tmp_path / "integrator_step.raw").unlink()
    status, figures, messages = run_post(tmp_path)
    assert status != 0 and not figures
    assert "cannot read" in messages


def test_short_run_fails(tmp_path, raw_writer):
    synthetic_step(tmp_path, raw_writer, stop_short=100e-9)
    status, figures, messages = run_post(tmp_path)
    assert status != 0 and not figures
    assert "short of" in messages


@pytest.mark.parametrize("pulse, second", [(PULSE + 1, None), (PULSE, PULSE + 2)])
def test_wrong_codes_fail(tmp_path, raw_writer, pulse, second):
    synthetic_step(tmp_path, raw_writer, pulse=pulse, second_pulse=second)
    status, figures, messages = run_post(tmp_path)
    assert status != 0 and not figures
    assert "pulse" in messages or "where one 7" in messages
