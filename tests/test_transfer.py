import numpy as np
import pytest

import codes
import rawfile
import transfer
from conftest import ROOT, run_script

VDD = 1.2
PERIOD = 488.28125e-9
RELEASE = 1e-6
SETTLE = 32
SAMPLES = 128
CINT = 10e-12
STEP = 2e-9

# Clock, marks and override move over 5 ns ramps, at least two time steps, so that interpolated crossings are exact.
RAMP = 5e-9

# launch edges after release at 1 us
LAUNCHES = PERIOD * np.arange(3, 400)


def ramped(time, instants, levels, first=0.0):
    """A waveform that moves to each new level over a ramp centred on its instant."""
    points, values, now = [time[0]], [first], first
    for instant, level in zip(instants, levels):
        if level != now:
            points += [instant - RAMP / 2, instant + RAMP / 2]
            values += [now, level]
            now = level
    return np.interp(time, points, values)


def clock_wave(time):
    """A clock whose launch edges fall on whole periods, the other edges half a period later."""
    shift = PERIOD / 2 if codes.LAUNCH > 0 else 0.0
    position = (time - PERIOD / 2 - shift) % PERIOD
    inside = np.where(position < PERIOD / 2, np.minimum(position, PERIOD / 2 - position),
                      -np.minimum(position - PERIOD / 2, PERIOD - position))
    return VDD * np.clip(0.5 + inside / RAMP, 0, 1) * (time > PERIOD / 4)


def repeat(pattern, count):
    return [pattern[sample % len(pattern)] for sample in range(count)]


def synthetic_run(folder, raw_writer, stream, level, settle=SETTLE, samples=SAMPLES, ring_hz=512e3, glitches=None,
                  late=None, override=(), vod=(0.0, 0.0), iu_code=0, leave_out=(), planned_stop=None, unit=None,
                  cint=CINT):
    """A transfer run whose marks follow the code stream from the first launch edge after release.

    late (cell, sample, delay) moves one mark change away from its launch edge, override lists the samples in
    which the override is set, vod holds vop - von at the edges that bound the window, glitches gives the
    instants of 20 ns pulses on each phase of a stopped ring, and unit is the replica's current (by default the
    nominal current of iu_code).
    """
    time = np.arange(0, RELEASE + (settle + samples + 4) * PERIOD, STEP)
    vectors = {"time": time, "v(clk)": clock_wave(time), "v(rst_n)": ramped(time, [RELEASE], [VDD])}

    # marks, each change 1 ns after its launch edge
    stream = list(stream) + repeat([6], len(LAUNCHES) - len(stream))
    for cell in range(13):
        changes = LAUNCHES + 1e-9
        if late and late[0] == cell:
            changes[late[1]] = LAUNCHES[late[1]] + late[2]
        vectors[f"v(d{cell})"] = ramped(time, changes, [VDD * (code > cell) for code in stream])

    # override, set by reset and cleared at the first launch edge
    held = [VDD * (sample in override) for sample in range(len(LAUNCHES))]
    vectors["v(xdut.xread.override)"] = ramped(time, LAUNCHES + 1e-9, held, first=VDD)

    # ring phases
    if glitches is None:
        stage = 1 / (26 * ring_hz)
        for index in range(13):
            vectors[f"v(xdut.p{index})"] = np.where(((time - index * stage) % (26 * stage)) < 13 * stage, VDD, 0.0)
    else:
        for index in range(13):
            phase = np.full_like(time, VDD * (index % 2))
            for instant in glitches.get(index, []):
                pulse = (time > instant) & (time < instant + 20e-9)
                phase[pulse] = VDD - phase[pulse]
            vectors[f"v(xdut.p{index})"] = phase

    # integrator outputs, ramping between the edges that bound the window
    start, stop = LAUNCHES[settle], LAUNCHES[settle + samples]
    fraction = np.clip((time - start - 0.3 * PERIOD) / (stop - start - 0.6 * PERIOD), 0, 1)
    differential = vod[0] + (vod[1] - vod[0]) * fraction
    vectors["v(xdut.vop)"] = 0.6 + differential / 2
    vectors["v(xdut.von)"] = 0.6 - differential / 2

    # supply: 20 uA with a 10 uA pulse during the first quarter of every clock period
    phase = ((time - PERIOD / 2) % PERIOD) / PERIOD
    vectors["i(vdd)"] = -(20e-6 + 10e-6 * (phase < 0.25))

    # replicas: 100 fC on Cint by 101 ns, and the unit cell's current
    vectors["v(cref)"] = np.interp(time, [0.0, 101e-9], [0.0, 100e-15 / cint])
    vectors["i(vur)"] = np.full_like(time, 250e-9 * (32 + iu_code) / 32 if unit is None else unit)

    for name in leave_out:
        vectors.pop(f"v({name})", None)
        vectors.pop(name, None)
    raw_writer(folder / "transfer.raw", vectors)
    logged = {"input_level": level, "settle_samples": settle, "measured_samples": samples, "iu_code": iu_code, "planned_stop": time[-1] if planned_stop is None else planned_stop,
              "point_budget": 6000}
    log = "Doing analysis at TEMP = 27\n" + "".join(f"{name:<20}=  {value:.6e}\n" for name, value in logged.items()
                                                     if name not in leave_out)
    (folder / "run.log").write_text(log)


def run_post(folder):
    return run_script("transfer.py", folder, VDD)


def expected_correction(vod_start, vod_stop, iu_code, samples=SAMPLES, unit=None, cint=CINT):
    unit = 250e-9 * (32 + iu_code) / 32 if unit is None else unit
    return cint * (vod_stop - vod_start) / (2 * unit * PERIOD * samples)


def test_zero_input_alternating_codes(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["late_changes"] == 0
    assert figures["code_plain"] == pytest.approx(6.5)
    assert figures["code_correction"] == pytest.approx(0.0, abs=1e-9)
    assert figures["code_mean"] == pytest.approx(6.5)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["toggles_max"] == 1
    assert figures["idd_ua"] == pytest.approx(22.5, abs=0.02)


def test_positive_level_with_a_known_error(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([9, 9, 9, 10, 9, 9, 9, 10], 200), 0.4)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(9.25)
    assert figures["error_pct"] == pytest.approx(0.15 / 6.5 * 100)


def test_negative_level_is_not_read_as_positive(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([4, 4, 4, 3], 200), -0.4)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(3.75)
    assert figures["error_pct"] == pytest.approx(0.15 / 6.5 * 100)


@pytest.mark.parametrize("vod, iu_code", [((0.05, 0.15), 3), ((0.15, 0.05), -5), ((-0.2, 0.1), 0)])
def test_charge_on_the_integrators_corrects_the_mean(tmp_path, raw_writer, vod, iu_code):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7, 7, 6, 7], 200), 0.0, vod=vod, iu_code=iu_code)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    plain = np.mean(repeat([6, 7, 7, 6, 7], SETTLE + SAMPLES)[SETTLE:])
    correction = expected_correction(*vod, iu_code)
    assert abs(correction) > 0.01
    assert figures["code_plain"] == pytest.approx(plain, abs=1e-6)
    assert figures["code_correction"] == pytest.approx(correction, abs=1e-6)
    assert np.sign(figures["code_correction"]) == np.sign(vod[1] - vod[0])
    assert figures["code_mean"] == pytest.approx(plain + correction, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(abs(plain + correction - 6.5) / 6.5 * 100, abs=1e-4)


def test_one_code_of_correction_from_a_known_charge(tmp_path, raw_writer):
    # 2 Iu Ts / Cint is 24.414 mV of vop - von for each code over each sample at the nominal unit current
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, vod=(-0.5, -0.5 + 0.0244140625 * 16), samples=16)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_correction"] == pytest.approx(1.0, abs=1e-6)
    assert figures["code_mean"] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("unit", [262.5e-9, 237.5e-9])
def test_the_correction_divides_by_the_replica_unit_current(tmp_path, raw_writer, unit):
    # 5% off nominal either way, with a correction near one code
    vod = (-0.2, -0.2 + 0.0244140625 * 16)
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, vod=vod, samples=16, unit=unit)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["unit_na"] == pytest.approx(unit * 1e9)
    assert figures["code_correction"] == pytest.approx(250e-9 / unit, abs=1e-6)
    assert figures["code_correction"] == pytest.approx(expected_correction(*vod, 0, samples=16, unit=unit), abs=1e-6)


def test_the_correction_scales_with_the_replica_cint(tmp_path, raw_writer):
    vod = (0.0, 0.0244140625 * 16)
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, vod=vod, samples=16, cint=5e-12)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["cint_pf"] == pytest.approx(5.0)
    assert figures["code_correction"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("unit", [125e-9, 400e-9, -250e-9])
def test_a_replica_unit_current_far_from_its_code_fails(tmp_path, raw_writer, unit):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, unit=unit)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "unit-cell replica" in message


def test_a_shorter_window_of_a_longer_run(tmp_path, raw_writer):
    stream = repeat([6, 7], SETTLE + 8) + repeat([9, 10], 200)
    synthetic_run(tmp_path, raw_writer, stream, 0.0, samples=64)
    assert transfer.measure(tmp_path, VDD, settle=SETTLE, count=8).plain == pytest.approx(6.5)
    with pytest.raises(codes.MeasureError, match="too short"):
        transfer.measure(tmp_path, VDD, settle=4, count=8)


@pytest.mark.parametrize("limit, passes", [(0.5, False), (1.5, True)])
def test_a_tighter_correction_limit(tmp_path, raw_writer, limit, passes):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, vod=(-0.5, -0.5 + 0.0244140625 * 16), samples=16)
    if passes:
        assert transfer.measure(tmp_path, VDD, correction_limit=limit).correction == pytest.approx(1.0, abs=1e-6)
    else:
        with pytest.raises(codes.MeasureError, match="more than 0.5"):
            transfer.measure(tmp_path, VDD, correction_limit=limit)


@pytest.mark.parametrize("vod", [(-0.4, 0.4), (0.4, -0.4)])
def test_a_correction_above_two_codes_fails(tmp_path, raw_writer, vod):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, vod=vod, iu_code=-8, samples=16)
    assert abs(expected_correction(*vod, -8, samples=16)) > 2
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "charge correction" in message


def test_a_loop_still_settling_fails(tmp_path, raw_writer):
    stream = repeat([12, 13], SETTLE - 2) + repeat([2, 3], 200)
    synthetic_run(tmp_path, raw_writer, stream, -0.6)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "still settling" in message


def test_a_step_eight_samples_before_the_window_is_settled(tmp_path, raw_writer):
    stream = repeat([12, 13], SETTLE - 8) + repeat([2, 3], 200)
    synthetic_run(tmp_path, raw_writer, stream, -0.6)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(2.5)


@pytest.mark.parametrize("sample", [SETTLE - 8, SETTLE - 4, SETTLE, SETTLE + 10, SETTLE + SAMPLES - 1])
def test_an_override_in_or_just_before_the_window_fails(tmp_path, raw_writer, sample):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, override=[sample])
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "override is set" in message


@pytest.mark.parametrize("sample", [SETTLE - 9, SETTLE + SAMPLES])
def test_an_override_outside_the_checked_samples_passes(tmp_path, raw_writer, sample):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, override=[sample])
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_mean"] == pytest.approx(6.5)


def test_a_mark_changing_long_after_its_launch_edge_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, late=(6, 50, 100e-9))
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert f"of d6 at {(LAUNCHES[50] + 100e-9) * 1e6:.4f} us" in message
    assert "100.0 ns after" in message


def test_a_mark_changing_2_ns_after_its_launch_edge_passes(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, late=(6, 50, 2e-9))
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["late_changes"] == 0
    assert figures["code_mean"] == pytest.approx(6.5)


def test_a_late_override_before_the_window_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    vectors = rawfile.read(tmp_path / "transfer.raw")
    time = vectors["time"]
    vectors["v(xdut.xread.override)"] = ramped(time, [LAUNCHES[0] + 1e-9, LAUNCHES[5] + 200e-9, LAUNCHES[6] + 1e-9],
                                               [0.0, VDD, 0.0], first=VDD)
    raw_writer(tmp_path / "transfer.raw", vectors)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert f"of override at {(LAUNCHES[5] + 200e-9) * 1e6:.4f} us" in message


def test_a_ring_past_half_the_clock_toggles_twice(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, ring_hz=1.3e6)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["toggles_max"] == 2


def test_a_double_toggle_before_the_window_is_caught(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, glitches={4: [LAUNCHES[3] + 100e-9]})
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["toggles_max"] == 2


def test_toggles_before_reset_release_are_left_out(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, glitches={4: [0.5e-6, 0.6e-6]})
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["toggles_max"] == 0


@pytest.mark.parametrize("once, twice", [(2, 9), (9, 2)])
def test_toggles_take_the_worst_phase_in_either_order(tmp_path, raw_writer, once, twice):
    pulses = {once: [LAUNCHES[5] + 100e-9], twice: [LAUNCHES[10] + 50e-9, LAUNCHES[10] + 250e-9]}
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, glitches=pulses)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["toggles_max"] == 4


@pytest.mark.parametrize("name", ["input_level", "settle_samples", "measured_samples", "iu_code", "planned_stop",
                                  "xdut.vop", "xdut.von", "xdut.xread.override", "cref", "i(vur)"])
def test_a_missing_value_or_vector_fails(tmp_path, raw_writer, name):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, leave_out=[name])
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert name in message


@pytest.mark.parametrize("line", ["iu_code = 8", "iu_code = 2.5", "settle_samples = 4", "measured_samples = 0"])
def test_a_log_value_out_of_range_fails(tmp_path, raw_writer, line):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    name = line.split()[0]
    log = (tmp_path / "run.log").read_text().splitlines()
    log = [entry for entry in log if not entry.startswith(name)] + [line]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert name in message


def test_a_run_too_short_for_the_window_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    log = (tmp_path / "run.log").read_text().replace("measured_samples    =  1.280000e+02", "measured_samples = 140")
    (tmp_path / "run.log").write_text(log)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "samples after reset" in message


def test_a_run_stopped_by_its_point_budget_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, planned_stop=200e-6)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "budget of 6000 time points" in message and "200.000 us" in message


def test_a_dead_cint_replica_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    vectors = rawfile.read(tmp_path / "transfer.raw")
    vectors["v(cref)"] = np.zeros_like(vectors["time"])
    raw_writer(tmp_path / "transfer.raw", vectors)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "Cint replica" in message


def test_measure_returns_named_figures(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.2, vod=(0.0, 0.1))
    run = transfer.measure(tmp_path, VDD)
    assert run.level == pytest.approx(0.2)
    assert run.plain == pytest.approx(6.5)
    assert run.mean == pytest.approx(6.5 + expected_correction(0.0, 0.1, 0))
    assert run.toggles == 1 and run.late_changes == 0
    assert run.vod_mean == pytest.approx(0.05, abs=1e-4)


def test_truncated_raw_file_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    data = (tmp_path / "transfer.raw").read_bytes()
    (tmp_path / "transfer.raw").write_bytes(data[: len(data) // 2])
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "bytes of data" in message


def test_missing_raw_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("input_level = 0\nsettle_samples = 32\nmeasured_samples = 128\niu_code = 0\n")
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


def test_balance_of_a_run_whose_integrator_lags(tmp_path, raw_writer):
    stream = [6, 8, 8, 10, 11, 10, 9, 8, 8, 10, 9, 9, 10, 9, 9, 8, 9, 9, 10, 10] + repeat([9, 9, 10], 180)
    synthetic_run(tmp_path, raw_writer, stream, 0.4, settle=10, samples=8)
    vectors = rawfile.read(tmp_path / "transfer.raw")
    time = vectors["time"]

    # vop - von at each launch edge from a sample's charge, 55% within it and 35% in the next one
    code_volts = 2 * 250e-9 * PERIOD / CINT
    steps = [code_volts * (0.55 * (9.1 - now) + 0.35 * (9.1 - before)) for before, now in zip(stream, stream[1:])]
    at_edges = np.concatenate(([0.0, 0.0], np.cumsum(steps)))
    vod = np.interp(time, LAUNCHES[:len(at_edges)], at_edges)
    vectors["v(xdut.vop)"], vectors["v(xdut.von)"] = 0.6 + vod / 2, 0.6 - vod / 2
    raw_writer(tmp_path / "transfer.raw", vectors)
    balance, now, later, residual = transfer.balance(tmp_path, VDD)
    assert balance == pytest.approx(9.1, abs=1e-4)
    assert (now, later) == pytest.approx((0.55, 0.35), abs=1e-3)


def test_balance_refuses_a_run_without_its_unit_replica(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, leave_out=["i(vur)"])
    with pytest.raises(codes.MeasureError, match="no vector i\\(vur\\)"):
        transfer.balance(tmp_path, VDD)
