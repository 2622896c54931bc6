import numpy as np
import pytest

import offset_spread
import sar

MISMATCH = """untrimmed_na tt: mean 0.5891, sigma 6.72, worst 14.82 (sample 26), range -12.13 to 14.82, 30 samples
untrimmed_na ss_cold: mean 0.6495, sigma 7.518, worst 17.09 (sample 26), range -13.45 to 17.09, 30 samples
offset_sys_mv tt: mean -0.003294, sigma 0.2183, worst -0.5203 (sample 24), range -0.5203 to 0.33, 30 samples
offset_sys_mv ss_cold: mean -0.003745, sigma 0.217, worst -0.5119 (sample 24), range -0.5119 to 0.3305, 30 samples
"""

SEARCH = "bench = trim_search_tb\nmadder_model: lambda = 0.8 at u = 0\ncycles = 1571\ntrim_code = -3\n"


def row(draw, corner_pct):
    return {"draw": draw, "seed": draw + 1, "untrimmed_na": 1.5, "vos_mv": -0.2, "code": -1, "nominal_mean": 6.5,
            "nominal_pct": 0.01, "corner_mean": 6.5 * (1 + corner_pct / 100), "corner_pct": corner_pct}


def test_the_sigmas_of_a_corner_are_read_in_amperes_and_volts():
    current, voltage = offset_spread.mismatch_sigmas(MISMATCH, "ss_cold")
    assert current == pytest.approx(7.518e-9)
    assert voltage == pytest.approx(0.217e-3)


@pytest.mark.parametrize("text", [MISMATCH.replace("untrimmed_na ss_cold", "untrimmed_na ff_hot"),
                                  MISMATCH.replace("sigma 0.217,", "sigma nan,"),
                                  MISMATCH.replace("sigma 7.518,", "sigma -7.518,"),
                                  MISMATCH + MISMATCH.splitlines()[1] + "\n"])
def test_a_missing_garbled_or_doubled_sigma_is_refused(text):
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.mismatch_sigmas(text, "ss_cold")


def test_the_draws_have_the_given_sigmas_zero_mean_and_no_correlation():
    currents, voltages = offset_spread.draw_offsets(20000, 1, 6.72e-9, 0.219e-3)
    assert np.std(currents) == pytest.approx(6.72e-9, rel=0.03)
    assert np.std(voltages) == pytest.approx(0.219e-3, rel=0.03)
    assert abs(np.mean(currents)) < 0.05 * 6.72e-9
    assert abs(np.mean(voltages)) < 0.05 * 0.219e-3
    assert abs(np.corrcoef(currents, voltages)[0, 1]) < 0.05


def test_a_fixed_seed_gives_the_same_die_scaled_by_each_corners_sigmas():
    first = offset_spread.draw_offsets(200, 1, 6.72e-9, 0.218e-3)
    again = offset_spread.draw_offsets(200, 1, 7.52e-9, 0.217e-3)
    assert np.allclose(again[0], first[0] * 7.52 / 6.72)
    assert np.allclose(again[1], first[1] * 0.217 / 0.218)
    assert not np.allclose(offset_spread.draw_offsets(200, 2, 6.72e-9, 0.218e-3)[0], first[0])


def test_the_statistics_of_known_values():
    result = offset_spread.spread([0.1, -0.3, 0.5, 0.2 + 0.3])
    assert result["mean"] == pytest.approx(0.2)
    assert result["sigma"] == pytest.approx(np.sqrt((0.01 + 0.25 + 0.09 + 0.09) / 3))
    assert result["count"] == 4


@pytest.mark.parametrize("values, within", [([0.49, 0.51], 1), ([0.51, 0.49], 1), ([-0.51, 0.2, 0.5], 2),
                                            ([0.5, 0.2, -0.51], 2), ([0.7, -0.6], 0), ([-0.1, 0.1], 2)])
def test_the_fraction_within_the_limit_counts_either_side_in_either_order(values, within):
    result = offset_spread.spread(values)
    assert result["within"] == within
    assert result["fraction"] == pytest.approx(within / len(values))


@pytest.mark.parametrize("values, index", [([0.2, -0.45, 0.3], 1), ([0.3, -0.45, 0.2], 1), ([-0.45, 0.3, 0.2], 0),
                                           ([0.3, 0.2, -0.45], 2), ([0.45, -0.3], 0), ([-0.3, 0.45], 1)])
def test_the_worst_is_the_largest_magnitude_with_its_sign(values, index):
    result = offset_spread.spread(values)
    assert result["worst_index"] == index
    assert result["worst"] == values[index]


@pytest.mark.parametrize("values", [[0.1], [0.1, float("nan")], [0.1, float("inf")], []])
def test_too_few_or_unfinished_offsets_are_refused(values):
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.spread(values)


def test_the_search_code_is_read_past_the_model_lines():
    assert offset_spread.search_output_code(SEARCH) == -3


@pytest.mark.parametrize("text", [SEARCH.replace("trim_code = -3\n", ""), SEARCH.replace("-3", "x3"),
                                  SEARCH.replace("trim_code = -3", "trim_code = 19"),
                                  SEARCH.replace("bench = trim_search_tb\n", ""),
                                  SEARCH + "FATAL: madder_model: cannot open parameter file p\n",
                                  SEARCH.replace("lambda", "error in lambda"), ""])
def test_a_search_log_without_one_good_code_is_refused(text):
    with pytest.raises(sar.BenchError):
        offset_spread.search_output_code(text)


def test_a_model_run_gives_its_mean_code(tmp_path):
    path = tmp_path / "run.codes"
    path.write_text("6\n7\n7\n7\n")
    log = "madder_tb: wrote 4 codes to run.codes\n"
    assert offset_spread.mean_code(log, path, samples=4) == pytest.approx(6.75)
    assert offset_spread.offset_pct(6.75) == pytest.approx(3.846154, rel=1e-6)


@pytest.mark.parametrize("log, codes", [("madder_tb: wrote 4 codes\n", "6\n7\n7\n"),
                                        ("madder_tb: wrote 4 codes\n", "6\n7\nseven\n7\n"),
                                        ("madder_tb: wrote 4 codes\n", "6\n7\n14\n7\n"),
                                        ("madder_tb: level 0 A\n", "6\n7\n7\n7\n"),
                                        ("FATAL: madder_model: a scalar parameter is missing\nmadder_tb: wrote 4 codes\n",
                                         "6\n7\n7\n7\n")])
def test_a_model_run_with_missing_or_garbled_codes_is_refused(tmp_path, log, codes):
    path = tmp_path / "run.codes"
    path.write_text(codes)
    with pytest.raises(Exception) as caught:
        offset_spread.mean_code(log, path, samples=4)
    assert isinstance(caught.value, (offset_spread.SpreadError, offset_spread.spectrum.SpectrumError))


def test_the_draws_table_reads_back(tmp_path):
    rows = [row(0, 0.12), row(1, -0.31), row(2, 0.05)]
    offset_spread.write_draws(tmp_path / "draws.txt", rows)
    read = offset_spread.read_draws(tmp_path / "draws.txt", count=3)
    assert [entry["corner_pct"] for entry in read] == pytest.approx([0.12, -0.31, 0.05])
    assert read[1]["code"] == -1


@pytest.mark.parametrize("change", [lambda text: text.replace("+0.120000", "+0.12.0"),
                                    lambda text: text.replace(" -0.310000", ""),
                                    lambda text: "\n".join(text.splitlines()[:-1]),
                                    lambda text: text.replace("# draw", "# index"),
                                    lambda text: text.replace("\n1 ", "\n4 "),
                                    lambda text: text.replace("+0.050000", "nan")])
def test_a_garbled_or_short_draws_table_is_refused(tmp_path, change):
    offset_spread.write_draws(tmp_path / "draws.txt", [row(0, 0.12), row(1, -0.31), row(2, 0.05)])
    path = tmp_path / "draws.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.read_draws(path, count=3)


def test_a_missing_draws_table_is_refused(tmp_path):
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.read_draws(tmp_path / "draws.txt", count=3)


@pytest.mark.parametrize("code, current", [(0, 0.0), (1, 5.05e-9), (-1, -5.05e-9 + 1e-12), (-16, -80.8e-9 + 1e-12),
                                           (15, 75.75e-9)])
def test_the_trim_current_of_a_code_from_its_weights(code, current):
    weights = [5.05e-9, 10.1e-9, 20.2e-9, 40.4e-9, -80.8e-9 + 1e-12]
    assert offset_spread.trim_current(code, weights) == pytest.approx(current, abs=1e-15)


def test_trim_weights_are_read_and_a_missing_one_is_refused():
    text = "cint 0 1e-11\n" + "".join(f"trim_weight {bit} {weight:.6e}\n"
                                      for bit, weight in enumerate([5e-9, 1e-8, 2e-8, 4e-8, -8e-8]))
    assert offset_spread.trim_weights(text) == pytest.approx([5e-9, 1e-8, 2e-8, 4e-8, -8e-8])
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.trim_weights(text.replace("trim_weight 3", "trim_weight 5"))
    with pytest.raises(offset_spread.SpreadError):
        offset_spread.trim_current(16, [5e-9] * 5)
