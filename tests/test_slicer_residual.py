import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("slicer_residual", ROOT / "benches" / "slicer_residual.py")
slicer_residual = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer_residual)

CODES = (0, 8, 16, 24, 31)
D0 = 1000.0
# With the pass window exactly 11 or 9 steps wide, every run has odd length, so an ideal line leaves at
# most half a step.
FINE = 236 / 11
COARSE = 236 / 9


def line(step, start=D0):
    return lambda code: start + step * code


def write(folder, even, single, odd, codes=CODES, missing=0):
    lines = [f"code {code} even {even(code):.6f} single {single(code):.6f} odd {odd(code):.6f}" for code in codes]
    lines.append(f"missing {missing}")
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")


def run(folder, capsys):
    code = slicer_residual.main(["slicer_residual.py", str(folder)])
    figures = {}
    for text in capsys.readouterr().out.splitlines():
        name, _, value = text.partition(" = ")
        figures[name] = float(value)
    return code, figures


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


# KNOWN ANSWERS

def test_ideal_lines_leave_half_a_step(tmp_path, capsys):
    write(tmp_path, line(FINE), line(FINE), line(FINE))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["residual_ps"] == pytest.approx(FINE / 2, abs=0.5)
    assert abs(figures["residual_even_ps"]) == pytest.approx(FINE / 2, abs=0.5)
    assert abs(figures["residual_odd_ps"]) == pytest.approx(FINE / 2, abs=0.5)
    assert figures["single_line_ps"] == pytest.approx(FINE / 2, abs=0.5)
    assert figures["split_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["missing"] == 0


def test_known_split_sets_the_old_figure(tmp_path, capsys):
    # Both slicers pass on a single line where the even edge lies within 118 - 4 steps above the target
    # and 118 below, seven steps, so the code lands two steps below the target's middle, and each slicer
    # ends half the split and up to half a step from its eye.
    split = 4 * FINE
    write(tmp_path, line(FINE), line(FINE, D0 + split), line(FINE))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["split_ps"] == pytest.approx(split, abs=1e-3)
    assert figures["single_line_ps"] == pytest.approx(split / 2 + FINE / 2, abs=0.5)
    assert figures["residual_ps"] == pytest.approx(FINE / 2, abs=0.5)


def test_odd_offset_is_absorbed_by_its_own_line(tmp_path, capsys):
    offset = 60
    write(tmp_path, line(FINE), line(FINE, D0 + offset), line(FINE, D0 + offset))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["residual_ps"] <= FINE / 2 + 1e-3
    assert figures["single_line_ps"] > offset / 2
    assert figures["split_ps"] == pytest.approx(offset, abs=1e-3)


def test_clipped_run_leans_away_from_the_end(tmp_path, capsys):
    # 10.05 ps steps: with the target 158 ps above code 8, codes 12 to 31 pass, the sweep takes the lower
    # middle 21, and the slicer samples 27.35 ps early; away from the ends a run leaves at most a step
    write(tmp_path, line(10.05), line(10.05), line(10.05))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["residual_clipped_ps"] == pytest.approx(27.35, abs=0.01)
    assert figures["residual_ps"] <= 10.05 + 0.01


def test_every_target_clipped_fails(tmp_path, capsys):
    # 5 ps steps: the 236 ps window is wider than the whole range, so every run reaches an end
    write(tmp_path, line(5.0), line(5.0), line(5.0))
    code, _ = run(tmp_path, capsys)
    assert code == 1


def test_odd_edge_from_the_wrong_spine_edge_fails_the_budget(tmp_path, capsys):
    # an odd delay taken from the rising spine edge reads half a period long, and no code passes
    write(tmp_path, line(FINE), line(FINE, D0 + 500), line(FINE, D0 + 500))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["residual_ps"] > 300
    assert figures["single_line_ps"] > 300


# UNEQUAL VALUES

@pytest.mark.parametrize("even_step, odd_step, odd_start", [(FINE, COARSE, D0), (COARSE, FINE, D0 + 87)])
def test_worse_slicer_sets_the_residual_in_either_order(tmp_path, capsys, even_step, odd_step, odd_start):
    write(tmp_path, line(even_step), line(even_step), line(odd_step, odd_start))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    even, odd = figures["residual_even_ps"], figures["residual_odd_ps"]
    assert abs(even) == pytest.approx(even_step / 2, abs=0.5)
    assert abs(odd) == pytest.approx(odd_step / 2, abs=0.5)
    assert figures["residual_ps"] == pytest.approx(COARSE / 2, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_split_of_either_sign_sets_the_old_figure(tmp_path, capsys, sign):
    split = 4 * FINE
    write(tmp_path, line(FINE), line(FINE, D0 + sign * split), line(FINE))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["single_line_ps"] == pytest.approx(split / 2 + FINE / 2, abs=0.5)
    # the shared code sits between the two eyes, so the odd slicer lands on the split's side
    assert sign * figures["single_even_ps"] < 0
    assert sign * figures["single_odd_ps"] > 0
    assert figures["split_ps"] == pytest.approx(split, abs=1e-3)


# MISSING AND GARBLED INPUT

def test_failed_measure_fails(tmp_path, capsys):
    write(tmp_path, line(FINE), line(FINE), line(FINE), missing=2)
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert figures == {"missing": 2}


def test_missing_file_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("codes", [(0, 8, 16, 31), (8, 16, 24, 31), (0, 8, 16, 24)])
def test_missing_code_fails(tmp_path, capsys, codes):
    write(tmp_path, line(FINE), line(FINE), line(FINE), codes=codes)
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("old, new", [
    ("single", "odd"),
    ("even 1171", "even 1171x"),
    ("missing 0", ""),
    ("missing 0", "missing 0\nmissing 0"),
    ("code 16", "code 8"),
    ("code 24", "code 24.5"),
    ("even 1343", "even nan"),
    ("odd 1514", "odd 1514 extra"),
])
def test_garbled_line_fails(tmp_path, capsys, old, new):
    write(tmp_path, line(FINE), line(FINE), line(FINE))
    text = (tmp_path / "edges.txt").read_text()
    assert old in text
    (tmp_path / "edges.txt").write_text(text.replace(old, new, 1))
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_miscounted_edge_fails(tmp_path, capsys):
    # a clock edge counted one cycle late puts a delay 1000 ps out of line with its neighbours
    write(tmp_path, lambda code: line(FINE)(code) + (1000 if code == 16 else 0), line(FINE), line(FINE))
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_binary_file_fails(tmp_path, capsys):
    (tmp_path / "edges.txt").write_bytes(bytes(range(256)))
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures
