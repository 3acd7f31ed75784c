import pytest

from baffle.txdata import WORD_S, data_pwl, prbs7, pwl_source


def test_prbs7_known_start_and_period():
    bits = prbs7(254)
    assert bits[:16] == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert bits[127:] == bits[:127]
    assert sum(bits[:127]) == 64


def test_prbs7_recurrence():
    bits = prbs7(200, seed=0x35)
    for n in range(7, 200):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]


def test_prbs7_rejects_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs7(10, seed=128)


def test_data_pwl_known_words():
    word0 = [1, 0, 0, 0, 0, 0, 0, 1]
    word1 = [0, 1, 0, 0, 0, 0, 0, 1]
    sources = data_pwl(word0 + word1, 10e-9, offset=1e-9, edge=40e-12)
    assert len(sources) == 8
    change = 10e-9 + WORD_S + 1e-9
    assert sources[0] == [(0.0, 1), (change, 1), (pytest.approx(change + 40e-12), 0)]
    assert sources[1] == [(0.0, 0), (change, 0), (pytest.approx(change + 40e-12), 1)]
    assert sources[7] == [(0.0, 1)]
    for k in range(2, 7):
        assert sources[k] == [(0.0, 0)]


def test_data_pwl_third_word_timing():
    bits = [0] * 16 + [0, 0, 0, 1, 0, 0, 0, 0]
    sources = data_pwl(bits, 2e-9, offset=0.5e-9)
    assert sources[3][1][0] == pytest.approx(2e-9 + 2 * 4e-9 + 0.5e-9)


# At 2.5 Gb/s a word lasts 8 UI of 400 ps.
def test_data_pwl_words_at_the_rate():
    bits = [0] * 8 + [1] * 8 + [0] * 8
    changes = [time for time, _ in data_pwl(bits, 2e-9, offset=0.8e-9, ui=400e-12)[0][1::2]]
    assert changes == [pytest.approx(2e-9 + 3.2e-9 + 0.8e-9), pytest.approx(2e-9 + 6.4e-9 + 0.8e-9)]
    assert WORD_S == pytest.approx(4e-9)
    with pytest.raises(ValueError):
        data_pwl(bits, 0.0, offset=3.5e-9, ui=400e-12)


def test_data_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        data_pwl([1, 0, 1], 0.0)
    with pytest.raises(ValueError):
        data_pwl([], 0.0)
    with pytest.raises(ValueError):
        data_pwl([2] + [0] * 7, 0.0)
    with pytest.raises(ValueError):
        data_pwl([0] * 8, 0.0, offset=5e-9)


def test_pwl_source_text():
    line = pwl_source("Vd0", "draw0", [(0.0, 1), (5e-9, 1), (5.04e-9, 0)])
    assert line == "Vd0 draw0 0 PWL(0.0000n {vdd} 5.0000n {vdd} 5.0400n 0)"

