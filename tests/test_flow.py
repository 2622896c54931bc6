import importlib.util
import json

import pytest

from conftest import ROOT

specification = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def timing_output(setup_slow=384.127, hold_slow=0.2991, setup_fast=388.0539, hold_fast=0.1071, extra=()):
    lines = ["OpenROAD 26Q2", "[INFO ODB-0227] LEF file: tech",
             f"timing setup slow {setup_slow:.4f}", f"timing hold slow {hold_slow:.4f}",
             f"timing setup fast {setup_fast:.4f}", f"timing hold fast {hold_fast:.4f}"]
    lines += list(extra)
    lines.append("timing end")
    return "\n".join(lines) + "\n"


def test_the_worst_slack_is_taken_over_both_corners():
    print("parsing a timing report, slow corner worst for setup and fast for hold")
    assert flow.parse_timing(timing_output()) == (pytest.approx(384.127), pytest.approx(0.1071))


def test_the_worst_slack_follows_either_corner():
    print("parsing a timing report with the corners the other way round")
    setup, hold = flow.parse_timing(timing_output(setup_slow=390.0, setup_fast=12.5, hold_slow=0.05, hold_fast=0.4))
    assert (setup, hold) == (pytest.approx(12.5), pytest.approx(0.05))


def test_a_negative_slack_stays_negative():
    print("parsing a timing report with a hold miss")
    assert flow.parse_timing(timing_output(hold_fast=-0.0312))[1] == pytest.approx(-0.0312)


@pytest.mark.parametrize("text", [
    timing_output().replace("timing hold fast 0.1071\n", ""),
    timing_output().replace("timing setup slow 384.1270", "timing setup slow n/a"),
    timing_output().replace("timing end\n", ""),
    timing_output(extra=["Warning: There are 3 unconstrained endpoints."]),
    "",
])
def test_an_incomplete_timing_report_fails(text):
    print("parsing an incomplete timing report")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def write_route_metrics(folder, **metrics):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "5_2_route.json").write_text(json.dumps(metrics))


def test_violations_add_routing_and_antenna_counts(tmp_path, monkeypatch):
    print("counting routing and antenna violations")
    monkeypatch.setattr(flow, "LOGS", tmp_path)
    write_route_metrics(tmp_path, detailedroute__route__drc_errors=3, detailedroute__antenna__violating__nets=2)
    assert flow.violations() == 5


@pytest.mark.parametrize("metrics", [{"detailedroute__route__drc_errors": 0}, None])
def test_missing_route_metrics_fail(tmp_path, monkeypatch, metrics):
    print("counting violations without route metrics")
    monkeypatch.setattr(flow, "LOGS", tmp_path)
    if metrics is not None:
        write_route_metrics(tmp_path, **metrics)
    with pytest.raises(flow.FlowError):
        flow.violations()


def test_a_missing_flow_home_fails(monkeypatch, tmp_path):
    print("looking for the flow in an empty folder")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.flow_home()
