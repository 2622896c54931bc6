import pytest

import codes
import trim_sample

PROBES = {"vbu": 0.725263, "vbuc": 0.526327, "vbt": 0.872656, "vbn": 0.287345, "vbp": 0.762981, "vcmi": 0.350597}


def test_decks_that_agree_on_the_bias_nodes_pass_with_their_largest_difference():
    other = PROBES | {"vbu": PROBES["vbu"] + 20e-6, "vbt": PROBES["vbt"] - 30e-6}
    assert trim_sample.compare_probes(PROBES, other) == pytest.approx(30e-6)
    assert trim_sample.compare_probes(other, PROBES) == pytest.approx(30e-6)


@pytest.mark.parametrize("name, shift", [("vbu", 2e-3), ("vbt", -60e-6), ("vcmi", 1e-3)])
def test_decks_that_drew_another_sample_fail(name, shift):
    with pytest.raises(codes.MeasureError, match=f"at {name}"):
        trim_sample.compare_probes(PROBES, PROBES | {name: PROBES[name] + shift})
    with pytest.raises(codes.MeasureError, match=f"at {name}"):
        trim_sample.compare_probes(PROBES | {name: PROBES[name] + shift}, PROBES)


def test_the_probes_are_read_from_the_log_and_a_missing_or_repeated_one_fails():
    log = "".join(f"probe_{name} = {value:.10e}\n" for name, value in PROBES.items())
    assert trim_sample.read_probes(log, "offset") == pytest.approx(PROBES)
    with pytest.raises(codes.MeasureError, match="0 values of probe_vbu"):
        trim_sample.read_probes(log.replace("probe_vbu", "probe_x"), "offset")
    with pytest.raises(codes.MeasureError, match="2 values of probe_vcmi"):
        trim_sample.read_probes(log + "probe_vcmi = 0.35\n", "offset")
