import os
import subprocess
import sys
from pathlib import Path

import pytest

import agreement
import verify

CONFIGURATION = {"late_changes": 0, "toggles": 1, "supply": 34.0e-6, "vod_mean": 0.120, "short_mean": 9.1000,
                 "long_mean": 9.1050}


def test_an_equal_run_passes_the_step_check():
    assert verify.step_check(CONFIGURATION, dict(CONFIGURATION)) == []


@pytest.mark.parametrize("change, found", [
    ({"late_changes": 2}, "2 late changes"),
    ({"toggles": 2}, "toggles_max 2 against 1"),
    ({"supply": 34.4e-6}, "supply 34.400 against 34.000 uA"),
    ({"supply": 33.6e-6}, "supply 33.600 against 34.000 uA"),
    ({"vod_mean": 0.1235}, "mean vop - von 123.500 against 120.000 mV"),
    ({"vod_mean": 0.1165}, "mean vop - von 116.500 against 120.000 mV"),
])
def test_the_step_check_names_what_moved(change, found):
    assert verify.step_check(CONFIGURATION, CONFIGURATION | change) == [found]


@pytest.mark.parametrize("change", [{"supply": 34.3e-6}, {"supply": 33.7e-6}, {"vod_mean": 0.1229},
                                    {"vod_mean": 0.1171}])
def test_the_step_check_allows_what_a_code_sequence_moves(change):
    assert verify.step_check(CONFIGURATION, CONFIGURATION | change) == []


def test_the_step_check_compares_against_the_configuration_in_both_orders():
    other = CONFIGURATION | {"toggles": 2, "vod_mean": 0.130}
    assert len(verify.step_check(CONFIGURATION, other)) == 2
    assert len(verify.step_check(other, CONFIGURATION)) == 2


@pytest.mark.parametrize("short, passes", [(9.1000, True), (9.1149, True), (9.1151, False), (9.0949, False)])
def test_the_window_check(short, passes):
    found = verify.window_check(CONFIGURATION | {"short_mean": short})
    assert (found == []) == passes


@pytest.mark.parametrize("model_mean, transistor_mean, expected", [(9.1, 9.1, 0.0), (9.165, 9.1, 1.0),
                                                                    (9.1, 9.165, 1.0), (6.5, 3.25, 50.0)])
def test_agreement_in_per_cent_of_full_scale(model_mean, transistor_mean, expected):
    assert agreement.agreement_pct(model_mean, transistor_mean) == pytest.approx(expected)


def test_circuit_hashes_follow_the_netlist_and_the_header(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt a\n.ends\n")
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.lib models tt\n.include cells.spice\nV1 a 0 1\n")
    header, netlist = verify.circuit_hashes(deck)
    deck.write_text("* run\n.lib models tt\n.include cells.spice\nV1 a 0 2\n")
    assert verify.circuit_hashes(deck) == (header, netlist)
    deck.write_text("* run\n.lib models ss\n.include cells.spice\nV1 a 0 1\n")
    assert verify.circuit_hashes(deck) == (verify.circuit_hashes(deck)[0], netlist)
    assert verify.circuit_hashes(deck)[0] != header
    (tmp_path / "cells.spice").write_text("* The cells of bench other\n.subckt a\n.ends\n")
    assert verify.circuit_hashes(deck)[1] == netlist
    (tmp_path / "cells.spice").write_text(".subckt a\nR1 1 2 1k\n.ends\n")
    assert verify.circuit_hashes(deck)[1] != netlist


def test_the_netlist_hash_ignores_the_order_of_cells(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt a\nR1 1 2 1k\n.ends\n.subckt b\nC1 1 2 1p\n.ends\n")
    second.write_text("* other bench\n.subckt b\nC1 1 2 1p\n.ends\n.subckt a\nR1 1 2 1k\n.ends\n")
    assert verify.digest(first) == verify.digest(second)
    second.write_text(".subckt b\nC1 1 2 2p\n.ends\n.subckt a\nR1 1 2 1k\n.ends\n")
    assert verify.digest(first) != verify.digest(second)


def test_circuit_hashes_of_a_command_deck(tmp_path):
    (tmp_path / "header.spice").write_text(".lib models tt\n")
    (tmp_path / "netlist.spice").write_text(".subckt a\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.include {tmp_path / 'header.spice'}\n.include {tmp_path / 'netlist.spice'}\n")
    header, netlist = verify.circuit_hashes(deck)
    (tmp_path / "netlist.spice").write_text(".subckt b\n.ends\n")
    assert verify.circuit_hashes(deck) == (header, verify.circuit_hashes(deck)[1])
    assert verify.circuit_hashes(deck)[1] != netlist


def test_a_deck_without_its_includes_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nV1 a 0 1\n")
    with pytest.raises(verify.VerifyError, match="no header and netlist"):
        verify.circuit_hashes(deck)


def test_printed_figures_of_a_command(tmp_path):
    job = verify.Job("trim_tt", "trim", "tt", {})
    (tmp_path / "signoff.log").write_text("trim tt: untrimmed_pct=0.1, trim_code=-7.0, offset_pct=-0.02\n"
                                          "Not a sign-off.\n")
    assert verify.printed(tmp_path, job) == {"untrimmed_pct": 0.1, "trim_code": -7.0, "offset_pct": -0.02}


@pytest.mark.parametrize("log", ["trim tt: the post of bench trim exited with 1\n", "", "trim ff_hot: offset_pct=1\n"])
def test_a_command_that_printed_no_figures_fails(tmp_path, log):
    (tmp_path / "signoff.log").write_text(log)
    with pytest.raises(verify.VerifyError, match="no figures"):
        verify.printed(tmp_path, verify.Job("trim_tt", "trim", "tt", {}))


def test_a_job_that_never_ran_is_recorded_so(tmp_path):
    record = verify.measure(verify.Job("startup_tt", "startup", "tt", {}), tmp_path)
    assert record["failure"] == "not run"


def test_the_longest_runs_come_first():
    names = [job.name for job in verify.jobs()]
    assert names[:2] == ["step_reltol", "step_configuration"]
    assert len(names) == len(set(names)) == 24
    assert "transfer_ss_cold_-0.4" in names
    assert "startup_late_ff_hot" in names


def test_a_run_that_ngspice_stopped_is_recorded_with_its_cause(tmp_path):
    case = tmp_path / "sim" / "spec" / "transfer" / "ss_cold_level_-0.4"
    case.mkdir(parents=True)
    (case / "run.log").write_text('doAnalyses: TRAN:  Timestep too small; time = 9.92498e-06, timestep = 1e-20: '
                                  'trouble with node "iref"\nrun simulation(s) aborted\n')
    (tmp_path / "job.json").write_text('{"cpu_s": 3174, "wall_s": 3525, "exit": 1}')
    record = verify.measure(verify.Job("transfer_ss_cold_-0.4", "transfer", "ss_cold", {"level": -0.4}), tmp_path)
    assert record["failure"].startswith("ngspice stopped: doAnalyses: TRAN:  Timestep too small; time = 9.92498e-06")
    assert record["cpu_s"] == 3174


def test_a_stopped_run_that_could_not_go_on_is_recorded_with_the_reason(tmp_path):
    case = tmp_path / "sim" / "spec" / "transfer" / "ss_cold_level_-0.4"
    case.mkdir(parents=True)
    (case / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.92498e-06, timestep = 1e-20\n")
    (tmp_path / "job.json").write_text('{"cpu_s": 3174, "wall_s": 3525, "exit": 1}')
    (tmp_path / "pieces.json").write_text('{"pieces": [], "failure": "stopped again at 12.0000 us after 3 continuations"}')
    record = verify.measure(verify.Job("transfer_ss_cold_-0.4", "transfer", "ss_cold", {"level": -0.4}), tmp_path)
    assert record["failure"] == "stopped again at 12.0000 us after 3 continuations"


EARLIER = """# written 2026-12-23 17:04 UTC

netlist hashes: 655ccdd044e7

## transfer and step check
run  corner
transfer_tt_+0.4  tt  +0.40  9.0932  655ccdd044e7  4870 CPU-s, 5687 s wall
transfer_ff_hot_+0.4  ff_hot  +0.40  9.0760  655ccdd044e7  4882 CPU-s, 5719 s wall  [kept from the record of 2026-12-20 08:00 UTC]
transfer_ss_cold_-0.4  ss_cold  FAILED: ngspice stopped (3174 CPU-s, 3525 s wall)

## balance fits
balance is the code at which vop - von would stand still
transfer_tt_+0.4  shares 0.522 and 0.354
transfer_ss_cold_+0.4  shares 0.553 and 0.337
"""

NEW = ["# written 2026-12-24 20:00 UTC", "", "netlist hashes: abcdef123456", "", "## transfer and step check", "run  corner",
       "transfer_tt_+0.4  tt  FAILED: not run (not run)", "transfer_ff_hot_+0.4  ff_hot  FAILED: not run (not run)",
       "transfer_ss_cold_+0.4  ss_cold  +0.40  9.1020  abcdef123456  5104 CPU-s, 5939 s wall",
       "transfer_ss_cold_-0.4  ss_cold  FAILED: not run (not run)", "", "## balance fits",
       "balance is the code at which vop - von would stand still", "transfer_ss_cold_+0.4  shares 0.550 and 0.340"]


def test_rows_of_runs_without_a_folder_are_kept_from_the_earlier_record():
    missing = {"transfer_tt_+0.4", "transfer_ff_hot_+0.4", "transfer_ss_cold_-0.4"}
    lines, cpu = verify.keep_earlier_rows(NEW, EARLIER, missing)
    text = "\n".join(lines)
    assert "transfer_tt_+0.4  tt  +0.40  9.0932  655ccdd044e7  4870 CPU-s, 5687 s wall  [kept from the record of " \
           "2026-12-23 17:04 UTC]" in lines
    # a row kept before keeps the date of the record that measured it
    assert text.count("2026-12-20 08:00 UTC") == 1 and "[kept from the record of 2026-12-20 08:00 UTC]  [" not in text
    assert "transfer_ss_cold_-0.4  ss_cold  FAILED: ngspice stopped (3174 CPU-s, 3525 s wall)  [kept" in text
    assert "FAILED: not run" not in text
    assert cpu == 4870 + 4882 + 3174
    assert "netlist hashes: 655ccdd044e7, abcdef123456" in lines
    # the balance rows of the kept runs only, beside the new run's own
    assert "transfer_tt_+0.4  shares 0.522 and 0.354  [kept from the record of 2026-12-23 17:04 UTC]" in lines
    assert "transfer_ss_cold_+0.4  shares 0.553 and 0.337" not in text
    assert "transfer_ss_cold_+0.4  shares 0.550 and 0.340" in lines


def test_a_run_that_failed_now_is_not_replaced_by_its_earlier_row():
    new = [line.replace("FAILED: not run (not run)", "FAILED: ngspice stopped: timestep too small (10 CPU-s, 12 s wall)")
           for line in NEW]
    lines, cpu = verify.keep_earlier_rows(new, EARLIER, set())
    assert lines == new and cpu == 0


def test_without_an_earlier_record_a_missing_run_stays_not_run():
    lines, cpu = verify.keep_earlier_rows(NEW, "", {"transfer_tt_+0.4"})
    assert lines == NEW and cpu == 0


@pytest.mark.parametrize("script, other", [("verify", "overload"), ("overload", "verify")])
def test_a_script_run_is_the_module_that_the_other_scripts_import(script, other):
    print("trim imports overload, which imports verify, before the script's own imports end; one module each")
    driver = (f"import runpy, sys\nsys.argv = ['{script}.py', '--help']\n"
              f"try:\n    runpy.run_path('scripts/{script}.py', run_name='__main__')\nexcept SystemExit:\n    pass\n"
              f"import {other}, trim\n"
              f"print(sys.modules['{script}'].__name__, vars({other}).get('{script}', sys.modules['{script}']) is "
              f"sys.modules['{script}'], "
              f"trim.overload is sys.modules['overload'])")
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-c", driver], cwd=root, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PYTHONPATH": str(root / "scripts")})
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[-2] == "__main__ True True"
