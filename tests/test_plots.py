"""Datasheet plot inputs"""

import numpy as np
import pytest

import plots

GM_RING = ("f_m200m = 1e5\nictl_ua_m200m = 0.3\nf_m100m = 2e5\nictl_ua_m100m = 0.6\nf_m25m = 3e5\n"
           "ictl_ua_m25m = 0.9\nf_zero = 4e5\nictl_ua_zero = 1.2\nf_p25m = 5e5\nictl_ua_p25m = 1.5\n"
           "f_p100m = 6e5\nictl_ua_p100m = 1.8\nf_p200m = 7e5\nictl_ua_p200m = 2.1\nf_max = 8e5\n"
           "ictl_ua_max = 2.4\nf_balanced = 4e5\n")


def test_ring_curve_pairs_each_point():
    current, frequency = plots.ring_curve(GM_RING)
    assert np.allclose(current, [0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4])
    assert np.allclose(frequency, [1e5, 2e5, 3e5, 4e5, 5e5, 6e5, 7e5, 8e5])


def test_ring_curve_signoff_summary_line():
    line = "gm_ring tt: " + ", ".join(part.replace(" = ", "=") for part in GM_RING.strip().split("\n"))
    current, frequency = plots.ring_curve(line)
    assert frequency[3] == 4e5 and current[-1] == 2.4


def test_ring_curve_missing_point_fails():
    with pytest.raises(plots.PlotError):
        plots.ring_curve(GM_RING.replace("f_max = 8e5\n", ""))


RECORD = ("netlist hashes: 0123abcd\n## level+0.4: complete\n  figures: level=+0.40 code_plain=9.10 "
          "code_correction=+0.001 code_mean=9.1010 late_changes=0\n## level-0.4: complete\n  figures: level=-0.40 "
          "code_plain=3.9 code_correction=-0.002 code_mean=3.8990 late_changes=0\n  figures: level=+0.00 "
          "code_plain=6.5 code_correction=+0.0 code_mean=6.5000 late_changes=0\n")


def test_linearity_points_pair_each_level_with_its_corrected_mean_in_order():
    levels, means = plots.linearity_points(RECORD)
    assert list(levels) == [-0.4, 0.0, 0.4]
    assert list(means) == [3.899, 6.5, 9.101]


def test_linearity_points_need_three_levels():
    with pytest.raises(plots.PlotError):
        plots.linearity_points(RECORD.split("## level-0.4")[0])


def test_linearity_points_refuse_a_level_twice():
    with pytest.raises(plots.PlotError):
        plots.linearity_points(RECORD + "  figures: level=+0.40 code_plain=9 code_correction=0 code_mean=9.2\n")


def test_the_linearity_plot_is_written(tmp_path):
    (tmp_path / "linearity.txt").write_text(RECORD)
    plots.plot_linearity(tmp_path / "linearity.txt", tmp_path / "curve.png")
    assert (tmp_path / "curve.png").stat().st_size > 1000
