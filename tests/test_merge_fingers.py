"""layout/merge_fingers.py: parallel fingers merge, and junctions keep their totals on each net."""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge_fingers"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    out = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] == "X":
            out[words[0]] = (words[1:6], dict(w.split("=", 1) for w in words[6:]))
    return out


def test_swapped_fingers_merge_with_their_totals_on_each_net():
    lines = (CASES / "two_fingers.spice").read_text().splitlines(keepends=True)
    merged = devices(merge_fingers.merge(lines))
    terminals, params = merged["X0"]
    assert terminals == ["out", "a", "tail", "vdd", "sg13_lv_pmos"]
    assert params["m"] == "2"
    # per finger: net out has 1p (X0 drain) + 2p (X1 source), tail 0.5p + 0.5p, over 2 fingers
    assert float(params["ad"]) == pytest.approx(1.5e-12)
    assert float(params["as"]) == pytest.approx(0.5e-12)
    assert float(params["ps"]) == pytest.approx(3e-6)
    assert float(params["pd"]) == pytest.approx(6.5e-6)
    assert "X1" not in merged


def test_other_lengths_resistors_and_capacitances_pass_through():
    lines = (CASES / "two_fingers.spice").read_text().splitlines(keepends=True)
    merged = merge_fingers.merge(lines)
    assert devices(merged)["X2"][1]["m"] == "1"
    assert "X3 out vss vss rppd l=2.4u w=1u b=0\n" in merged
    assert "C0 out vss 3.5f\n" in merged and "C1 out a 0.2f\n" in merged


def test_a_garbled_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 out a tail vdd sg13_lv_pmos ad=1q pd=6u as=1p ps=3u w=4u l=0.13u\n"])


def test_an_already_multiplied_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 out a tail vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=3u w=4u l=0.13u m=2\n"])


def test_a_file_with_no_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    run = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
