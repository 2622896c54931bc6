import re
import subprocess

import numpy as np
import pytest

import model
import spectrum

from conftest import ROOT

UNIT = 250e-9
CINT = 10e-12
PERIOD = 1 / model.SAMPLE_RATE
RING_VOD = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.6]
RING_FREQ = [max(0.0, min(1.28e6, 640e3 + 2.6e6 * vod)) for vod in RING_VOD]


# parameter extraction

def test_pin_bits():
    assert model.pin_bits(-8, 4) == [0, 0, 0, 1]
    assert model.pin_bits(7, 4) == [1, 1, 1, 0]
    assert model.pin_bits(-1, 5) == [1, 1, 1, 1, 1]
    with pytest.raises(model.ModelError):
        model.pin_bits(8, 4)


def test_rotation_marks_wrap():
    assert model.rotation_marks(12, 2) == [1] + [0] * 11 + [1]
    assert sum(model.rotation_marks(5, 7)) == 7


def synthetic_feedback(units, offset, weights, cint=CINT):
    """Differential currents of the feedback deck for known units, offset, unit-code scale and trim weights."""
    units = np.asarray(units)

    def current(marks, code=0):
        return offset + (32 + code) / 32 * float(np.sum((1 - 2 * np.asarray(marks)) * units))

    values = {}
    for code in model.UNIT_CODES:
        values[f"zero_{code + 8}"] = current([0] * 13, code)
        values[f"full_{code + 8}"] = current([1] * 13, code)
    for cell in range(13):
        values[f"single_{cell}"] = current([int(index == cell) for index in range(13)])
    for start in range(13):
        for code in (6, 7):
            values[f"rotation_{start}_{code}"] = current(model.rotation_marks(start, code))
    for bit in range(5):
        values[f"trim_{bit}"] = current([0] * 13) + weights[bit]
    values["cint"] = cint
    return values


def test_feedback_parameters_known_answer():
    print("recovering unit currents, offset, scales and trim weights from synthetic DC currents")
    units = [250e-9 + 1e-9 * cell for cell in range(13)]
    weights = [5e-9, 10e-9, 20e-9, 40e-9, -80e-9]
    found = model.feedback_parameters(synthetic_feedback(units, -7e-9, weights))
    assert found["units"] == pytest.approx(units, rel=1e-9)
    assert found["offset"] == pytest.approx(-7e-9, rel=1e-9)
    assert found["weights"] == pytest.approx(weights, rel=1e-9)
    assert found["scales"][-8] == pytest.approx(24 / 32)
    assert found["scales"][7] == pytest.approx(39 / 32)

    # swapped cells come back swapped
    swapped = units[:]
    swapped[0], swapped[12] = swapped[12], swapped[0]
    again = model.feedback_parameters(synthetic_feedback(swapped, 7e-9, weights))
    assert again["units"][0] == pytest.approx(units[12])
    assert again["units"][12] == pytest.approx(units[0])
    assert again["offset"] == pytest.approx(7e-9)


def test_feedback_parameters_refuse_dead_path():
    values = synthetic_feedback([0.0] * 13, 0.0, [0.0] * 5)
    with pytest.raises(model.ModelError, match="unit current"):
        model.feedback_parameters(values)


def test_printed_values():
    log = "zero_8 = 3.25e-06\nrppd_kt4 = 1.6e-20\ndouble = 1\ndouble = 2\nbad = nan\n"
    assert model.printed_values(log, ["zero_8", "rppd_kt4"]) == {"zero_8": 3.25e-6, "rppd_kt4": 1.6e-20}
    for name in ("missing", "double", "bad"):
        with pytest.raises(model.ModelError, match=name):
            model.printed_values(log, [name])


def ring_waves(schedule, frequencies, vdd=1.2, step=2e-9, start=0.0):
    """The 13 phases of a ring that runs at each step's frequency, continuous across the steps.

    Each stage lags the one before by 1/26 of a period and inverts, as in the ring; start shifts the first phase.
    """
    time = np.arange(0, schedule[-1][3], step)
    rate = np.zeros_like(time)
    for (_, begin, _, _), frequency in zip(schedule, frequencies):
        rate[time >= begin] = frequency
    cycles = np.cumsum(rate) * step + start
    phases = [vdd * (np.sin(2 * np.pi * (cycles - index / 26 + 0.5 * (index % 2))) > 0) for index in range(model.PHASES)]
    return time, phases


def test_ring_frequencies_known_answer():
    print("measuring a synthetic ring with known frequency steps")
    steps = [-0.1, 0.0, 0.1]
    for frequencies in ([400e3, 640e3, 900e3], [450e3, 580e3, 1000e3]):
        schedule = model.ring_schedule(steps, [frequency / 0.37e12 for frequency in frequencies])
        time, phases = ring_waves(schedule, frequencies)
        assert model.ring_frequencies(time, phases, 1.2, schedule) == pytest.approx(frequencies, rel=2e-3)


def test_ring_frequencies_at_the_least_gain():
    print("a ring at exactly the least hertz per ampere, so each window is 1.2 periods, from several starting phases")
    steps, frequencies = [-0.1, 0.0], [400e3, 640e3]
    schedule = model.ring_schedule(steps, [frequency / model.RING_GAIN_LEAST for frequency in frequencies])
    for start in np.linspace(0, 1, 7, endpoint=False):
        time, phases = ring_waves(schedule, frequencies, step=1e-9, start=start)
        assert model.ring_frequencies(time, phases, 1.2, schedule) == pytest.approx(frequencies, rel=2e-3)


def test_ring_frequencies_refuse_stopped_ring():
    schedule = model.ring_schedule([-0.1, 0.0], [1e-6, 1e-6])
    time, phases = ring_waves(schedule, [400e3, 10e3])
    with pytest.raises(model.ModelError, match="vod = 0"):
        model.ring_frequencies(time, phases, 1.2, schedule)


def test_ring_schedule_refuses_dead_transconductor():
    with pytest.raises(model.ModelError, match="ring would stop"):
        model.ring_schedule([-0.1, 0.0], [1e-6, 0.0])


def test_ring_curve_interpolates_gain():
    print("building the ring curve from ictl and the hertz per ampere at the steps")
    grid = [-0.2, -0.1, 0.0, 0.1, 0.2]
    currents = [0.2e-6, 0.6e-6, 1.0e-6, 1.4e-6, 1.8e-6]
    curve = model.ring_curve(grid, currents, [-0.1, 0.1], [0.6e-6 * 0.4e12, 1.4e-6 * 0.3e12])
    assert curve == pytest.approx([0.2e-6 * 0.4e12, 0.6e-6 * 0.4e12, 1.0e-6 * 0.35e12, 1.4e-6 * 0.3e12,
                                   1.8e-6 * 0.3e12], rel=1e-9)


def test_ring_source_steps():
    schedule = model.ring_schedule([-0.1, 0.2], [0.6e-6, 1.8e-6])
    words = " ".join(model.ring_source(schedule)).split("pwl(")[1].split()
    numbers = [float(word) for word in words if word not in ("+", ")")]
    assert numbers[1] == -0.1 and numbers[-1] == 0.2
    assert numbers[-2] == pytest.approx(schedule[-1][3])


def test_loop_coefficient_known_slope():
    print("checking the loop coefficient of a straight ring curve of 2.6 MHz/V")
    expected = 26 * PERIOD * 2.6e6 * 2 * UNIT * PERIOD / CINT
    assert model.loop_coefficient(RING_VOD, RING_FREQ, UNIT, CINT) == pytest.approx(expected, rel=1e-9)
    assert model.loop_coefficient(RING_VOD, RING_FREQ, UNIT, 2 * CINT) == pytest.approx(expected / 2, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.loop_coefficient(RING_VOD, [100e3] * len(RING_VOD), UNIT, CINT)


def test_check_thermal():
    kt4 = 4 * model.BOLTZMANN * 300.15
    model.check_thermal({"rppd_kt4": kt4, "rhigh_kt4": kt4 * 1.02}, 27)
    for silent in ({"rppd_kt4": 0.0, "rhigh_kt4": kt4}, {"rppd_kt4": kt4, "rhigh_kt4": kt4 / 2}):
        with pytest.raises(model.ModelError, match="4kT"):
            model.check_thermal(silent, 27)


# the model in Icarus

def ideal_lines(gain=1e9, noise=0.0, drop=None):
    feedback = {"units": [UNIT] * 13, "scales": {code: (32 + code) / 32 for code in model.UNIT_CODES},
                "offset": 0.0, "weights": [5e-9, 10e-9, 20e-9, 40e-9, -80e-9], "cint": CINT}
    lines = model.parameter_lines(feedback, RING_VOD, RING_FREQ, gain, noise, 11)
    return [line for line in lines if not (drop and line.startswith(drop + " "))]


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    executable = folder / "model.vvp"
    sources = [str(ROOT / source) for source in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + sources, check=True)

    def run(lines, samples=2048, settle=256, **settings):
        parameters = folder / "parameters.txt"
        if lines is not None:
            parameters.write_text("\n".join(lines) + "\n")
        codes_path = folder / "run.codes"
        codes_path.unlink(missing_ok=True)
        command = ["vvp", "-n", str(executable), f"+codes={codes_path}", f"+samples={samples}", f"+settle={settle}"]
        if lines is not None:
            command.append(f"+madder_parameters={parameters}")
        command += [f"+{key}={value}" for key, value in settings.items()]
        print("running the model:", " ".join(command[3:]))
        done = subprocess.run(command, capture_output=True, text=True)
        failed = done.returncode != 0 or "FATAL" in done.stdout + done.stderr
        stream = None if failed else spectrum.read_codes(codes_path, samples)
        return failed, done.stdout + done.stderr, stream

    return run


def test_model_refuses_without_parameters(simulator):
    print("checking that the model will not run without its parameter file")
    failed, output, _ = simulator(None)
    assert failed and "no parameter file" in output


def test_model_refuses_incomplete_parameters(simulator):
    for name in ("cint", "unit", "ring_freq"):
        failed, output, _ = simulator(ideal_lines(drop=name))
        assert failed, f"the model ran without {name}"


def test_model_mean_code_known_answer(simulator):
    print("checking mean codes at +0.4 FS, -0.4 FS and zero input")
    for level, expected in ((0.4, 9.1), (-0.4, 3.9), (0.0, 6.5)):
        failed, output, stream = simulator(ideal_lines(), level=f"{level * 3.25e-6:.9e}")
        assert not failed, output
        assert stream.mean() == pytest.approx(expected, abs=0.003)


def test_model_unit_code_and_trim(simulator):
    print("checking the unit-current code and the trim sign")
    failed, output, stream = simulator(ideal_lines(), level="1.3e-6", unit=-8)
    assert not failed, output
    assert stream.mean() == pytest.approx(6.5 + 1.3e-6 / (2 * UNIT * 24 / 32), abs=0.003)
    failed, output, stream = simulator(ideal_lines(), trim=10)
    assert stream.mean() == pytest.approx(6.5 + 50e-9 / (2 * UNIT), abs=0.003)
    failed, output, stream = simulator(ideal_lines(), trim=-16)
    assert stream.mean() == pytest.approx(6.5 - 80e-9 / (2 * UNIT), abs=0.003)


def test_model_charge_balance(simulator):
    print("checking that the charge on Cint matches input and feedback over the window")
    level = 0.23 * 3.25e-6
    failed, output, stream = simulator(ideal_lines(), samples=1000, level=f"{level:.9e}")
    assert not failed, output
    start, end = (float(value) for value in re.search(r"vod (\S+) V at the window start and (\S+) V", output).groups())
    charge = np.sum(level - (2 * stream - 13) * UNIT) * PERIOD
    assert abs(charge - CINT * (end - start)) / (2 * UNIT * PERIOD) < 1e-4


def test_model_prints_loop_coefficient(simulator):
    failed, output, _ = simulator(ideal_lines(), samples=64)
    printed = float(re.search(r"lambda = (\S+) at u = 0", output).group(1))
    assert printed == pytest.approx(model.loop_coefficient(RING_VOD, RING_FREQ, UNIT, CINT), rel=1e-6)


def test_model_overload_reads_full_scale(simulator):
    print("checking that an input beyond full scale reads 13 and that the loop leaves reset")
    failed, output, stream = simulator(ideal_lines(), samples=512, level="4.5e-6")
    assert not failed, output
    assert stream.mean() > 12.9


def test_model_leak_lowers_gain(simulator):
    print("checking that a low OTA gain pulls the mean code towards the zero-input vod")
    _, _, ideal = simulator(ideal_lines(), level="1.3e-6")
    _, _, leaky = simulator(ideal_lines(gain=30.0), level="1.3e-6")
    assert leaky.mean() < ideal.mean() - 0.01


def test_model_rotation_shapes_mismatch(simulator):
    print("checking that unit mismatch barely moves the mean code, because the cells rotate")
    lines = ideal_lines()
    lines = [f"unit 0 {UNIT * 1.05:.9e}" if line.startswith("unit 0 ") else line for line in lines]
    failed, output, stream = simulator(lines, samples=4096, level="1.3e-6")
    assert not failed, output
    mean_unit = UNIT * (12 + 1.05) / 13
    assert stream.mean() == pytest.approx(6.5 + 1.3e-6 / (2 * mean_unit), abs=0.003)


def test_benches_refuse_outside_signoff(tmp_path):
    print("checking that the model and agreement benches fail without the files that signoff hands them")
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "27"}
    for script, arguments in (("model.py", []), ("agreement.py", ["300"])):
        done = subprocess.run(["python3", str(ROOT / "scripts" / script)] + arguments, env=environment,
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "SIGNOFF_HEADER is not set" in done.stderr
        assert "sndr_db" not in done.stdout and "agreement_pct" not in done.stdout

    # the agreement bench fails without its time-point budget too
    done = subprocess.run(["python3", str(ROOT / "scripts" / "agreement.py")], env=environment, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "time-point budget" in done.stderr
