import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from baffle import channel
from baffle.measure import MeasureError
from baffle.measure_channel import (compare_pulses, crosstalk_db, insertion_loss_db, port_transfer,
                                    pulse_response, read_wrdata, trapezoid_spectrum, value_at)

ROOT = Path(__file__).resolve().parent.parent

GRID = np.arange(4001) * 10e6
WIDTH = 500e-12
EDGE = 30e-12
START = 100e-12


def crossing(time, voltage, level, rising=True):
    above = voltage >= level
    edges = ~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]
    first = np.flatnonzero(edges)[0]
    fraction = (level - voltage[first]) / (voltage[first + 1] - voltage[first])
    return time[first] + fraction * (time[first + 1] - time[first])


# LEVELS IN DB

def test_half_amplitude_is_six_db_of_loss():
    assert insertion_loss_db([0.5]) == pytest.approx([6.0206], abs=1e-4)
    assert insertion_loss_db([0.5j]) == pytest.approx([6.0206], abs=1e-4)
    assert insertion_loss_db([1.0]) == pytest.approx([0.0], abs=1e-12)


def test_crosstalk_is_negative_and_keeps_order():
    assert crosstalk_db([0.05, 0.1j]) == pytest.approx([-26.0206, -20.0], abs=1e-4)
    assert crosstalk_db([0.1, 0.05]) == pytest.approx([-20.0, -26.0206], abs=1e-4)


def test_port_transfer_doubles_the_far_port():
    assert port_transfer([0.25], 1.0) == pytest.approx([0.5])
    assert port_transfer([0.25], 0.5) == pytest.approx([1.0])
    assert insertion_loss_db(port_transfer([0.25])) == pytest.approx([6.0206], abs=1e-4)


def test_value_at_interpolates_real_and_complex():
    frequency = np.array([0.0, 1e9, 2e9])
    assert value_at(frequency, np.array([0.0, 2.0, 6.0]), 1.5e9) == pytest.approx(4.0)
    assert value_at(frequency, np.array([0, 1j, 2 + 1j]), 1.5e9) == pytest.approx(1 + 1j)


@pytest.mark.parametrize("values", [[], [np.nan], [[0.5, 0.5]], [0.0], ["x"]])
def test_garbled_transfer_raises(values):
    with pytest.raises(MeasureError):
        insertion_loss_db(values)


def test_value_at_rejects_bad_axis():
    with pytest.raises(MeasureError):
        value_at([0.0, 1e9], [1.0, 2.0], 3e9)
    with pytest.raises(MeasureError):
        value_at([1e9, 0.0], [1.0, 2.0], 0.5e9)
    with pytest.raises(MeasureError):
        value_at([0.0, 1e9, 2e9], [1.0, 2.0], 0.5e9)


# PULSE BY INVERSE FFT

def test_trapezoid_spectrum_area_and_phase():
    spectrum = trapezoid_spectrum(np.array([0.0, 1e6]), WIDTH, EDGE, START)
    assert spectrum[0] == pytest.approx(WIDTH)
    centre = START + EDGE / 2 + WIDTH / 2
    assert np.angle(spectrum[1]) == pytest.approx(-2 * np.pi * 1e6 * centre, rel=1e-6)


def test_pulse_through_gain_and_delay():
    delay = 200e-12
    transfer = 0.5 * np.exp(-2j * np.pi * GRID * delay)
    time, voltage = pulse_response(GRID, transfer, WIDTH, EDGE, START, 0.5e-12)
    assert np.interp(START + EDGE / 2 + WIDTH / 2 + delay, time, voltage) == pytest.approx(0.5, rel=0.005)
    assert crossing(time, voltage, 0.25) == pytest.approx(START + EDGE / 2 + delay, abs=1e-12)
    assert crossing(time, voltage, 0.25, rising=False) == pytest.approx(
        START + EDGE / 2 + WIDTH + delay, abs=1e-12)
    assert abs(voltage[time < START]).max() < 0.01


def test_pulse_through_single_pole():
    corner = 3e9
    transfer = 0.5 / (1 + 1j * GRID / corner)
    time, voltage = pulse_response(GRID, transfer, WIDTH, EDGE, START, 1e-12)
    area = np.sum(voltage) * (time[1] - time[0])
    assert area == pytest.approx(0.5 * WIDTH, rel=1e-3)

    # after the ramp, a ramp through one pole leaves this much still to settle
    tau = 1 / (2 * np.pi * corner)
    after = START + EDGE + 2 * tau
    expected = 0.5 * (1 - tau / EDGE * (math.exp(EDGE / tau) - 1) * math.exp(-(after - START) / tau))
    assert np.interp(after, time, voltage) == pytest.approx(expected, rel=0.005)


def test_pulse_rejects_bad_grid():
    transfer = np.ones(GRID.size, dtype=complex)
    with pytest.raises(MeasureError):
        pulse_response(GRID + 1e6, transfer, WIDTH, EDGE, START, 1e-12)
    uneven = GRID.copy()
    uneven[10] += 1e6
    with pytest.raises(MeasureError):
        pulse_response(uneven, transfer, WIDTH, EDGE, START, 1e-12)
    with pytest.raises(MeasureError):
        pulse_response(GRID, transfer[:-1], WIDTH, EDGE, START, 1e-12)
    with pytest.raises(MeasureError):
        pulse_response(GRID, transfer, WIDTH, 0.0, START, 1e-12)


def test_compare_pulses_sees_gain_and_shift():
    time = np.linspace(0, 2e-9, 2001)
    reference = np.exp(-((time - 0.8e-9) / 0.1e-9) ** 2)
    same = compare_pulses(time, reference, time, reference, (0, 2e-9))
    assert same["rms_error"] == pytest.approx(0.0, abs=1e-12)
    larger = compare_pulses(time, 1.1 * reference, time, reference, (0, 2e-9))
    assert larger["peak"] == pytest.approx(1.1)
    assert larger["rms_error"] == pytest.approx(0.1 * np.sqrt(np.mean(reference ** 2)), rel=1e-6)
    later = compare_pulses(time + 20e-12, reference, time, reference, (0.1e-9, 1.9e-9))
    assert later["peak_time"] - later["reference_peak_time"] == pytest.approx(20e-12, abs=1.5e-12)
    with pytest.raises(MeasureError):
        compare_pulses(time, reference, time, reference, (0, 3e-9))


def test_read_wrdata(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(a) v(a)\n 0 1 0\n 1e9 0.5 -0.5\n")
    frequency, (voltage,) = read_wrdata(path, complex_columns=True)
    assert frequency == pytest.approx([0, 1e9])
    assert voltage == pytest.approx([1, 0.5 - 0.5j])
    path.write_text(" frequency v(a)\n 0 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, complex_columns=True)


# GENERATOR

def test_committed_ladder_matches_generator():
    assert (ROOT / "benches" / "channel.sp").read_text() == channel.deck()


def test_skin_and_dielectric_branches_follow_their_laws():
    branches = channel.skin_branches(1.0)
    for frequency in (4e9, 8e9, 16e9):
        law = channel.SKIN_MM * math.sqrt(frequency / 1e9)
        assert channel.skin_impedance(branches, frequency).real == pytest.approx(law, rel=0.2)
    capacitance = 1e-12
    for frequency in (1e9, 3e9, 10e9):
        omega = 2 * math.pi * frequency
        conductance = sum((1 / (r + 1 / (1j * omega * c))).real for r, c in channel.debye_branches(capacitance))
        assert conductance == pytest.approx(omega * capacitance * channel.LOSS_TANGENT, rel=0.25)


def test_section_matches_line_constants_at_one_ghz():
    values = channel.section_values()
    length = channel.LENGTH_MM / channel.SECTIONS
    internal = channel.skin_impedance(values["skin"], 1e9).imag / (2 * math.pi * 1e9)
    inductance = values["l_external"] + internal
    assert math.sqrt(inductance / values["c"]) == pytest.approx(channel.Z0)
    assert math.sqrt(inductance * values["c"]) / length == pytest.approx(channel.DELAY_MM)
    assert values["r_dc"] * channel.SECTIONS == pytest.approx(30.0)


# NGSPICE

def test_ladder_pulse_matches_fft_of_its_s21(tmp_path):
    """The transient pulse and the inverse FFT of S21 agree within 1 % of the peak."""
    deck = (ROOT / "benches" / "channel_pulse.sp").read_text()
    (tmp_path / "pulse.sp").write_text(deck.replace(".include benches/channel.sp",
                                                    f".include {ROOT / 'benches' / 'channel.sp'}"))
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    frequency, (transfer,) = read_wrdata(tmp_path / "channel_pulse_ac.dat", complex_columns=True)
    time, (voltage,) = read_wrdata(tmp_path / "channel_pulse_tran.dat")
    fft_time, fft_voltage = pulse_response(frequency, transfer, WIDTH, EDGE, START, 0.5e-12)
    result = compare_pulses(fft_time, fft_voltage, time, voltage, (0, time[-1]))
    assert 0.2 < result["reference_peak"] < 0.5
    assert result["peak"] == pytest.approx(result["reference_peak"], rel=0.01)
    assert result["peak_time"] == pytest.approx(result["reference_peak_time"], abs=2e-12)
    assert result["rms_error"] < 0.01
