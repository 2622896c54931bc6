import linearity_runs


def test_the_records_of_another_circuit_are_void_with_their_sampled_table(tmp_path, monkeypatch):
    print("a level recorded on netlist old, started again on netlist new: segments, checkpoint and table all go")
    monkeypatch.setattr(linearity_runs, "RECORD", tmp_path)
    name = linearity_runs.level_name(-0.4)
    linearity_runs.append_segment(tmp_path / f"{name}.segments",
                                  {"segment": 1, "netlist": "old", "header": "h", "status": "finished"}, ["old"])
    for suffix in ("checkpoint", "samples"):
        (tmp_path / f"{name}.{suffix}").write_text("of the old circuit\n")
    level = linearity_runs.Level(-0.4, {"netlist": "new", "header": "h"})
    assert level.rows == [] and not level.done
    assert sorted(path.name for path in tmp_path.iterdir()) == []


def test_the_records_of_the_same_circuit_are_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity_runs, "RECORD", tmp_path)
    name = linearity_runs.level_name(0.2)
    linearity_runs.append_segment(tmp_path / f"{name}.segments",
                                  {"segment": 1, "netlist": "new", "header": "h", "status": "finished"}, ["new"])
    (tmp_path / f"{name}.samples").write_text("of this circuit\n")
    level = linearity_runs.Level(0.2, {"netlist": "new", "header": "h"})
    assert len(level.rows) == 1
    assert (tmp_path / f"{name}.samples").read_text() == "of this circuit\n"
