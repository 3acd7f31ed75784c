from pathlib import Path

from baffle.txdata import data_pwl, prbs7, pwl_source

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_prbs_deck_matches_helper():
    text = (BENCHES / "tx_bit_prbs.sp").read_text().replace("\n+", "")
    for k, points in enumerate(data_pwl(prbs7(128), 3.5e-9)):
        assert pwl_source(f"Vd{k}", f"draw{k}", points) in text
