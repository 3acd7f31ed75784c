"""The offset bench moves its search's code on as the logic does."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def package_target(text):
    found = re.findall(r"localparam int CAL_TARGET\s*=\s*(-?\d+);", text)
    if len(found) != 1:
        raise ValueError("the package holds no single CAL_TARGET")
    return int(found[0])


def deck_target(text):
    found = re.findall(r"^set cal_target = (-?\d+)$", text, re.M)
    if len(found) != 1:
        raise ValueError("the deck sets no single cal_target")
    return int(found[0])


def test_offset_bench_takes_the_logics_calibration_target():
    package = package_target((ROOT / "rtl" / "baffle_pkg.sv").read_text())
    deck = deck_target((ROOT / "benches" / "offset.sp").read_text())
    assert deck == package


@pytest.mark.parametrize("text", ["", "localparam int CAL_TARGET = two;",
                                  "localparam int CAL_TARGET = 2;\nlocalparam int CAL_TARGET = 3;"])
def test_a_missing_or_doubled_package_target_fails(text):
    with pytest.raises(ValueError):
        package_target(text)


@pytest.mark.parametrize("text", ["", "set cal_target = 2.5", "set cal_target = 2\nset cal_target = 2"])
def test_a_missing_or_garbled_deck_target_fails(text):
    with pytest.raises(ValueError):
        deck_target(text)
