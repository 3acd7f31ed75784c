import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "clock_stop"
VDD = 1.2

spec = importlib.util.spec_from_file_location("clock_stop", ROOT / "benches" / "clock_stop.py")
clock_stop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_stop)

# The case: a 1 GHz clock sent from 1 to 15.5 ns and again from 40 ns, the far clock 0.8 ns behind it
# with 450 ps high and 550 ps low, but for a 700 ps high and a 300 ps low on the first cycle after
# the restart.


@pytest.fixture
def waves():
    """The case on a 5 ps grid, so that tests can move edges by writing ranges."""
    case = clock_stop.read_waves(CASE / "clock_stop.dat")
    time = np.arange(0, case["time"][-1], 5e-12)
    return {"time": time, **{name: np.interp(time, case["time"], case[name])
                             for name in (clock_stop.SENT, clock_stop.FAR)}}


def analyse(waves):
    return clock_stop.analyse(waves["time"], waves[clock_stop.SENT], waves[clock_stop.FAR], VDD / 2)


def hold(waves, start_ns, stop_ns, level, name=clock_stop.FAR):
    inside = (waves["time"] > start_ns * 1e-9) & (waves["time"] < stop_ns * 1e-9)
    waves[name][inside] = level * VDD


def run(folder, capsys, vdd=VDD):
    code = clock_stop.main(["clock_stop.py", str(folder)] + ([] if vdd is None else [str(vdd)]))
    return code, capsys.readouterr().out


# KNOWN ANSWER

def test_figures_of_the_case(capsys):
    code, out = run(CASE, capsys)
    assert code == 0
    printed = dict(line.split(" = ") for line in out.splitlines())
    expected = {"pause_ns": 24.5, "latency_ps": 800, "pause_edges": 0, "restart_cycles": 19,
                "restart_missing": 0, "stop_high_ps": 450, "stop_low_ps": 550, "start_high_ps": 450,
                "start_low_ps": 300, "shortest_pulse_ps": 300}
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=0.5), name


def test_the_grid_keeps_the_answer(waves):
    figures = analyse(waves)
    assert figures["shortest_pulse_ps"] == pytest.approx(300, abs=1)
    assert figures["stop_high_ps"] == pytest.approx(450, abs=1)


# WORST OF EACH WINDOW, IN BOTH ORDERS

def test_a_short_pulse_before_the_stop_is_the_shortest(waves):
    hold(waves, 12.0, 12.3, 0)                # the high pulse from 11.8 ns ends at 12.0 ns
    figures = analyse(waves)
    assert figures["stop_high_ps"] == pytest.approx(200, abs=6)
    assert figures["start_low_ps"] == pytest.approx(300, abs=1)
    assert figures["shortest_pulse_ps"] == pytest.approx(200, abs=6)


def test_a_short_pulse_after_the_restart_is_the_shortest(waves):
    hold(waves, 44.05, 44.3, 0)               # the high pulse from 43.8 ns ends at 44.05 ns
    figures = analyse(waves)
    assert figures["start_high_ps"] == pytest.approx(250, abs=6)
    assert figures["stop_high_ps"] == pytest.approx(450, abs=1)
    assert figures["shortest_pulse_ps"] == pytest.approx(250, abs=6)


def test_a_short_low_pulse_before_the_stop(waves):
    hold(waves, 12.0, 12.75, 1)               # the low pulse before the rise at 12.8 ns starts at 12.75 ns
    figures = analyse(waves)
    assert figures["stop_low_ps"] == pytest.approx(50, abs=6)
    assert figures["start_low_ps"] == pytest.approx(300, abs=1)
    assert figures["shortest_pulse_ps"] == pytest.approx(50, abs=6)


# EDGES IN THE PAUSE AND LOST CYCLES

def test_a_glitch_in_the_pause_counts_two_edges(waves):
    hold(waves, 30.0, 30.3, 1)
    assert analyse(waves)["pause_edges"] == 2


def test_a_glitch_inside_the_settling_after_the_stop_fails(waves):
    # 0.25 ns after the far clock's last edge, where the pause is not counted yet, it breaks the
    # pairing of the last edges before the stop
    hold(waves, 16.5, 16.6, 1)
    with pytest.raises(clock_stop.StopError):
        analyse(waves)


def test_a_lost_cycle_after_the_restart(waves):
    hold(waves, 45.5, 46.9, 0)                # the pulse from 45.8 ns is gone
    assert analyse(waves)["restart_missing"] == 1


def test_a_doubled_edge_after_the_restart_is_negative(waves):
    hold(waves, 46.4, 46.6, 1)                # a second pulse inside a low phase
    assert analyse(waves)["restart_missing"] == -1


# INPUTS THAT MUST FAIL

def test_swapped_columns_fail(waves):
    waves[clock_stop.SENT], waves[clock_stop.FAR] = waves[clock_stop.FAR], waves[clock_stop.SENT]
    with pytest.raises(clock_stop.StopError):
        analyse(waves)


def test_a_clock_that_never_pauses_fails(waves):
    for start in np.arange(16.0, 40.0, 1.0):
        hold(waves, start, start + 0.5, 1, clock_stop.SENT)
    with pytest.raises(clock_stop.StopError):
        analyse(waves)


def test_a_far_clock_that_stays_low_fails(waves):
    waves[clock_stop.FAR][:] = 0
    with pytest.raises(clock_stop.StopError):
        analyse(waves)


def test_a_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path, capsys)[0] == 1


def test_a_missing_vector_fails(tmp_path, capsys):
    text = (CASE / "clock_stop.dat").read_text().replace("v(ck)", "v(cmos)", 1)
    (tmp_path / "clock_stop.dat").write_text(text)
    assert run(tmp_path, capsys)[0] == 1


def test_a_garbled_file_fails(tmp_path, capsys):
    lines = (CASE / "clock_stop.dat").read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:2])
    (tmp_path / "clock_stop.dat").write_text("\n".join(lines) + "\n")
    assert run(tmp_path, capsys)[0] == 1


def test_a_cut_file_fails(tmp_path, capsys):
    lines = (CASE / "clock_stop.dat").read_text().splitlines()
    (tmp_path / "clock_stop.dat").write_text("\n".join(lines[:60]) + "\n")
    assert run(tmp_path, capsys)[0] == 1


def test_no_supply_fails(tmp_path, capsys, monkeypatch):
    shutil.copy(CASE / "clock_stop.dat", tmp_path / "clock_stop.dat")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert run(tmp_path, capsys, vdd=None)[0] == 1
