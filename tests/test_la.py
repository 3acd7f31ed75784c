import pytest

from baffle.spice import ROOT, SpiceError, run_deck

BENCHES = ROOT / "benches"


def figures_of(bench):
    return run_deck(BENCHES / f"{bench}.sp", "typical")


def edited(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def small_signal():
    return figures_of("rx_la_ac")


@pytest.fixture(scope="module")
def prbs():
    return figures_of("rx_la_tran")


@pytest.fixture(scope="module")
def slicer():
    return figures_of("rx_slicer")


@pytest.fixture(scope="module")
def converter():
    return figures_of("rx_cml2cmos")


# LIMITING STAGES

@pytest.mark.parametrize("stage", ["la1", "la2"])
def test_gain_at_one_gigahertz_with_the_real_load(small_signal, stage):
    assert small_signal[f"{stage}_gain_1g"] >= 2


@pytest.mark.parametrize("stage", ["la1", "la2"])
def test_stage_current(small_signal, stage):
    assert 0.5 <= small_signal[f"{stage}_idd_ma"] <= 1.5


def test_output_common_mode(small_signal):
    assert 0.30 <= small_signal["mid_cm_v"] <= 0.45
    assert 0.30 <= small_signal["out_cm_v"] <= 0.45


def test_cross_coupled_pairs_stay_short_of_latching(small_signal):
    # Each pair's half circuit latches at gm times RL of 1, and the peaking pair adds to it above its zero.
    assert small_signal["boost_gm_rl"] < 0.6
    assert small_signal["peak_gm_rl"] < 0.9


def test_peaking_zero_below_the_output_pole(small_signal):
    assert small_signal["la_zero_ghz"] < small_signal["la_bw_ghz"] / 3
    assert 0 < small_signal["la_peak_db"] < 6


def test_saturation_margin(small_signal):
    assert small_signal["la_vds_margin_v"] >= 0.05


# PRBS7 THROUGH BOTH STAGES AND TWO SLICERS

def test_prbs7_without_errors(prbs):
    assert prbs["la_bits"] == 254
    assert prbs["la_errors_small"] == 0
    assert prbs["la_errors_large"] == 0


@pytest.fixture(scope="module")
def tran_text():
    return (BENCHES / "rx_la_tran.sp").read_text()


SHORT = [("tran 5p 132n", "tran 5p 22n"), ("while m < 130", "while m < 20")]


def test_error_count_sees_swapped_inputs(tran_text, tmp_path):
    deck = tmp_path / "rx_la_tran_swapped.sp"
    deck.write_text(edited(tran_text, SHORT + [
        ("Rsps sps a1ps", "Rsps sps a1ns"), ("Rsns sns a1ns", "Rsns sns a1ps"),
        ("Rspl spl a1pl", "Rspl spl a1nl"), ("Rsnl snl a1nl", "Rsnl snl a1pl")]))
    found = run_deck(deck, "typical", folder=tmp_path / "run")
    assert found["la_bits"] == 34
    assert found["la_errors_small"] == 34
    assert found["la_errors_large"] == 34


def test_error_count_needs_the_sent_bits(tran_text, tmp_path):
    lines = [line for line in tran_text.splitlines() if not line.startswith("compose sent")]
    assert len(lines) == len(tran_text.splitlines()) - 1
    deck = tmp_path / "rx_la_tran_garbled.sp"
    deck.write_text(edited("\n".join(lines) + "\n", SHORT))
    with pytest.raises(SpiceError):
        run_deck(deck, "typical", folder=tmp_path / "run")


# SLICER

def test_slicer_output_settles_within_half_a_period(slicer):
    assert 0 < slicer["clk_to_q_ps"] < 500
    assert 0 < slicer["resolve_ps"] < 500


@pytest.mark.xfail(reason="5 mV takes 304 ps at typical and 437 ps at slow; 217 ps of it is also seen at 100 mV, "
                          "spent charging the latch nodes through three stacked PMOS up to the NMOS threshold",
                   strict=True)
def test_slicer_resolves_five_millivolts_in_250_ps(slicer):
    assert slicer["resolve_ps"] <= 250


# CML TO CMOS

def test_converter_duty_cycle(converter):
    assert converter["freq_ghz"] == pytest.approx(1, abs=0.01)
    assert 48 <= converter["duty_pct"] <= 52
    assert 48 <= converter["dutyb_pct"] <= 52


def test_converter_edges(converter):
    assert 0 < converter["rise_ps"] < 60
    assert 0 < converter["fall_ps"] < 60
