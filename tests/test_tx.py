from pathlib import Path

import pytest

from baffle.spice import run_deck
from baffle.txdata import LATENCY_S, data_pwl, prbs7, pwl_source

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


@pytest.fixture(scope="module")
def cells():
    return run_deck(BENCHES / "cmos_cells.sp", "typical")


@pytest.fixture(scope="module")
def driver():
    return run_deck(BENCHES / "tx_driver.sp", "typical")


@pytest.fixture(scope="module")
def prbs():
    return run_deck(BENCHES / "tx_bit_prbs.sp", "typical")


@pytest.mark.parametrize("cell", ["latch", "mux", "div"])
def test_cell_edges(cells, cell):
    for edge in ("rise", "fall"):
        assert 0 < cells[f"{cell}_{edge}_ps"] < 60


@pytest.mark.parametrize("cell", ["latch", "mux", "div"])
def test_cell_function(cells, cell):
    assert cells[f"{cell}_errors"] == 0


def test_divider_period(cells):
    assert cells["div_period_ns"] == pytest.approx(2.0, abs=0.01)


def test_driver_resistance(driver):
    for level in ("high", "low"):
        assert 42.5 <= driver[f"rout_{level}_ohm"] <= 57.5
    assert driver["rout_mismatch_pct"] < 5


def test_driver_park_level(driver):
    assert driver["park_v"] == pytest.approx(0.3, abs=0.015)


def test_pad_capacitance():
    figures = run_deck(BENCHES / "io_pad.sp", "typical")
    assert 135 <= figures["cpad_ff"] <= 165


def test_prbs_deck_matches_helper():
    text = (BENCHES / "tx_bit_prbs.sp").read_text().replace("\n+", "")
    for k, points in enumerate(data_pwl(prbs7(128), 3.5e-9)):
        assert pwl_source(f"Vd{k}", f"draw{k}", points) in text


def test_prbs_errors(prbs):
    assert prbs["bits"] >= 127
    assert prbs["bit_errors"] == 0


def test_prbs_latency(prbs):
    assert prbs["latency_ns"] == pytest.approx(LATENCY_S["typical"] * 1e9, abs=0.05)


def test_clock_load_multiplier():
    figures = run_deck(BENCHES / "tx_clock_load.sp", "typical")
    assert figures["latch_ck_ff"] > 0
    assert figures["load_ratio"] == pytest.approx(15, rel=1e-3)
