import pytest

from baffle.spice import ROOT, run_deck

BENCHES = ROOT / "benches"


def figures_of(bench):
    return run_deck(BENCHES / f"{bench}.sp", "typical")


@pytest.fixture(scope="module")
def deskew():
    return figures_of("deskew")


@pytest.fixture(scope="module")
def steps():
    return figures_of("rx_delay_steps")


@pytest.fixture(scope="module")
def demux():
    return figures_of("rx_demux")


@pytest.fixture(scope="module")
def spine():
    return figures_of("clk_spine")


# DELAY LINE

def test_delay_rises_with_every_code(deskew):
    assert deskew["monotonic"] == 1
    assert deskew["min_step_ps"] > 0


def test_largest_step(deskew):
    assert deskew["max_step_ps"] <= 30


def test_range_over_all_codes(deskew):
    assert deskew["range_ps"] >= 300


def test_line_power_at_the_longest_code(deskew):
    assert 0.1 <= deskew["power_mw"] <= 1.0


def test_outputs_stay_complementary(deskew):
    assert deskew["skew_ps"] <= 5
    assert deskew["odd_phase_ps"] <= 10


def test_every_edge_was_measured(deskew):
    assert deskew["missing"] == 0


def test_code_steps_under_a_running_clock_lose_no_edge(steps):
    assert steps["expected"] > 100
    assert steps["edges"] == steps["expected"]
    assert steps["lost_or_doubled"] == 0


# DEMUX

def test_demux_words_match_the_sent_bits(demux):
    assert demux["bits"] >= 48
    assert demux["bit_errors"] == 0


def test_first_bit_of_each_word_is_even(demux):
    assert demux["offset"] % 2 == 0


# SPINE

def test_spine_edges_and_duty(spine):
    assert spine["rise_ps"] <= 150
    assert spine["fall_ps"] <= 150
    assert abs(spine["duty_pct"] - 50) <= 2
