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

# shares of a sample's charge in its own step of vop - von and in the next, near the circuit's at tt
SHARES = (0.55, 0.35)
# codes of the first samples after release, as the loop settles
HEAD = [3, 10, 5, 8, 6, 7, 6, 8, 5, 7, 7, 6]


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
                  late=None, override=(), balance=None, shares=SHARES, iu_code=0, leave_out=(), planned_stop=None,
                  unit=None, cint=CINT, head=HEAD):
    """A transfer run whose marks follow the code stream from the first launch edge after release.

    The first samples are head, a settling sequence as after a real reset. late (cell, sample, delay) moves one
    mark change away from its launch edge, override lists the samples in which the override is set, glitches
    gives the instants of 20 ns pulses on each phase of a stopped ring, and unit is the replica's current (by
    default the nominal current of iu_code), which is also the current of the DAC's cells. vop - von integrates
    the difference between balance (by default the window's mean code) and the codes, each sample's charge
    split between its own step and the next by shares.
    """
    time = np.arange(0, RELEASE + (settle + samples + 4) * PERIOD, STEP)
    vectors = {"time": time, "v(clk)": clock_wave(time), "v(rst_n)": ramped(time, [RELEASE], [VDD])}

    # marks, each change 1 ns after its launch edge
    stream = list(head) + list(stream)[len(head):]
    stream += repeat([6], len(LAUNCHES) - len(stream))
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

    # integrator outputs: each sample moves vop - von by its share of the charge, in the middle of the period
    unit = 250e-9 * (32 + iu_code) / 32 if unit is None else unit
    balance = np.mean(stream[settle:settle + samples]) if balance is None else balance
    gap = balance - np.array(stream, float)
    moves = shares[0] * gap + shares[1] * np.concatenate([[gap[0]], gap[:-1]])
    levels = np.concatenate([[0.0], np.cumsum(moves)]) * 2 * unit * PERIOD / cint
    differential = ramped(time, LAUNCHES + PERIOD / 2, levels[1:], first=levels[0])
    vectors["v(xdut.vop)"] = 0.6 + differential / 2
    vectors["v(xdut.von)"] = 0.6 - differential / 2

    # supply: 20 uA with a 10 uA pulse during the first quarter of every clock period
    phase = ((time - PERIOD / 2) % PERIOD) / PERIOD
    vectors["i(vdd)"] = -(20e-6 + 10e-6 * (phase < 0.25))

    # replicas: 100 fC on Cint by 101 ns, and the unit cell's current
    vectors["v(cref)"] = np.interp(time, [0.0, 101e-9], [0.0, 100e-15 / cint])
    vectors["i(vur)"] = np.full_like(time, unit)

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


@pytest.mark.parametrize("balance, shares, iu_code", [(6.75, (0.55, 0.35), 3), (6.45, (1.0, 0.0), -5),
                                                      (6.0, (0.3, 0.6), 0), (7.1, (0.49, 0.37), 7)])
def test_the_correction_finds_the_balance_code(tmp_path, raw_writer, balance, shares, iu_code):
    print(f"a window whose codes average below or above a balance code of {balance}, shares {shares}")
    synthetic_run(tmp_path, raw_writer, repeat([6, 7, 7, 6, 7], 200), 0.0, balance=balance, shares=shares,
                  iu_code=iu_code)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    plain = np.mean(repeat([6, 7, 7, 6, 7], SETTLE + SAMPLES)[SETTLE:])
    assert abs(balance - plain) > 0.05
    assert figures["code_plain"] == pytest.approx(plain, abs=1e-6)
    assert figures["code_correction"] == pytest.approx(balance - plain, abs=1e-6)
    assert figures["code_mean"] == pytest.approx(balance, abs=1e-6)
    assert figures["share_now"] == pytest.approx(shares[0], abs=1e-6)
    assert figures["share_later"] == pytest.approx(shares[1], abs=1e-6)
    assert figures["error_pct"] == pytest.approx(abs(balance - 6.5) / 6.5 * 100, abs=1e-4)


def test_one_code_of_correction(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, balance=7.5, samples=16)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["code_correction"] == pytest.approx(1.0, abs=1e-6)
    assert figures["code_mean"] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("samples", [15, 16])
def test_the_share_still_on_its_way_is_taken_from_the_right_codes(tmp_path, raw_writer, samples):
    print("the window's last code and the code before it differ (15) or agree (16); a swap of the two would show")
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, balance=6.8, samples=samples, shares=(0.5, 0.4))
    run = transfer.measure(tmp_path, VDD)
    assert run.mean == pytest.approx(6.8, abs=1e-6)
    stream = repeat([6, 7], SETTLE + samples)
    before, last = stream[SETTLE - 1], stream[SETTLE + samples - 1]
    delta = (run.correction * 0.9 * samples) + 0.4 * (last - before)
    swapped = codes.lagged_correction(delta, 0.5, 0.4, last, before, samples)
    assert abs(swapped - run.correction) == pytest.approx(0 if last == before else 2 * 0.4 / (0.9 * samples), abs=1e-6)


@pytest.mark.parametrize("unit, cint", [(262.5e-9, CINT), (237.5e-9, CINT), (250e-9, 5e-12)])
def test_the_correction_holds_at_any_unit_current_and_cint(tmp_path, raw_writer, unit, cint):
    print("the shares are fitted in the same units as the window's step, so the replicas' scale cancels")
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, balance=7.3, samples=16, unit=unit, cint=cint)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["unit_na"] == pytest.approx(unit * 1e9)
    assert figures["cint_pf"] == pytest.approx(cint * 1e12)
    assert figures["code_mean"] == pytest.approx(7.3, abs=1e-6)


@pytest.mark.parametrize("unit", [125e-9, 400e-9, -250e-9])
def test_a_replica_unit_current_far_from_its_code_fails(tmp_path, raw_writer, unit):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, unit=unit)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "unit-cell replica" in message


def test_a_shorter_window_of_a_longer_run(tmp_path, raw_writer):
    stream = repeat([6, 7], SETTLE + 8) + repeat([9, 10], 200)
    synthetic_run(tmp_path, raw_writer, stream, 0.0, samples=64, balance=6.5)
    assert transfer.measure(tmp_path, VDD, settle=SETTLE, count=8).plain == pytest.approx(6.5)
    with pytest.raises(codes.MeasureError, match="too short"):
        transfer.measure(tmp_path, VDD, settle=4, count=8)


@pytest.mark.parametrize("limit, passes", [(0.5, False), (1.5, True)])
def test_a_tighter_correction_limit(tmp_path, raw_writer, limit, passes):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, balance=7.5, samples=16)
    if passes:
        assert transfer.measure(tmp_path, VDD, correction_limit=limit).correction == pytest.approx(1.0, abs=1e-6)
    else:
        with pytest.raises(codes.MeasureError, match="more than 0.5"):
            transfer.measure(tmp_path, VDD, correction_limit=limit)


@pytest.mark.parametrize("balance", [9.0, 4.0])
def test_a_correction_above_two_codes_fails(tmp_path, raw_writer, balance):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, balance=balance, iu_code=-8, samples=16)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "charge correction" in message


def test_codes_too_regular_to_fit_fail(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0, head=[])
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "vary too little" in message


def test_an_integrator_that_does_not_follow_the_codes_fails(tmp_path, raw_writer):
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.0)
    vectors = rawfile.read(tmp_path / "transfer.raw")
    wobble = 0.05 * np.sin(2 * np.pi * vectors["time"] / (7.3 * PERIOD))
    vectors["v(xdut.vop)"] = vectors["v(xdut.vop)"] + wobble
    raw_writer(tmp_path / "transfer.raw", vectors)
    code, figures, message = run_post(tmp_path)
    assert code != 0 and not figures
    assert "do not fit" in message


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
    synthetic_run(tmp_path, raw_writer, repeat([6, 7], 200), 0.2, balance=6.6)
    run = transfer.measure(tmp_path, VDD)
    assert run.level == pytest.approx(0.2)
    assert run.plain == pytest.approx(6.5)
    assert run.mean == pytest.approx(6.6)
    assert run.toggles == 1 and run.late_changes == 0
    vectors = rawfile.read(tmp_path / "transfer.raw")
    vod = vectors["v(xdut.vop)"] - vectors["v(xdut.von)"]
    inside = (vectors["time"] >= LAUNCHES[SETTLE]) & (vectors["time"] <= LAUNCHES[SETTLE + SAMPLES])
    assert abs(run.vod_mean) > 0.1
    assert run.vod_mean == pytest.approx(vod[inside].mean(), rel=1e-3)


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
    synthetic_run(tmp_path, raw_writer, stream, 0.4, settle=10, samples=8, head=[])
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
