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
