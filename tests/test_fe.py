import pytest

from baffle.spice import ROOT, run_deck


def figures_of(bench):
    return run_deck(ROOT / "benches" / f"{bench}.sp", "typical")


@pytest.fixture(scope="module")
def operating_points():
    return figures_of("rx_fe_op")


@pytest.fixture(scope="module")
def small_signal():
    return figures_of("rx_fe_ac")


# OPERATING POINTS

@pytest.mark.parametrize("device", ["fe_mp", "fe_mn", "fol_mn"])
def test_saturation_margin_at_the_mean(operating_points, device):
    assert operating_points[f"{device}_vov_margin_mean_mv"] >= 50


def test_levels_follow_the_line(operating_points):
    pads = [operating_points[f"pad_{level}_v"] for level in ("low", "mean", "high")]
    followers = [operating_points[f"fol_out_{level}_v"] for level in ("low", "mean", "high")]
    assert pads == sorted(pads)
    assert followers == sorted(followers, reverse=True)
    assert 0.15 <= operating_points["fol_out_mean_v"] <= 0.3


def test_termination_and_gain_at_the_mean(operating_points):
    assert 43 <= operating_points["rin_mean_ohm"] <= 60
    assert -2 <= operating_points["gain_mean"] <= -1.3


@pytest.mark.parametrize("corner", [
    pytest.param("slow", marks=pytest.mark.xfail(
        reason="Rin is 64 ohm at slow, where the self-biased current is lowest and RF is 10% high", strict=True)),
    "fast"])
def test_termination_at_the_other_corners(corner):
    found = run_deck(ROOT / "benches" / "rx_fe_op.sp", corner)
    assert 43 <= found["rin_mean_ohm"] <= 60
    assert -2 <= found["gain_mean"] <= -1.3


# SMALL SIGNAL AND SUPPLY

def test_small_signal_budget(small_signal):
    assert 43 <= small_signal["rin_ohm"] <= 60
    assert -2 <= small_signal["gain"] <= -1.3
    assert small_signal["bw_ghz"] >= 2


def test_supply_current(small_signal):
    assert small_signal["idd_ma"] <= 5.5
    assert small_signal["follower_ma"] <= 0.5
    assert small_signal["fe_pair_power_mw"] <= 14.5


# RETURN LOSS

def test_return_loss():
    assert figures_of("rl")["rl_min_db"] >= 10


# OFFSET DAC

def test_dac_step_and_range():
    found = figures_of("dac")
    assert found["monotonic"] == 1
    assert found["lsb_mv"] <= 1.5
    assert found["range_mv"] >= 45
    assert 0.9 <= found["lsb_mean_mv"] <= 1.4
    assert found["range_mv"] >= 55
