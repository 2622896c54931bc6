import numpy as np
import pytest

import codes

VDD = 1.2
PERIOD = 488.28125e-9


def square(time, period, delay, vdd=VDD):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def test_crossings_of_a_sine_by_direction():
    time = np.linspace(0.1e-6, 3e-6, 29001)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 1e6 * time)
    rising = codes.crossings(time, wave, 0.6, +1)
    falling = codes.crossings(time, wave, 0.6, -1)
    assert np.allclose(rising, [1e-6, 2e-6], atol=1e-10)
    assert np.allclose(falling, [0.5e-6, 1.5e-6, 2.5e-6], atol=1e-10)
    assert len(codes.crossings(time, wave, 0.6)) == 5


def test_launch_edges_follow_the_launch_direction_after_a_given_time():
    time = np.arange(0, 6 * PERIOD, 0.1e-9)
    clock = square(time, PERIOD, 0.1 * PERIOD)
    rising = codes.clock_edges(time, clock, VDD, after=2 * PERIOD)
    assert np.allclose(rising, [2.1 * PERIOD, 3.1 * PERIOD, 4.1 * PERIOD, 5.1 * PERIOD], atol=0.1e-9)
    falling = codes.clock_edges(time, clock, VDD, after=2 * PERIOD, direction=-1)
    assert np.allclose(falling, [2.6 * PERIOD, 3.6 * PERIOD, 4.6 * PERIOD, 5.6 * PERIOD], atol=0.1e-9)
    launches = codes.launch_edges(time, clock, VDD, after=2 * PERIOD)
    assert np.allclose(launches, rising if codes.LAUNCH > 0 else falling, atol=0.1e-9)


def test_samples_fall_three_quarters_of_a_period_after_their_edge():
    edges = np.array([1.0, 2.0, 4.0, 5.0])
    assert list(codes.sample_instants(edges)) == [1.75, 3.5, 4.75]


def test_sampled_codes_follow_the_marks():
    time = np.arange(0, 13.5 * PERIOD, 0.1e-9)
    clock = square(time, PERIOD, 0.0)
    edges = codes.launch_edges(time, clock, VDD)
    wanted = np.array([3, 0, 13, 7, 7, 1, 12, 6, 5, 9, 2])
    marks = []
    for cell in range(13):
        level = np.zeros_like(time)
        for sample, code in enumerate(wanted):
            span = (time >= edges[sample] + 1e-9) & (time < edges[sample + 1] + 1e-9)
            level[span] = VDD * (cell < code)
        marks.append(level)
    found = codes.sample_codes(time, marks, VDD, edges)
    assert list(found[: len(wanted)]) == list(wanted)


def test_a_mark_between_levels_is_refused():
    time = np.linspace(0, 4 * PERIOD, 4001)
    edges = np.array([0.1, 1.1, 2.1, 3.1]) * PERIOD
    marks = [np.full_like(time, 0.0) for _ in range(13)]
    marks[4] = np.full_like(time, 0.5 * VDD)
    with pytest.raises(codes.MeasureError, match="mark 4"):
        codes.sample_codes(time, marks, VDD, edges)


def test_missing_marks_are_refused():
    time = np.linspace(0, 4 * PERIOD, 401)
    with pytest.raises(codes.MeasureError, match="12 marks"):
        codes.sample_codes(time, [time * 0] * 12, VDD, np.array([0.1, 1.1, 2.1]) * PERIOD)


def test_window_needs_enough_samples():
    assert list(codes.measured_window(np.arange(200), 32, 128)) == list(range(32, 160))
    with pytest.raises(codes.MeasureError, match="159 samples"):
        codes.measured_window(np.arange(159), 32, 128)


def test_ideal_code_and_error_in_full_scale():
    assert codes.ideal_code(0) == 6.5
    assert codes.ideal_code(0.4) == pytest.approx(9.1)
    assert codes.ideal_code(-0.4) == pytest.approx(3.9)
    assert codes.error_pct(9.1 + 0.13, 0.4) == pytest.approx(2.0)
    assert codes.error_pct(3.9 - 0.065, -0.4) == pytest.approx(1.0)
    # a swapped sign of the level is a large error
    assert codes.error_pct(9.1, -0.4) == pytest.approx(80.0)


def test_late_changes_are_timed_from_the_preceding_edge():
    time = np.arange(0, 6 * PERIOD, 0.5e-9)
    edges = np.arange(1, 6) * PERIOD

    def steps(instants):
        return VDD * (np.searchsorted(instants, time, side="right") % 2)

    # an output stepping 2 ns after three edges, one also before the first edge, and one stepping 100 ns late
    prompt = steps(np.array([0.5 * PERIOD, edges[0] + 2e-9, edges[1] + 2e-9, edges[3] + 2e-9]))
    slow = steps(np.array([edges[0] + 2e-9, edges[2] + 100e-9, edges[3] + 2e-9]))
    found = codes.late_changes(time, [prompt, slow], edges, VDD)
    assert len(found) == 1
    assert found[0][1] == 1
    assert found[0][0] == pytest.approx(edges[2] + 100e-9, abs=0.5e-9)

    # a change just before an edge is late, and the earliest late change comes first
    early = steps(np.array([edges[1] - 3e-9]))
    found = codes.late_changes(time, [slow, prompt, early], edges, VDD)
    assert [index for _, index in found] == [2, 0]
    assert codes.late_changes(time, [slow], edges, VDD, allowance=150e-9) == []


def test_unit_current_follows_its_twos_complement_code():
    assert codes.unit_current(0) == pytest.approx(250e-9)
    assert codes.unit_current(-8) == pytest.approx(187.5e-9)
    assert codes.unit_current(7) == pytest.approx(304.6875e-9)
    assert codes.unit_current(-1.0) == pytest.approx(242.1875e-9)
    for code in (8, -9, 2.5, float("nan")):
        with pytest.raises(codes.MeasureError, match="unit-current code"):
            codes.unit_current(code)


def test_lagged_correction_of_one_code():
    print("with all of a sample's charge in its own step, a window step of 128 codes over 128 samples is one code")
    assert codes.lagged_correction(128.0, 1.0, 0.0, 6, 7, 128) == pytest.approx(1.0)
    assert codes.lagged_correction(-16.0, 1.0, 0.0, 6, 7, 16) == pytest.approx(-1.0)
    assert codes.lagged_correction(0.0, 1.0, 0.0, 6, 6, 16) == 0


def test_lagged_correction_against_a_simulated_integrator():
    print("an integrator that takes 0.5 of each sample's charge at once and 0.35 a sample later")
    rng = np.random.default_rng(3)
    stream = rng.integers(5, 9, 60).astype(float)
    balance, now, later = 6.73, 0.5, 0.35
    gap = balance - stream
    steps = now * gap[1:] + later * gap[:-1]
    state = np.concatenate([[0.0], np.cumsum(steps)])
    for first, count in ((10, 8), (20, 32), (5, 1)):
        delta = state[first + count - 1] - state[first - 1]
        window = stream[first:first + count]
        correction = codes.lagged_correction(delta, now, later, stream[first - 1], window[-1], count)
        assert window.mean() + correction == pytest.approx(balance, abs=1e-12)
        swapped = codes.lagged_correction(delta, now, later, window[-1], stream[first - 1], count)
        assert window[-1] == stream[first - 1] or abs(window.mean() + swapped - balance) > 0.01


@pytest.mark.parametrize("now, later, count", [(0.0, 0.0, 8), (-0.5, 0.2, 8), (0.5, 0.3, 0)])
def test_lagged_correction_refuses_no_gain_or_no_samples(now, later, count):
    with pytest.raises(codes.MeasureError, match="no correction"):
        codes.lagged_correction(1.0, now, later, 6, 7, count)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_toggles_take_the_worst_phase_in_either_order(order):
    time = np.arange(0, 6 * PERIOD, 0.05e-9)
    edges = np.arange(6) * PERIOD + 0.01e-9
    slow = square(time, 4 * PERIOD, 0.3 * PERIOD)
    fast = square(time, 1.5 * PERIOD, 0.2 * PERIOD)
    phases = [slow, fast]
    phases = [phases[order[0]], phases[order[1]]]
    assert codes.toggles_per_sample(time, phases, VDD, edges) == 2
    assert codes.toggles_per_sample(time, [slow], VDD, edges) == 1


def test_straight_line_deviation():
    levels = [-0.4, -0.2, 0.0, 0.2, 0.4]
    line = [6.5 + 6.5 * level for level in levels]
    assert codes.line_deviation_pct(levels, line) == pytest.approx(0.0, abs=1e-9)
    bent = list(line)
    bent[2] += 0.1
    # least squares spreads a 0.1 code bump over the five points: residual 0.08 code at the centre
    assert codes.line_deviation_pct(levels, bent) == pytest.approx(0.08 / 6.5 * 100)
    reversed_levels, reversed_means = levels[::-1], bent[::-1]
    assert codes.line_deviation_pct(reversed_levels, reversed_means) == pytest.approx(0.08 / 6.5 * 100)
    # gain alone is no deviation
    assert codes.line_deviation_pct(levels, [6.5 + 13 * level for level in levels]) == pytest.approx(0.0, abs=1e-9)


def test_straight_line_needs_finite_means():
    with pytest.raises(codes.MeasureError):
        codes.line_deviation_pct([0, 1, 2], [1.0, float("nan"), 3.0])
    with pytest.raises(codes.MeasureError):
        codes.line_deviation_pct([0, 1], [1.0, 2.0])


def test_settling_waits_for_codes_and_common_modes():
    count = 40
    stream = np.array([13] * 10 + [6, 7] * 15)
    quiet = np.zeros(count)
    assert codes.settled_from(stream, quiet, quiet) == 17
    input_cm = np.zeros(count)
    input_cm[25] = 0.02
    assert codes.settled_from(stream, input_cm, quiet) == 26
    output_cm = np.zeros(count)
    output_cm[20] = -0.02
    assert codes.settled_from(stream, quiet, output_cm) == 21


def test_a_loop_stuck_at_full_scale_never_settles():
    stream = np.full(40, 13)
    quiet = np.zeros(40)
    with pytest.raises(codes.MeasureError, match="never settled"):
        codes.settled_from(stream, quiet, quiet)


def test_settling_late_in_the_run_is_refused():
    stream = np.array([0] * 35 + [6, 7, 6, 7, 6])
    quiet = np.zeros(40)
    with pytest.raises(codes.MeasureError, match="never settled"):
        codes.settled_from(stream, quiet, quiet)


def test_mean_between_known_waveforms():
    time = np.linspace(0, 1e-6, 1001)
    assert codes.mean_between(time, 2 * time / 1e-6, 0.0, 1e-6) == pytest.approx(1.0)
    assert codes.mean_between(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0)
    assert codes.mean_between(time, 2 * time / 1e-6, 0.0, 0.5e-6) == pytest.approx(0.5)
    square = np.where(time < 0.3e-6, 3.0, 1.0)
    assert codes.mean_between(time, square, 0.0, 1e-6) == pytest.approx(1.6, abs=0.002)


def test_mean_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(codes.MeasureError):
        codes.mean_between(time, time, 0.5e-6, 2e-6)


def lagged_steps(stream, balance, now, later):
    stream = np.asarray(stream, float)
    steps = np.zeros(len(stream))
    steps[1:] = now * (balance - stream[1:]) + later * (balance - stream[:-1])
    return steps


@pytest.mark.parametrize("balance, now, later", [(9.0929, 0.52, 0.35), (3.2471, 0.35, 0.52), (6.5, 1.0, 0.0)])
def test_balance_point_of_lagged_steps(balance, now, later):
    stream = [9, 8, 8, 10, 11, 10, 9, 8, 8, 10, 9, 9, 10, 9, 9, 8, 9, 9, 10, 10]
    stream = [code - round(9.0929 - balance) for code in stream]
    found = codes.balance_point(stream, lagged_steps(stream, balance, now, later))
    assert found[0] == pytest.approx(balance, abs=1e-9)
    assert found[1:3] == pytest.approx((now, later), abs=1e-9)


def test_balance_point_is_not_the_plain_mean():
    stream = [9, 9, 10, 9, 9, 9, 10, 9, 9, 8, 10, 9]
    found = codes.balance_point(stream, lagged_steps(stream, 9.4, 0.5, 0.4))
    assert found[0] == pytest.approx(9.4) and abs(np.mean(stream) - 9.4) > 0.2


def test_balance_point_refuses_codes_that_only_alternate():
    stream = [6, 7] * 10
    with pytest.raises(codes.MeasureError, match="vary too little"):
        codes.balance_point(stream, lagged_steps(stream, 6.5, 0.5, 0.4))


def test_balance_point_refuses_steps_that_do_not_fit():
    stream = [9, 8, 8, 10, 11, 10, 9, 8, 8, 10, 9, 9]
    steps = lagged_steps(stream, 9.1, 0.5, 0.4)
    steps[5] += 0.5
    with pytest.raises(codes.MeasureError, match="do not fit"):
        codes.balance_point(stream, steps)


@pytest.mark.parametrize("stream, steps", [([9, 8, 10], [0, 1, -1]), ([9, 8, 10, 9, 9, 8, 10, 9], [0.0] * 7),
                                           ([9, 8, 10, 9, 9, 8, 10, 9], [0, 1, np.nan, 0, 0, 0, 1, 0])])
def test_balance_point_refuses_short_or_garbled_input(stream, steps):
    with pytest.raises(codes.MeasureError, match="seven or more"):
        codes.balance_point(stream, steps)
