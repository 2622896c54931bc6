import numpy as np
import pytest

import checkpoint
import modulator

PERIOD = 488.28125e-9
VDD = 1.2


def pulse(time, low, high, delay, rise, fall, width, period):
    """ngspice's PULSE source, for the times given."""
    position = np.where(time < delay, -1.0, (time - delay) % period)
    value = np.full_like(time, low)
    value = np.where((position >= 0) & (position < rise), low + (high - low) * position / rise, value)
    value = np.where((position >= rise) & (position < rise + width), high, value)
    down = position - rise - width
    value = np.where((down >= 0) & (down < fall), high + (low - high) * down / fall, value)
    return value


def original(time):
    return pulse(time, 0, VDD, PERIOD / 2, 200e-12, 200e-12, PERIOD / 2 - 200e-12, PERIOD)


def continued(start, time):
    words = checkpoint.clock_source(start, PERIOD, "1.2").split("(")[1].rstrip(")").split()
    low, high, delay = float(words[0]), float(words[1]), float(words[2])
    return pulse(time, low, high, delay, 200e-12, 200e-12, PERIOD / 2 - 200e-12, PERIOD)


@pytest.mark.parametrize("fraction", [0.1, 0.3, 0.62, 0.95])
def test_the_continued_clock_keeps_the_phase(fraction):
    start = 20 * PERIOD + fraction * PERIOD
    time = np.linspace(0, 3 * PERIOD, 30001)
    assert np.max(np.abs(continued(start, time) - original(start + time))) < 1e-6


@pytest.mark.parametrize("fraction", [0.0001, 0.5001])
def test_a_checkpoint_on_a_clock_edge_is_refused(fraction):
    with pytest.raises(checkpoint.CheckpointError, match="clock edge"):
        checkpoint.clock_source(7 * PERIOD + fraction * PERIOD, PERIOD)


def test_spice_numbers():
    assert checkpoint.spice_number("488.28125n") == pytest.approx(PERIOD)
    assert checkpoint.spice_number("1u") == pytest.approx(1e-6)
    assert checkpoint.spice_number("2.5") == 2.5
    with pytest.raises(checkpoint.CheckpointError):
        checkpoint.spice_number("{tclk}")


def test_the_deck_timing_and_the_edges():
    body = modulator.deck_body("benches/transfer.sp")
    tclk, release = checkpoint.deck_timing(body)
    assert (tclk, release) == (pytest.approx(PERIOD), pytest.approx(1e-6))
    # release at 2.048 periods; the first rising edge after it starts at 2.5 periods
    assert checkpoint.rising_edge(0, tclk, release) == pytest.approx(2.5 * PERIOD)
    assert checkpoint.rising_edge(8, tclk, release) == pytest.approx(10.5 * PERIOD)
    assert checkpoint.segment_stop(8, tclk, release) == pytest.approx(11.22 * PERIOD)


def test_a_setting_added_after_the_deck_wins():
    body = modulator.deck_body("benches/startup.sp") + [".param vdd=1.2", ".param release=2u"]
    assert checkpoint.deck_timing(body)[1] == pytest.approx(2e-6)
    with pytest.raises(checkpoint.CheckpointError):
        checkpoint.deck_timing([line for line in body if "release=" not in line])


def test_the_continuation_changes_the_sources_and_the_initial_state():
    body = modulator.deck_body("benches/transfer.sp")
    lines = checkpoint.continuation_body(body, 10.3 * PERIOD, {"xdut.vop": 0.61, "inp": 0.35}, PERIOD)
    text = "\n".join(lines)
    assert "Vrst rstsrc 0 {vdd}" in lines and "Icref 0 cref 0" in lines
    assert "Iin inn inp {level*1.625u+offset/2}" in lines
    assert ".ic v(inp)=3.500000000000e-01 v(xdut.vop)=6.100000000000e-01" in lines
    assert "xring.s0)=0" not in text and "pwl(0 0 {release}" not in text
    assert [line for line in lines if line.startswith("Vclk")] == [checkpoint.clock_source(10.3 * PERIOD, PERIOD)]


def test_a_deck_without_its_reset_source_is_refused():
    body = [line for line in modulator.deck_body("benches/transfer.sp") if not line.startswith("Vrst")]
    with pytest.raises(checkpoint.CheckpointError, match="'Vrst '"):
        checkpoint.continuation_body(body, 10.3 * PERIOD, {"inp": 0.35}, PERIOD)


def test_the_saving_body_saves_every_node_once_and_writes_the_whole_plot():
    body = modulator.deck_body("benches/transfer.sp")
    lines = checkpoint.saving_body(body, ["clk", "xdut.xring.s3", "inp"])
    saved = " ".join(line for line in lines if line.startswith(".save"))
    assert saved.count("v(clk)") == 1 and "v(xdut.xring.s3)" in saved and "v(inp)" in saved
    assert "write segment.raw" in lines and not any(line.startswith("write transfer.raw") for line in lines)


def ring_vectors(best, second=None, count=101):
    """13 ring nodes that sit at mid-supply except at one time point, where all are near a rail."""
    time = np.linspace(0, PERIOD, count)
    vectors = {"time": time}
    for index in range(13):
        wave = np.full(count, VDD / 2 + 0.01)
        wave[best] = VDD * 0.97 if index % 2 else VDD * 0.02
        wave[best + 3 if second is None else second] = VDD * 0.9
        vectors[f"v(xdut.xring.s{index})"] = wave
    vectors["v(xdut.vop)"] = np.full(count, VDD / 2)
    return vectors


@pytest.mark.parametrize("best", [12, 36, 58, 66])
def test_the_quietest_instant_inside_the_windows_is_chosen(best):
    vectors = ring_vectors(best)
    assert checkpoint.quiet_index(vectors["time"], vectors, 0.0, PERIOD, VDD) == best


def test_a_quiet_instant_outside_the_windows_is_not_chosen():
    # 0.46 of a period lies between the windows, 0.62 inside the second
    vectors = ring_vectors(46, second=62)
    assert checkpoint.quiet_index(vectors["time"], vectors, 0.0, PERIOD, VDD) == 62


def test_too_few_ring_nodes_are_refused():
    vectors = ring_vectors(20)
    del vectors["v(xdut.xring.s4)"]
    with pytest.raises(checkpoint.CheckpointError, match="12 ring"):
        checkpoint.quiet_index(vectors["time"], vectors, 0.0, PERIOD, VDD)


def test_node_names_leave_out_internal_and_driven_nodes():
    vectors = {"time": [], "v(inp)": [], "v(vdd)": [], "v(clksrc)": [], "v(n.xdut.xm1.nsg13_lv_nmos#gp)": [],
               "i(vdd)": [], "v(xdut.xring.s0)": []}
    assert checkpoint.node_names(vectors) == ["inp", "xdut.xring.s0"]


def test_a_checkpoint_reads_back_exactly(tmp_path):
    voltages = {"inp": 0.3512345678901234, "xdut.vop": 0.6 + 1e-13}
    checkpoint.write_checkpoint(tmp_path / "a", 5.123456789e-6, voltages, ["netlist: 0123abcd", "level: +0.4"])
    start, found, comments = checkpoint.read_checkpoint(tmp_path / "a")
    assert start == 5.123456789e-6 and found == voltages
    assert comments == {"netlist": "0123abcd", "level": "+0.4"}


@pytest.mark.parametrize("text", ["time 1e-6\ninp\n", "time 1e-6\ninp 0.3 0.4\n", "inp 0.3\n", "time 1e-6\n",
                                  "time 1e-6\ninp nan\n", "time 1e-6\ninp x\n", ""])
def test_a_garbled_checkpoint_is_refused(tmp_path, text):
    (tmp_path / "a").write_text(text)
    with pytest.raises(checkpoint.CheckpointError):
        checkpoint.read_checkpoint(tmp_path / "a")
