import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "la_margin"

spec = importlib.util.spec_from_file_location("la_margin", ROOT / "benches" / "la_margin.py")
la_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(la_margin)


@pytest.fixture
def folder(tmp_path):
    for name in ("cells.spice", "devices.txt", "levels.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def set_value(folder, device, parameter, value):
    """Write one value of the device table, in the column of that device."""
    lines = (folder / "devices.txt").read_text().splitlines()
    column = None
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "device":
            column = words.index(device) if device in words else None
        elif column is not None and words and words[0] == parameter:
            words[column] = value
            lines[number] = words[0].rjust(11) + "".join(word.rjust(22) for word in words[1:])
            (folder / "devices.txt").write_text("\n".join(lines) + "\n")
            return
    raise AssertionError(f"{device} {parameter} not in the table")


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} not printed")


def run(folder, capsys):
    code = la_margin.main(["la_margin.py", str(folder)])
    return code, capsys.readouterr().out


# KNOWN ANSWER

def test_smallest_margin_of_the_biased_devices(folder, capsys):
    code, out = run(folder, capsys)
    assert code == 0
    assert "la_vds_margin_v = 0.08\n" in out
    assert "xla1.x2" in out


def test_picks_every_finger_on_the_biased_nets_only(folder):
    found = la_margin.margins((folder / "cells.spice").read_text(), (folder / "devices.txt").read_text())
    # swapped fingers (x1, x6, x8) count, the bias diode x11 and the rx_bias devices do not
    assert sorted(found) == sorted(f"{stage}.x{n}" for stage in ("xla1", "xla2") for n in range(11))
    assert found["xla2.x1"] == pytest.approx(0.46 - 0.15)


# UNEQUAL MARGINS

def test_second_stage_smaller(folder, capsys):
    edit(folder / "devices.txt", "0.410000", "0.210000")
    code, out = run(folder, capsys)
    assert code == 0
    assert "la_vds_margin_v = 0.05\n" in out
    assert "xla2.x9" in out


def test_first_stage_smaller(folder, capsys):
    edit(folder / "devices.txt", "0.300000", "0.400000")
    code, out = run(folder, capsys)
    assert code == 0
    assert "la_vds_margin_v = 0.18\n" in out
    assert "xla1.x2" in out


# BAD INPUTS

@pytest.mark.parametrize("name", ["cells.spice", "devices.txt"])
def test_missing_file_fails(folder, capsys, name):
    (folder / name).unlink()
    code, out = run(folder, capsys)
    assert code != 0
    assert "la_vds_margin_v" not in out


def test_cut_table_fails(folder, capsys):
    text = (folder / "devices.txt").read_text()
    (folder / "devices.txt").write_text(text[: len(text) // 2])
    code, out = run(folder, capsys)
    assert code != 0
    assert "la_vds_margin_v" not in out


def test_row_with_missing_value_fails(folder, capsys):
    edit(folder / "devices.txt", "0.300000", "")
    code, out = run(folder, capsys)
    assert code != 0
    assert "la_vds_margin_v" not in out


def test_value_not_a_number_fails(folder, capsys):
    edit(folder / "devices.txt", "0.300000", "?????????")
    code, out = run(folder, capsys)
    assert code != 0


def test_empty_table_fails(folder, capsys):
    (folder / "devices.txt").write_text("")
    code, out = run(folder, capsys)
    assert code != 0


def test_cell_without_the_stage_fails(folder, capsys):
    edit(folder / "cells.spice", ".subckt rx_la_stage", ".subckt rx_other")
    code, out = run(folder, capsys)
    assert code != 0


def test_stage_without_ends_fails(folder, capsys):
    edit(folder / "cells.spice", ".ends rx_la_stage", "")
    code, out = run(folder, capsys)
    assert code != 0


def test_no_device_on_a_biased_net_fails(folder, capsys):
    text = (folder / "cells.spice").read_text().replace("tbst", "tboost")
    (folder / "cells.spice").write_text(text)
    code, out = run(folder, capsys)
    assert code != 0


def test_binary_file_fails(folder, capsys):
    (folder / "devices.txt").write_bytes(bytes(range(256)))
    code, out = run(folder, capsys)
    assert code != 0


# LOOP GAIN AND PEAKING ZERO
# 0.4 mA into each output over 0.36 V is 900 ohm. Stage 1 has 0.5 mS of boost and 0.3 mS of peaking on
# each side, stage 2 0.6 and 0.3 mS, so 0.72 and 0.81. The zero is 0.3 mS over 2 x 2 pi x 96 fF.

def test_loop_gain_known_answer(folder, capsys):
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la1_loop_gain") == pytest.approx(0.72, rel=1e-4)
    assert figure(out, "la2_loop_gain") == pytest.approx(0.81, rel=1e-4)
    assert figure(out, "la_loop_gain") == pytest.approx(0.81, rel=1e-4)
    assert figure(out, "la_zero_ghz") == pytest.approx(0.3e-3 / (2 * math.pi * 2 * 96e-15) / 1e9, rel=1e-4)
    assert figure(out, "la_zero_over_bw") == pytest.approx(figure(out, "la_zero_ghz") / 2.0, rel=1e-4)


def test_loop_gain_first_stage_larger(folder, capsys):
    set_value(folder, "n.xla1.x5.nsg13_lv_pm", "gm", "0.000800")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la_loop_gain") == pytest.approx(0.99, rel=1e-4)


def test_loop_gain_takes_the_larger_side(folder, capsys):
    # the outn side's boost (x6, gate outp) larger, then the outp side's (x5, gate outn): both give 0.99
    set_value(folder, "n.xla1.x6.nsg13_lv_pm", "gm", "0.000800")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la1_loop_gain") == pytest.approx(0.99, rel=1e-4)
    set_value(folder, "n.xla1.x6.nsg13_lv_pm", "gm", "0.000500")
    set_value(folder, "n.xla1.x5.nsg13_lv_pm", "gm", "0.000800")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la1_loop_gain") == pytest.approx(0.99, rel=1e-4)


def test_loop_gain_side_reads_its_own_level(folder, capsys):
    # outn at twice outp's level doubles the outn side's RL: stage 2 goes to 1.62
    edit(folder / "levels.txt", "xla2.outn 0.36", "xla2.outn 0.72")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la2_loop_gain") == pytest.approx(1.62, rel=1e-4)
    assert figure(out, "la1_loop_gain") == pytest.approx(0.72, rel=1e-4)


def test_loop_gain_follows_the_load(folder, capsys):
    # half the current at the same level doubles RL
    for stage in ("xla1", "xla2"):
        set_value(folder, f"n.{stage}.x2.nsg13_lv_pm", "ids", "0.000100")
        set_value(folder, f"n.{stage}.x3.nsg13_lv_pm", "ids", "0.000100")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la_loop_gain") == pytest.approx(1.62, rel=1e-4)


def test_zero_takes_the_larger_peaking_pair_in_either_stage(folder, capsys):
    set_value(folder, "n.xla2.x9.nsg13_lv_pm", "gm", "0.000600")
    code, out = run(folder, capsys)
    first = figure(out, "la_zero_ghz")
    set_value(folder, "n.xla2.x9.nsg13_lv_pm", "gm", "0.000300")
    set_value(folder, "n.xla1.x9.nsg13_lv_pm", "gm", "0.000600")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la_zero_ghz") == pytest.approx(first, rel=1e-6)
    assert first == pytest.approx(0.6e-3 / (2 * math.pi * 2 * 96e-15) / 1e9, rel=1e-4)
    # and on the outn side's peaking device
    set_value(folder, "n.xla1.x9.nsg13_lv_pm", "gm", "0.000300")
    set_value(folder, "n.xla1.x10.nsg13_lv_p", "gm", "0.000600")
    code, out = run(folder, capsys)
    assert code == 0
    assert figure(out, "la_zero_ghz") == pytest.approx(first, rel=1e-6)


def test_missing_level_fails(folder, capsys):
    edit(folder / "levels.txt", "xla2.outn 0.36\n", "")
    code, out = run(folder, capsys)
    assert code != 0
    assert "la_loop_gain" not in out


def test_garbled_level_fails(folder, capsys):
    edit(folder / "levels.txt", "xla2.outp 0.36", "xla2.outp nan?")
    code, out = run(folder, capsys)
    assert code != 0


def test_no_peaking_device_fails(folder, capsys):
    text = (folder / "cells.spice").read_text().replace("tpk1 tpk1 sg13_lv_pmos", "tpkx tpk1 sg13_lv_pmos")
    (folder / "cells.spice").write_text(text)
    code, out = run(folder, capsys)
    assert code != 0
