import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("slicer_residual", ROOT / "benches" / "slicer_residual.py")
slicer_residual = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer_residual)

VDD = 1.2
GRID_PS = 2.0
STOP_PS = 40000.0
# With the pass window exactly 11 steps wide, every run has odd length, so an ideal line leaves at
# most half a step.
FINE = 236 / 11


# A TOY LINE
# An edge launched at t passes node k at t + 50 + 60 k, and each unit whose gates moved before the
# edge reached the unit's first node adds one step from the unit's second node on. The edge leaves
# on cko and ckob 100 ps after n16. Each slicer resets from 150 ps before its edge and samples 30 ps
# after it, and k1 moves 20 ps after ckob. Unit c switches 150 ps after the falling edge of cycle
# c + 1 has passed its second node, so cycle c + 2 is the first one under code c.

def square(time, rising, falling):
    """A rail-to-rail signal that crosses mid-rail at the given rising and falling times, 20 ps edges."""
    events = sorted([(moment, 1) for moment in rising] + [(moment, 0) for moment in falling])
    level = np.zeros_like(time)
    state = 1 - events[0][1] if events else 0
    level[:] = state * VDD
    for moment, new in events:
        ramp = np.clip((time - moment) / 20.0 + 0.5, 0, 1)
        after = time >= moment - 10
        level[after] = (state + (new - state) * ramp[after]) * VDD
        state = new
    return level


def toy_waves(step=FINE, capture_ps=20.0, sample_ps=30.0, reset_ps=180.0, odd_shift=0.0, dirty=None):
    time = np.arange(0.0, STOP_PS, GRID_PS)
    launches = 100.0 + 1000.0 * np.arange(39)
    switched = {}

    def passage(launch, node, falling):
        moment = launch + (500.0 if falling else 0.0) + (odd_shift if falling else 0.0) + 50
        added = 0.0
        for pair in range(1, 9):
            if 2 * pair > node:
                break
            reached = moment + 60 * (2 * pair - 1) + added
            added += step * sum(1 for unit, at in switched.items()
                                if slicer_residual.unit_nodes(unit)[1] == 2 * pair and at < reached)
        return moment + 60 * node + added

    # unit c switches after the falling edge of cycle c + 1 leaves its second node
    for unit in range(1, 32):
        _, second = slicer_residual.unit_nodes(unit)
        cycle = unit + 1
        switched[unit] = passage(launches[cycle], second, True) + 150
        if dirty == unit:
            switched[unit] -= 200
    waves = {"time": time * 1e-12}
    waves["ck"] = square(time, launches, launches + 500)
    for node in range(17):
        rises = [passage(launch, node, node % 2 == 0) for launch in launches]
        falls = [passage(launch, node, node % 2 == 1) for launch in launches]
        waves[f"xline.n{node}"] = square(time, rises, falls)
    up = np.array([passage(launch, 16, False) + 100 for launch in launches])
    down = np.array([passage(launch, 16, True) + 100 for launch in launches])
    waves["cko"] = square(time, up, down)
    waves["ckob"] = square(time, down, up)
    waves["xeven.ckb"] = square(time, up + sample_ps - reset_ps, up + sample_ps)
    waves["xodd.ckb"] = square(time, down + sample_ps - reset_ps, down + sample_ps)
    waves["k1"] = square(time, up + capture_ps, down + capture_ps)
    for unit in range(1, 32):
        nmos, pmos = slicer_residual.gate_nodes(unit)
        waves[nmos] = square(time, [switched[unit]], [])
        waves[pmos] = square(time, [], [switched[unit]])
    return waves


def toy_table(step=FINE, **options):
    edges = slicer_residual.Edges(toy_waves(step, **options), VDD)
    found, missing = slicer_residual.code_pairs(edges)
    table, lost = slicer_residual.code_table(edges, found)
    return table, missing, lost


def write(folder, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    body = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows[::3])
    (folder / "waves.txt").write_text(header + "\n" + body + "\n")
    (folder / "settings.txt").write_text(f"vdd {VDD}\n")


def run(folder, capsys):
    code = slicer_residual.main(["slicer_residual.py", str(folder)])
    figures = {}
    for text in capsys.readouterr().out.splitlines():
        name, _, value = text.partition(" = ")
        figures[name] = float(value)
    return code, figures


# EDGES

def test_crossings_find_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-12
    value = np.array([0.0, 1.2, 1.2, 0.0])
    assert slicer_residual.crossings(time, value, 0.6, True) == pytest.approx([0.5])
    assert slicer_residual.crossings(time, value, 0.6, False) == pytest.approx([2.5])


def test_next_after_keeps_to_one_step():
    times = np.array([100.0, 900.0, 1900.0])
    assert slicer_residual.next_after(times, 50.0) == 100.0
    assert slicer_residual.next_after(times, 100.0) == 900.0
    assert slicer_residual.next_after(times, 1000.0, limit=800) is None


def test_an_edge_is_followed_through_the_line():
    edges = slicer_residual.Edges(toy_waves(), VDD)
    passage, cko, ckob = edges.follow(5100.0, True)
    assert passage[0] == pytest.approx(5150.0, abs=1)
    assert passage[16] - passage[0] == pytest.approx(960 + FINE * 3, abs=1)
    assert cko - passage[16] == pytest.approx(100.0, abs=1)
    assert ckob == pytest.approx(cko, abs=1)


# CODES

def test_every_code_finds_its_own_cycle():
    table, missing, lost = toy_table()
    assert missing == [] and lost == 0
    even = [table[code]["even"] for code in range(32)]
    odd = [table[code]["odd"] for code in range(32)]
    assert even[0] == pytest.approx(50 + 960 + 100 + 30, abs=1)
    assert np.diff(even) == pytest.approx(FINE, abs=1)
    assert odd == pytest.approx(even, abs=1)


def test_a_step_inside_an_edge_loses_its_code():
    _, missing, _ = toy_table(dirty=9)
    assert 8 in missing


def test_a_unit_that_never_switches_fails():
    waves = toy_waves()
    nmos, _ = slicer_residual.gate_nodes(12)
    waves[nmos] = np.zeros_like(waves[nmos])
    with pytest.raises(slicer_residual.ResidualError):
        slicer_residual.code_pairs(slicer_residual.Edges(waves, VDD))


# THE SWEEP'S CHOICE

@pytest.mark.parametrize("passing, chosen", [
    ([], 16),
    ([5], 5),
    ([3, 4, 5, 6], 4),
    ([3, 4, 5, 6, 7], 5),
    ([2, 3, 4, 20, 21, 22], 3),
    ([0, 1, 2, 9, 10, 11, 12], 10),
    (list(range(32)), 15),
])
def test_choice_matches_the_sweep(passing, chosen):
    flags = [code in passing for code in range(32)]
    assert slicer_residual.chosen_code(flags) == chosen


# The odd slicer takes whichever of its two longest runs is nearer the even code, longer or not.
@pytest.mark.parametrize("passing, even_code, chosen", [
    ([2, 3, 4, 5, 6, 20, 21, 22], 21, 21),
    ([2, 3, 4, 5, 6, 20, 21, 22], 5, 4),
    ([1, 2, 3, 20, 21, 22, 23, 24], 3, 2),
    ([1, 2, 3, 20, 21, 22, 23, 24], 20, 22),
    ([], 10, 16),
])
def test_odd_choice_takes_the_run_nearer_the_even_code(passing, even_code, chosen):
    flags = [code in passing for code in range(32)]
    assert slicer_residual.odd_choice(flags, even_code)[0] == chosen


# A run cut off by an end is placed from its inner end by the other slicer's whole run: from its
# start up by (n - 1) >> 1 at the top, from its end down by n >> 1 at the bottom, held to 0..31.
@pytest.mark.parametrize("even_ends, odd_ends, placed", [
    ((10, 19), (25, 31), (14, 29)),
    ((10, 19), (0, 6), (14, 1)),
    ((26, 31), (14, 23), (30, 18)),
    ((0, 6), (9, 18), (1, 13)),
    ((10, 19), (30, 31), (14, 31)),
    ((10, 19), (0, 1), (14, 0)),
    ((0, 8), (25, 31), (4, 28)),
    ((26, 31), (24, 31), (28, 27)),
    ((10, 14), (24, 31), (12, 27)),
    ((10, 17), (24, 31), (13, 27)),
    ((24, 31), (10, 17), (27, 13)),
    ((0, 30), (9, 18), (15, 13)),
])
def test_a_clipped_run_is_placed_by_the_other_slicers_run(even_ends, odd_ends, placed):
    middle = lambda first, last: first + (last - first) // 2
    codes = slicer_residual.placed_codes(middle(*even_ends), even_ends, middle(*odd_ends), odd_ends)
    assert codes == placed


def test_an_odd_eye_past_code_31_is_placed_at_its_centre():
    curve = 2000.0 + 23.0 * np.arange(32)
    (even_code, even_offset, _, even_clipped), (odd_code, odd_offset, _, odd_clipped) = \
        slicer_residual.train(curve, curve, curve[24], curve[28])
    assert (even_code, odd_code) == (24, 28)
    assert even_offset == pytest.approx(0.0) and odd_offset == pytest.approx(0.0)
    assert not even_clipped and odd_clipped


def test_the_eye_repeats_every_ui():
    curve = 2000.0 + 23.0 * np.arange(32)
    passed, offset = slicer_residual.passing(curve, 2000.0 + 23.0 * 3)
    assert passed[3] and passed[3 + 22]
    assert offset[3] == pytest.approx(0.0) and offset[25] == pytest.approx(25 * 23.0 - 3 * 23.0 - 500)


# KNOWN ANSWERS

def test_ideal_line_leaves_half_a_step():
    table, _, _ = toy_table()
    figures = slicer_residual.measure(table)
    assert 0 < figures["residual_ps"] <= FINE / 2 + 0.5
    assert figures["step_max_ps"] == pytest.approx(FINE, abs=1)


def test_time_to_decide_of_a_known_line():
    table, _, _ = toy_table()
    figures = slicer_residual.measure(table)
    # the capture 20 ps after the next edge, less the latch's setup, comes before the next reset,
    # 150 ps ahead of it, and the sample is 30 ps after the edge; an odd slicer trained a code later
    # than the even one loses a step
    late = max(0, figures["code_spread_high"])
    expected = 1000 + 20 - slicer_residual.SETUP_PS - 30 - late * FINE
    assert figures["decide_ps"] == pytest.approx(expected, abs=1)
    assert figures["reset_ps"] == pytest.approx(180, abs=1)
    assert figures["reset_shortest_ps"] == pytest.approx(180, abs=1)


# Either bound can end the window: the capture less its setup, or the slicer's own next reset.
@pytest.mark.parametrize("capture_ps, reset_ps", [(20, 180), (20, 320), (60, 180)])
def test_the_earlier_bound_sets_the_time_to_decide(capture_ps, reset_ps):
    table, _, _ = toy_table(capture_ps=capture_ps, reset_ps=reset_ps)
    figures = slicer_residual.measure(table)
    late = max(0, figures["code_spread_high"]) * FINE
    expected = min(1000 + capture_ps - slicer_residual.SETUP_PS - 30, 1000 - reset_ps)
    assert figures["decide_ps"] == pytest.approx(expected - late, abs=1)


def test_an_odd_slicer_late_on_its_line_takes_a_lower_code():
    table, _, _ = toy_table(odd_shift=3 * FINE)
    figures = slicer_residual.measure(table)
    assert figures["residual_ps"] <= FINE / 2 + 0.5
    # the two slicers' runs end on different codes, so the lower middle of an even-length run can
    # move one of them by a code
    assert figures["code_spread_low"] == -3 and figures["code_spread_high"] in (-3, -2)


def test_lines_that_do_not_delay_fail():
    table, _, _ = toy_table()
    for code in table:
        table[code]["even"] = 2000.0
    with pytest.raises(slicer_residual.ResidualError):
        slicer_residual.measure(table)


# WHOLE RUNS

def test_a_run_prints_its_figures(tmp_path, capsys):
    write(tmp_path, toy_waves())
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["missing"] == 0
    expected = 1000 + 20 - slicer_residual.SETUP_PS - 30 - max(0, figures["code_spread_high"]) * FINE
    assert figures["decide_ps"] == pytest.approx(expected, abs=2)


def test_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("old, new", [("v(k1)", "v(k1x)"), ("time", "tick"), ("e-", "x-")])
def test_garbled_waves_fail(tmp_path, capsys, old, new):
    write(tmp_path, toy_waves())
    text = (tmp_path / "waves.txt").read_text()
    (tmp_path / "waves.txt").write_text(text.replace(old, new, 1))
    assert run(tmp_path, capsys)[0] == 1


def test_short_row_fails(tmp_path, capsys):
    write(tmp_path, toy_waves())
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path, capsys)[0] == 1


def test_missing_supply_fails(tmp_path, capsys):
    write(tmp_path, toy_waves())
    (tmp_path / "settings.txt").write_text("supply 1.2\n")
    assert run(tmp_path, capsys)[0] == 1
