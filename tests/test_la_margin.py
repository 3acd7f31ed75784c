import importlib.util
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
    for name in ("cells.spice", "devices.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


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
