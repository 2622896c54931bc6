import pytest

import trim_samples

FIGURES = {"untrimmed_na": 3.995, "identity_uv": 0.9, "trim_code": -1, "code_plain": 6.5, "code_correction": 0.0123,
           "code_mean": 6.5123, "late_changes": 0, "offset_pct": 0.1892}


def sample_folder(folder, figures=FIGURES, cost="trim_sample: simulations took 5123 CPU-s\n", extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("trim_sample: the search found code -1\n" + extra
                                        + "".join(f"{name} = {value}\n" for name, value in figures.items()) + cost)
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "cells.spice").write_text(".subckt x a\n.ends\n")
    (folder / "trimmed").mkdir(exist_ok=True)
    (folder / "trimmed" / "deck.sp").write_text(f"* t\n.include {folder / 'header.spice'}\n"
                                                f".include {folder / 'cells.spice'}\n.end\n")
    return folder


def test_a_finished_sample_gives_its_figures_cost_and_hashes(tmp_path):
    record = trim_samples.sample_record(sample_folder(tmp_path / "s"))
    assert record["offset_pct"] == pytest.approx(0.1892)
    assert record["trim_code"] == -1
    assert record["cpu_s"] == 5123
    assert len(record["netlist"]) == 12




def test_a_sample_that_printed_no_figures_gives_the_error_that_it_printed(tmp_path):
    folder = tmp_path / "s"
    folder.mkdir()
    (folder / "command.log").write_text("trim_sample: untrimmed offset 3.995 nA on the whole modulator\n"
                                        "trim_sample: the offset and transfer decks differ by 2.300 mV at vbn\n")
    assert trim_samples.sample_record(folder) == {"failure": "the offset and transfer decks differ by 2.300 mV at vbn"}


@pytest.mark.parametrize("change, found", [({"offset_pct": None}, "offset_pct printed 0 times"),
                                           ({"trim_code": None}, "trim_code printed 0 times")])
def test_a_missing_figure_or_cost_fails(tmp_path, change, found):
    figures = {name: value for name, value in FIGURES.items() if name not in change}
    assert trim_samples.sample_record(sample_folder(tmp_path / "s", figures)) == {"failure": found}
    assert trim_samples.sample_record(sample_folder(tmp_path / "t", cost="")) == {"failure": "no CPU time in the log"}
    assert trim_samples.sample_record(tmp_path / "none") == {"failure": "not run"}


@pytest.mark.parametrize("offset, late, fits", [(0.4999, 0, True), (-0.4999, 0, True), (0.5001, 0, False),
                                                (-0.5001, 0, False), (0.1, 1, False)])
def test_the_limit_holds_on_both_sides(offset, late, fits):
    assert trim_samples.within_limit({"offset_pct": offset, "late_changes": late}) == fits
