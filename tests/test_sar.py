import subprocess
import sys

import pytest

from conftest import ROOT

import sar


def search_output(failing=(), cases=None, failures=None, drop=None, extra=()):
    lines = ["madder_model: parameters read", "bench = trim_sar_tb", "madder_model: lambda = 0.805855 at u = 0"]
    for name in sar.SEARCH_CASES:
        if name == drop:
            continue
        verdict = "FAIL" if name in failing else "pass"
        lines.append(f"case {name} {verdict} offset_na=37.000 code=-7 residue_na=2.000 cycles=1571")
    lines += list(extra)
    count = len(sar.SEARCH_CASES) - (drop is not None)
    lines.append(f"cases = {count if cases is None else cases}")
    lines.append(f"failures = {len(failing) if failures is None else failures}")
    return "\n".join(lines) + "\n"


def reset_output(unknowns=0, cycles=sar.RESET_CYCLES, listed=None):
    lines = ["bench = trim_sar_reset_tb"]
    lines += [f"unknown at cycle {cycle}: tr=xxxxx busy=0 done=0" for cycle in range(1, 1 + min(
        unknowns if listed is None else listed, 5))]
    lines += [f"cycles = {cycles}", f"reset_unknowns = {unknowns}"]
    return "\n".join(lines) + "\n"


def test_a_clean_search_run_has_no_failures():
    print("parsing a clean search run")
    assert sar.parse_search(search_output()) == (0, [])


def test_failing_cases_are_counted_and_named():
    print("parsing a run with two failing cases")
    failures, failing = sar.parse_search(search_output(failing=("top_end", "reset_in_search")))
    assert failures == 2
    assert [line.split()[1] for line in failing] == ["top_end", "reset_in_search"]


@pytest.mark.parametrize("text", [
    search_output(failures=1),
    search_output(cases=20),
    search_output(drop="start_while_busy"),
    search_output(extra=["case zero pass code=0"]),
    search_output(extra=["case invented pass code=0"]),
    search_output(extra=["case zero maybe code=0"]),
    search_output(extra=["failures = 0"]),
    search_output(extra=["residue = 2.5"]),
    search_output(extra=["stray text"]),
    search_output(extra=["madder_model: fatal parameter file"]),
    search_output().replace("failures = 0", "failures = none"),
    search_output().replace("failures = 0\n", ""),
    search_output().replace("bench = trim_sar_tb\n", ""),
    "",
])
def test_a_garbled_or_incomplete_search_run_fails(text):
    print("parsing a garbled search run")
    with pytest.raises(sar.BenchError):
        sar.parse_search(text)


def test_a_clean_reset_run_has_no_unknowns():
    print("parsing a clean reset run")
    assert sar.parse_reset(reset_output()) == 0


def test_unknown_outputs_are_counted():
    print("parsing a reset run with unknown outputs")
    assert sar.parse_reset(reset_output(unknowns=12)) == 12


@pytest.mark.parametrize("text", [
    reset_output(cycles=100),
    reset_output(unknowns=0, listed=2),
    reset_output(unknowns=3, listed=0),
    reset_output().replace("reset_unknowns = 0", "reset_unknowns = x"),
    reset_output().replace("reset_unknowns = 0\n", ""),
    reset_output() + "tr is unknown\n",
    search_output(),
    "",
])
def test_a_garbled_or_incomplete_reset_run_fails(text):
    print("parsing a garbled reset run")
    with pytest.raises(sar.BenchError):
        sar.parse_reset(text)


def test_the_model_parameters_follow_the_trim_and_unit_codes():
    print("checking the model parameter file")
    values = {}
    for line in sar.model_parameters().splitlines():
        key, index, value = line.split()
        values[(key, int(index))] = float(value)

    # the sign bit carries -80 nA, so code 15 gives +75 nA and code -16 gives -80 nA
    weights = [values[("trim_weight", index)] for index in range(5)]
    assert sum(weights[:4]) == pytest.approx(75e-9)
    assert weights[4] == pytest.approx(-80e-9)

    # Iu = 250 nA (32 + u) / 32 at both ends of u
    assert values[("unit_scale", -8)] == pytest.approx(0.75)
    assert values[("unit_scale", 7)] == pytest.approx(39 / 32)
    assert values[("unit", 12)] == pytest.approx(250e-9)

    # the ring is balanced at 640 kHz and rises with the integrator output
    voltages = [values[("ring_vod", index)] for index in range(len(sar.RING_VOLTAGES))]
    frequencies = [values[("ring_freq", index)] for index in range(len(sar.RING_VOLTAGES))]
    assert frequencies[voltages.index(0.0)] == pytest.approx(640e3)
    assert frequencies[voltages.index(0.1)] == pytest.approx(900e3)
    assert all(later > earlier for earlier, later in zip(voltages, voltages[1:]))
    assert values[("sample_period", 0)] == pytest.approx(488.28125e-9)


def test_a_missing_model_fails(tmp_path):
    print("running the benches with no model")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "sar.py"), "--model", str(tmp_path / "none.sv")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing source" in done.stderr
    assert "failures" not in done.stdout
