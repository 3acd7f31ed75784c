import numpy as np
import pytest

from baffle.measure import (MeasureError, average_power, compare_bits, energy_per_bit, eye_centred, eye_opening,
                            eye_midpoint, prbs7, sample_digital, transmit_latency)


# PRBS7

def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    run = longest = 0
    for bit in bits[:127]:
        run = run + 1 if bit else 0
        longest = max(longest, run)
    assert longest == 7


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        prbs7(10, state=0)


# BIT COMPARISON

def test_compare_finds_lag_and_counts_errors():
    sent = prbs7(400)
    received = sent[37:37 + 254].copy()
    received[[3, 100, 200]] ^= 1
    errors, bits, lag = compare_bits(sent, received, 254, 127)
    assert (errors, bits, lag) == (3, 254, 37)


def test_compare_never_flips_polarity():
    sent = prbs7(400)
    errors, _, _ = compare_bits(sent, 1 - sent[5:5 + 254], 254, 127)
    assert errors > 100


def test_compare_stuck_receiver_fails():
    sent = prbs7(400)
    errors, _, _ = compare_bits(sent, np.zeros(254, dtype=int), 254, 127)
    assert errors >= 127


@pytest.mark.parametrize("received", [[], [0, 1, 2], np.zeros(100)])
def test_compare_rejects_short_or_garbled(received):
    with pytest.raises(MeasureError):
        compare_bits(prbs7(400), received, 254, 127)


# DIGITAL SAMPLING

def test_sample_digital_at_falling_edges():
    time = np.linspace(0, 8e-9, 8001)
    strobe = 0.6 + 0.6 * np.cos(2 * np.pi * time / 4e-9)
    value = np.where(time < 4e-9, 1.2, 0.0)
    crossings, levels = sample_digital(time, value, strobe, 0.6, "falling")
    assert np.allclose(crossings, [1e-9, 5e-9], atol=2e-12)
    assert list(levels) == [1, 0]
    rising, _ = sample_digital(time, value, strobe, 0.6, "rising")
    assert np.allclose(rising, [3e-9, 7e-9], atol=2e-12)


def test_sample_digital_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        sample_digital([0, 1, 2], [0, 1], [0, 1, 2], 0.5)


# EYE

def nrz(bits, ui, swing, edge, first=0.0, step=1e-12, jitter=0.0):
    """NRZ of +/-swing/2 with linear edges of `edge` seconds centred on each boundary.

    Boundaries alternate jitter early and late.
    """
    time = np.arange(first - 2 * ui, first + (len(bits) + 2) * ui, step)
    level = np.where(np.asarray(bits) == 1, swing / 2, -swing / 2)
    value = np.full(time.size, level[0])
    for index in range(1, len(bits)):
        boundary = first + index * ui + (jitter if index % 2 else -jitter)
        start = boundary - edge / 2
        ramp = np.clip((time - start) / edge, 0, 1)
        value = np.where(time >= start, level[index - 1] + (level[index] - level[index - 1]) * ramp, value)
    return time, value


def test_eye_of_clean_nrz():
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 100e-12)
    height, width, _ = eye_opening(time, value, bits, ui, 0.0, phases=100)
    assert height == pytest.approx(0.2, rel=0.01)
    assert width == pytest.approx(1.0, abs=0.02)


def test_eye_halves_with_swing_and_narrows_with_jitter():
    bits = prbs7(127)
    ui = 500e-12
    full, _, _ = eye_opening(*nrz(bits, ui, 0.2, 100e-12), bits, ui, 0.0, phases=100)
    half, _, _ = eye_opening(*nrz(bits, ui, 0.1, 100e-12), bits, ui, 0.0, phases=100)
    _, width, _ = eye_opening(*nrz(bits, ui, 0.2, 100e-12, jitter=50e-12), bits, ui, 0.0, phases=100)
    _, wider, _ = eye_opening(*nrz(bits, ui, 0.2, 100e-12, jitter=25e-12), bits, ui, 0.0, phases=100)
    assert half == pytest.approx(full / 2, rel=0.02)
    assert width == pytest.approx(0.8, abs=0.02)
    assert wider == pytest.approx(0.9, abs=0.02)


def test_eye_with_postcursor():
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 50e-12)
    lag = int(round(ui / 1e-12))
    echoed = value + 0.2 * np.concatenate([np.full(lag, value[0]), value[:-lag]])
    height, _, _ = eye_opening(time, echoed, bits, ui, 0.0, phases=100)
    assert height == pytest.approx(0.2 * (1 - 0.2), rel=0.02)


def test_eye_polarity_matters():
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 100e-12)
    inverted, width, _ = eye_opening(time, -value, bits, ui, 0.0, phases=100)
    assert inverted < 0 and width == 0
    height, _, _ = eye_opening(time, -value, bits, ui, 0.0, polarity=-1, phases=100)
    assert height == pytest.approx(0.2, rel=0.01)


def test_eye_misaligned_bits_close():
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 100e-12, first=ui)
    height, _, _ = eye_opening(time, value, bits[1:], ui, ui, phases=50)
    assert height < 0


@pytest.mark.parametrize("case", ["nan", "short", "constant", "reversed"])
def test_eye_rejects_garbled_input(case):
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 100e-12)
    if case == "nan":
        value[100] = np.nan
    elif case == "short":
        time, value = time[:1000], value[:1000]
    elif case == "constant":
        bits = np.ones(127, dtype=int)
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        eye_opening(time, value, bits, ui, 0.0)


# ENERGY

def test_energy_per_bit_shares_clock():
    joules = energy_per_bit([10e-3, 4e-3], 2e9, shared=[16e-3, 32e-3], share=1 / 16)
    assert joules * 1e12 == pytest.approx((14 + 3) / 2)


def test_energy_rejects_negative_or_missing_power():
    with pytest.raises(MeasureError):
        energy_per_bit([10e-3, -1e-3], 2e9)
    with pytest.raises(MeasureError):
        energy_per_bit([], 2e9)
    with pytest.raises(MeasureError):
        energy_per_bit([float("nan")], 2e9)


def test_average_power_of_pulsed_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 2e-9) < 1e-9, 2e-3, 0.0)
    assert average_power(time, 1.2, current, 0, 10e-9) == pytest.approx(1.2e-3, rel=0.01)
    assert average_power(time, 1.2, current, 0, 1e-9) == pytest.approx(2.4e-3, rel=0.01)
    with pytest.raises(MeasureError):
        average_power(time, 1.2, current, 0, 20e-9)


def test_eye_centred_reads_a_late_eye_whole():
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 100e-12, first=1e-9 + 0.4 * ui, jitter=25e-12)
    height, width, centre = eye_centred(time, value, bits, ui, 1e-9, phases=100)
    assert width == pytest.approx(0.9, abs=0.02)
    assert height == pytest.approx(0.2, rel=0.01)
    assert centre == pytest.approx(0.9, abs=0.02)


def test_eye_centre_is_middle_of_open_run():
    bits = prbs7(127)
    ui = 500e-12
    time, value = nrz(bits, ui, 0.2, 100e-12, first=ui, jitter=50e-12)
    _, _, centre = eye_centred(time, value, bits, ui, ui, phases=100)
    assert min(centre, 1 - centre) < 0.52 and abs(centre - 0.5) < 0.02 or centre == pytest.approx(0.5, abs=0.02)


# TRANSMIT LATENCY

def pad_wave(bits, first, latency, ui=0.5e-9, low=0.31, high=0.54, edge=40e-12, stop=None):
    time = np.arange(0, stop or first + latency + (len(bits) + 4) * ui, 1e-12)
    start = first + latency - ui / 2
    index = np.floor((time - start) / ui).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    steps = int(edge / 1e-12)
    smooth = np.convolve(level.astype(float), np.ones(steps) / steps, mode="full")[:time.size]
    return time, low + (high - low) * np.roll(smooth, -steps // 2)


@pytest.mark.parametrize("latency", [2.3e-9, 4.6e-9, 4.91e-9, 5.15e-9])
def test_transmit_latency_known(latency):
    bits = prbs7(56)
    time, pad = pad_wave(bits, 2e-9, latency)
    assert transmit_latency(time, pad, bits, 2e-9, 0.5e-9, 6.5e-9) == pytest.approx(latency, abs=3e-12)


def test_transmit_latency_beyond_the_bound_fails():
    bits = prbs7(56)
    time, pad = pad_wave(bits, 2e-9, 5e-9)
    with pytest.raises(MeasureError):
        transmit_latency(time, pad, bits, 2e-9, 0.5e-9, 4e-9)


def test_transmit_latency_inverted_pad_fails():
    bits = prbs7(56)
    time, pad = pad_wave(bits, 2e-9, 5e-9)
    with pytest.raises(MeasureError):
        transmit_latency(time, 0.85 - pad, bits, 2e-9, 0.5e-9, 6.5e-9)


def test_transmit_latency_other_bits_fail():
    bits = prbs7(56)
    time, pad = pad_wave(bits, 2e-9, 5e-9)
    with pytest.raises(MeasureError):
        transmit_latency(time, pad, prbs7(56, 0x35), 2e-9, 0.5e-9, 6.5e-9)


@pytest.mark.parametrize("pad", [np.array([]), np.full(5000, 0.42), np.full(5000, np.nan)])
def test_transmit_latency_missing_or_flat_pad_fails(pad):
    time = np.arange(pad.size) * 1e-12
    with pytest.raises(MeasureError):
        transmit_latency(time, pad, prbs7(56), 0.0, 0.5e-9, 6.5e-9)


# EYE MIDPOINT

def levels_wave(bits, ui, first, one, zero):
    time = np.arange(0, first + (len(bits) + 2) * ui, 1e-12)
    index = np.clip(np.floor((time - first) / ui).astype(int), 0, len(bits) - 1)
    return time, np.where(np.asarray(bits)[index] == 1, one, zero)


def test_eye_midpoint_known_levels():
    bits = prbs7(40)
    time, value = levels_wave(bits, 0.5e-9, 2e-9, 0.13, -0.05)
    assert eye_midpoint(time, value, bits, 0.5e-9, 2e-9, 0.5) == pytest.approx(0.04, abs=1e-9)


def test_eye_midpoint_is_not_the_mean_of_samples():
    bits = [1, 1, 1, 1, 1, 1, 0, 1]
    time, value = levels_wave(bits, 0.5e-9, 1e-9, 0.2, 0.0)
    assert eye_midpoint(time, value, bits, 0.5e-9, 1e-9, 0.5) == pytest.approx(0.1, abs=1e-9)


def test_eye_midpoint_sign_follows_levels():
    bits = prbs7(40)
    time, value = levels_wave(bits, 0.5e-9, 2e-9, -0.13, 0.05)
    assert eye_midpoint(time, value, bits, 0.5e-9, 2e-9, 0.5, -1) == pytest.approx(-0.04, abs=1e-9)


@pytest.mark.parametrize("whole", [-1, 1])
def test_eye_midpoint_finds_the_whole_bit(whole):
    bits = prbs7(40)
    time, value = levels_wave(bits, 0.5e-9, 2e-9, 0.13, -0.05)
    assert eye_midpoint(time, value, bits, 0.5e-9, 2e-9 + whole * 0.5e-9, 0.5) == pytest.approx(0.04, abs=1e-9)


def test_eye_midpoint_refuses_a_closed_eye():
    bits = prbs7(40)
    time, value = levels_wave(bits, 0.5e-9, 2e-9, 0.13, -0.05)
    with pytest.raises(MeasureError):
        eye_midpoint(time, value, bits, 0.5e-9, 2e-9, 0.5, -1)


@pytest.mark.parametrize("bits", [[1] * 20, [], [0, 1, 2]])
def test_eye_midpoint_rejects_bad_bits(bits):
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasureError):
        eye_midpoint(time, np.zeros_like(time), bits, 0.5e-9, 1e-9, 0.5)


def test_eye_midpoint_needs_the_whole_window():
    bits = prbs7(40)
    time, value = levels_wave(bits, 0.5e-9, 2e-9, 0.13, -0.05)
    with pytest.raises(MeasureError):
        eye_midpoint(time[:5000], value[:5000], bits, 0.5e-9, 2e-9, 0.5)
