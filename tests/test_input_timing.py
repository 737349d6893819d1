# =============================================================================
# test_input_timing.py  Known-answer tests of the pin timing searches
# =============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "input_timing.py"

_spec = importlib.util.spec_from_file_location("input_timing", SCRIPT)
timing = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(timing)

VDD = 1.2


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def ramp(time, at, rising, width=0.08):
    """A 0 to VDD (or VDD to 0) edge centred on at."""
    level = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


def quiet_waves(time):
    waves = {"time": time}
    for node in timing.SAVED:
        waves[node] = np.zeros_like(time)
    waves["vdd"] = np.full_like(time, VDD)
    return waves


def write_cycle(clock=3, din=1, wden_rise=0.9, wden_fall=5.2, dip=None):
    """CLK rising at its edge, wden up from wden_rise to wden_fall after it,
    and every din at din, with an optional dip (start, stop) on din3."""
    time = np.arange(0, 160, 0.005)
    waves = quiet_waves(time)
    edge = timing.edge_time(clock)
    waves["clk"] = ramp(time, edge, True) * (time < edge + 2.5) + \
        ramp(time, edge + 5, False) * (time >= edge + 2.5)
    waves["wden"] = np.minimum(ramp(time, edge + wden_rise, True),
                               ramp(time, edge + wden_fall, False))
    for bit in range(8):
        waves[f"din{bit}"] = np.full_like(time, VDD * din)
    if dip is not None:
        inside = (time >= edge + dip[0]) & (time <= edge + dip[1])
        waves["din3"][inside] = VDD * (1 - din)
    return waves


# -----------------------------------------------------------------------------
# Crossings and offsets
# -----------------------------------------------------------------------------

def test_crossing_of_a_ramp_at_its_middle():
    time = np.linspace(0, 2, 201)
    values = np.clip(time - 0.5, 0, 1)
    assert timing.crossings(time, values, 0.5, True) == pytest.approx([1.0])
    assert timing.crossings(time, values, 0.5, False).size == 0


def test_falling_crossing_is_not_taken_for_a_rising_one():
    time = np.linspace(0, 2, 201)
    values = np.clip(1.5 - time, 0, 1)
    assert timing.crossings(time, values, 0.25, False) == pytest.approx([1.25])
    assert timing.crossings(time, values, 0.25, True).size == 0


@pytest.mark.parametrize("kind, move, expected", [
    ("setup", -0.20, 0.20),
    ("setup", 0.10, -0.10),
    ("hold", 0.10, 0.10),
    ("hold", -0.30, -0.30),
])
def test_pin_offset_sign_follows_the_kind(kind, move, expected):
    test = timing.Test("x", "en", kind, "rise", 3, "write", 1)
    time = np.arange(0, 60, 0.002)
    waves = quiet_waves(time)
    edge = timing.edge_time(3)
    waves["clk"] = ramp(time, edge, True)
    waves["en"] = ramp(time, edge + move, True)
    assert timing.pin_offset(waves, test, edge + move) == pytest.approx(expected, abs=0.003)


def test_pin_offset_of_a_bus_is_its_latest_bit():
    test = timing.Test("x", "a", "hold", "fall", 3, "write", 1)
    time = np.arange(0, 60, 0.002)
    waves = quiet_waves(time)
    edge = timing.edge_time(3)
    waves["clk"] = ramp(time, edge, True)
    for bit, pin in enumerate(timing.ADDRESS):
        waves[pin] = ramp(time, edge + 0.1 + 0.01 * bit, False)
    assert timing.pin_offset(waves, test, edge + 0.1) == pytest.approx(0.14, abs=0.003)


def test_pin_that_does_not_move_fails():
    test = timing.Test("x", "we", "setup", "fall", 3, "read", 0)
    time = np.arange(0, 60, 0.002)
    waves = quiet_waves(time)
    waves["clk"] = ramp(time, timing.edge_time(3), True)
    with pytest.raises(timing.BenchError, match="does not move"):
        timing.pin_offset(waves, test, timing.edge_time(3) - 0.2)


# -----------------------------------------------------------------------------
# Judging a cycle
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("din", [0, 1])
def test_data_held_through_the_write(din):
    assert timing.data_held(write_cycle(din=din), 3, din)
    assert not timing.data_held(write_cycle(din=din), 3, 1 - din)


def test_data_that_moves_while_wden_is_up_fails():
    assert not timing.data_held(write_cycle(dip=(2.0, 2.3)), 3, 1)


def test_data_that_moves_after_wden_falls_passes():
    assert timing.data_held(write_cycle(dip=(5.6, 6.0)), 3, 1)


def test_write_with_no_wden_fails():
    waves = write_cycle()
    waves["wden"] = np.zeros_like(waves["time"])
    assert not timing.data_held(waves, 3, 1)


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-0.312, 0.0, 0.123, 0.701])
def test_bisection_finds_a_known_threshold(threshold):
    search = timing.Search(-0.5, 0.78)
    while not search.done():
        point = search.middle()
        search.update(point >= threshold, point + 0.001)
    assert search.low < threshold <= search.high
    assert search.high - threshold <= timing.RESOLUTION
    assert search.measured == pytest.approx(search.high + 0.001)
    assert search.unchecked() is None


@pytest.mark.parametrize("low, high", [(-0.3, 0.98), (-0.5, 0.78)])
@pytest.mark.parametrize("passed", [True, False])
def test_search_to_ten_picoseconds_takes_seven_steps(low, high, passed):
    search = timing.Search(low, high)
    steps = 0
    while not search.done():
        search.update(passed, search.middle())
        steps += 1
    assert steps == 7


def test_search_that_passes_everywhere_does_not_bracket():
    search = timing.Search(-0.5, 0.78)
    while not search.done():
        search.update(True, search.middle())
    assert search.unchecked() == -0.5
    with pytest.raises(timing.BenchError, match="no bracket"):
        search.check_end(-0.5, True, -0.5)


def test_search_that_fails_everywhere_does_not_bracket():
    search = timing.Search(-0.5, 0.78)
    while not search.done():
        search.update(False, search.middle())
    assert search.unchecked() == 0.78
    with pytest.raises(timing.BenchError, match="no bracket"):
        search.check_end(0.78, False, 0.78)


def fake_simulation(thresholds):
    def simulate(folder, header, netlist, offsets, run):
        return {name: (offsets[name] >= thresholds[name], offsets[name] + 0.002)
                for name in offsets}
    return simulate


def test_characterise_gives_each_threshold_and_the_worst(monkeypatch):
    thresholds = {test.name: 0.01 * index - 0.05 for index, test in enumerate(timing.TESTS)}
    monkeypatch.setattr(timing, "simulate", fake_simulation(thresholds))
    figures = timing.characterise(None, None, None)
    for name, threshold in thresholds.items():
        group, kind, edge = name.split("_")
        assert figures[f"{kind}_{group}_{edge}_ns"] - 0.002 == pytest.approx(
            threshold, abs=timing.RESOLUTION)
    assert figures["setup_ns"] == max(figures[f"setup_{group}_ns"] for group in timing.INPUTS)
    assert figures["hold_ns"] == figures["hold_we_ns"]


def test_characterise_stops_on_a_search_out_of_range(monkeypatch):
    thresholds = {test.name: 0.0 for test in timing.TESTS}
    thresholds["d_hold_rise"] = 1.5
    monkeypatch.setattr(timing, "simulate", fake_simulation(thresholds))
    with pytest.raises(timing.BenchError, match="d_hold_rise: no bracket"):
        timing.characterise(None, None, None)


@pytest.mark.parametrize("rise, fall", [(0.07, 0.02), (0.02, 0.07)])
def test_worst_edge_in_both_orders(rise, fall):
    figures = {"hold_d_rise_ns": rise, "hold_d_fall_ns": fall}
    assert timing.worst(figures, ["hold_d_rise_ns", "hold_d_fall_ns"]) == 0.07


def test_worst_of_a_missing_or_garbled_figure_fails():
    with pytest.raises(timing.BenchError, match="no figure"):
        timing.worst({"hold_d_rise_ns": 0.1}, ["hold_d_rise_ns", "hold_d_fall_ns"])
    with pytest.raises(timing.BenchError, match="not a number"):
        timing.worst({"a": 0.1, "b": float("nan")}, ["a", "b"])


# -----------------------------------------------------------------------------
# Stimulus and inputs
# -----------------------------------------------------------------------------

def test_schedule_moves_each_pin_at_its_offset():
    offsets = {test.name: 0.2 for test in timing.TESTS}
    _, moves = timing.schedule(offsets)
    assert (timing.edge_time(3) - 0.2, 1) in moves["d5"]
    assert (timing.edge_time(4) + 0.2, 0) in moves["a2"]
    assert (timing.edge_time(13) + 0.2, 1) in moves["we"]
    assert (timing.edge_time(10) - 0.2, 0) in moves["en"]


def test_enable_test_starts_from_a_written_zero():
    # The latches must stay open with D low after the last data test, so
    # the enable's first write of 0xff is judged from din at 0.
    offsets = {test.name: 0.2 for test in timing.TESTS}
    _, moves = timing.schedule(offsets)
    en_fall = (timing.edge_time(6) + timing.LATE_SETTLE, 0)
    d_rise = (timing.edge_time(6) + timing.LATE_SETTLE + 1, 1)
    assert en_fall in moves["en"]
    assert d_rise in moves["d0"]
    assert timing.edge_time(6) + 5 < en_fall[0] - 2


def test_schedule_refuses_moves_that_run_together():
    offsets = {test.name: 0.0 for test in timing.TESTS}
    offsets["en_setup_fall"] = -5.95
    with pytest.raises(timing.BenchError, match="closer than two edges"):
        timing.schedule(offsets)


def test_pwl_centres_each_edge_on_its_time():
    assert timing.pwl(0, [(2.0, 1), (3.0, 1), (5.0, 0)]) == (
        "0 {0*vdd} 1.9600n {0*vdd} 2.0400n {1*vdd} 4.9600n {1*vdd} 5.0400n {0*vdd}")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(timing.BenchError):
        timing.read_waves(tmp_path / "waves.dat")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 oops\n")
    with pytest.raises(timing.BenchError):
        timing.read_waves(path)


def test_waveform_file_without_a_saved_node_fails(tmp_path):
    path = tmp_path / "waves.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n2e-9 1.2\n")
    with pytest.raises(timing.BenchError, match="no column"):
        timing.read_waves(path)


def test_waveform_file_reads_in_ns(tmp_path):
    path = tmp_path / "waves.dat"
    names = ["time"] + [f"v({node})" for node in timing.SAVED]
    rows = [[0.0] + [0.0] * len(timing.SAVED), [2e-9] + [1.2] * len(timing.SAVED)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows))
    waves = timing.read_waves(path)
    assert waves["time"][-1] == pytest.approx(2.0)
    assert waves["din7"][-1] == pytest.approx(1.2)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
