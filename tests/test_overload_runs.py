import re

import pytest

import checkpoint
import linearity_runs
import modulator
import overload
import overload_runs

STEP_JOB = next(job for job in overload.jobs() if job.name == "step_ss_cold")
POWERUP_JOB = next(job for job in overload.jobs() if job.name == "powerup_ss_cold")


@pytest.fixture
def context(tmp_path, monkeypatch):
    monkeypatch.setattr(overload_runs, "RECORD", tmp_path / "runs")
    monkeypatch.setattr(overload_runs, "FOLDER", tmp_path / "build")
    (tmp_path / "runs").mkdir()
    body = modulator.deck_body("benches/overload.sp")
    tclk, release = checkpoint.deck_timing(body)
    return {"body": body, "header_file": tmp_path / "header.spice", "netlist_file": tmp_path / "cells.spice",
            "points": 999999, "tclk": tclk, "release": release, "vdd": 1.08, "header": "h", "netlist": "n",
            "nodes": ["xdut.vop", "xdut.von", "inp"]}


def parameters(deck, name):
    return re.findall(rf"(?m)^\.param {name}=(\S+)$", deck.read_text())


def test_the_first_segment_runs_the_deck_from_power_up_to_the_eighth_edge_with_every_node_saved(context):
    run = overload_runs.Run(STEP_JOB, context)
    deck, number, start, index = run.next_deck()
    text = deck.read_text()
    assert (number, start, index) == (1, 0.0, 8)
    assert ".tran 0.5n {segment_stop-segment_start} 0 {tmax}" in text and "write segment.raw" in text
    assert ".save v(inp)" in text
    assert parameters(deck, "segment_start") == ["0.0"]
    stop = float(parameters(deck, "segment_stop")[0])
    assert stop == pytest.approx(checkpoint.segment_stop(8, context["tclk"], context["release"]))
    assert parameters(deck, "overdrive") == ["0.3"] and parameters(deck, "step_after") == ["14"]
    assert "Vdd vdd 0 pwl(0 0 {ramp} {vdd})" in text
    assert deck.parent == overload_runs.FOLDER / "step_ss_cold" / "segment01"


def segment_row(number, start_us, stop_us, status="finished"):
    return {"segment": number, "start_us": start_us, "cpu_s": "10", "wall_s": "12", "tmax": "8n",
            "date": "2026-12-26", "netlist": "n", "header": "h", "stop_us": stop_us, "status": status}


@pytest.mark.parametrize("job, stepped", [(STEP_JOB, True), (POWERUP_JOB, False)])
def test_a_later_segment_goes_on_from_the_checkpoint_with_the_input_in_step(context, job, stepped):
    start = 5.2e-6
    linearity_runs.append_segment(overload_runs.RECORD / f"{job.name}.segments", segment_row(1, "0.000000", "5.200000"),
                                  ["test"])
    checkpoint.write_checkpoint(overload_runs.RECORD / f"{job.name}.checkpoint", start,
                                {"xdut.vop": 0.61, "xdut.von": 0.59, "inp": 0.35}, ["netlist: n", "header: h"])
    run = overload_runs.Run(job, context)
    deck, number, found, index = run.next_deck()
    text = deck.read_text()
    assert (number, found, index) == (2, start, 16)
    assert parameters(deck, "segment_start") == [repr(start)]
    assert "Vdd vdd 0 {vdd}" in text and "Vrst rstsrc 0 {vdd}" in text and "Icref 0 cref 0" in text
    assert ".ic v(inp)=3.500000000000e-01 v(xdut.vod)" not in text
    assert "v(xdut.vop)=6.100000000000e-01" in text
    iin = next(line for line in text.splitlines() if line.startswith("Iin "))
    if stepped:
        assert iin.startswith("Iin inn inp pwl(0 {(level+overdrive)*1.625u}") and "{level*1.625u}" in iin
    else:
        assert iin == "Iin inn inp {level*1.625u}"


def test_a_checkpoint_of_another_circuit_voids_the_run(context):
    linearity_runs.append_segment(overload_runs.RECORD / "step_ss_cold.segments", segment_row(1, "0.000000", "5.2"),
                                  ["test"])
    run = overload_runs.Run(STEP_JOB, context | {"netlist": "other"})
    assert run.rows == [] and not (overload_runs.RECORD / "step_ss_cold.segments").exists()


def test_a_run_not_complete_is_recorded_as_where_it_stands(context):
    assert overload_runs.recorded(STEP_JOB) is None
    path = overload_runs.RECORD / "step_ss_cold.segments"
    linearity_runs.append_segment(path, segment_row(1, "0.000000", "5.200000"), ["test"])
    linearity_runs.append_segment(path, segment_row(2, "5.200000", "", "stopped") | {"reason": "x"}, [])
    found = overload_runs.recorded(STEP_JOB)
    assert found["failure"] == ("in segments: 1 segments to 5.2000 us, the last try stopped, going on from "
                                "runs/overload/step_ss_cold.checkpoint")
    assert found["cpu_s"] == 20 and found["netlist"] == "n"


def test_a_complete_run_without_its_table_fails(context):
    path = overload_runs.RECORD / "step_ss_cold.segments"
    linearity_runs.append_segment(path, segment_row(1, "0.000000", "23.000000", "complete"), ["test"])
    assert "step_ss_cold.samples" in overload_runs.recorded(STEP_JOB)["failure"]
