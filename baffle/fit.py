import math

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from baffle import channel
from baffle.measure_channel import compare_pulses, pulse_response

Z0 = 50.0
GRID_STEP = 10e6                # 100 ns period for the inverse FFT, far longer than the line settles
GRID_TOP = 40e9
FIT_STEP = 50e6
FIT_TOP = 20e9
POLES_REAL = 4
POLES_COMPLEX = 8
FIT_LIMIT = 1e-3                # rms error of a fit, against transfers of 1 down to -50 dB
ONSET = 0.01                    # share of the impulse peak that marks the end of the pure delay
PULSE_WIDTH = 500e-12
PULSE_EDGE = 30e-12
PULSE_START = 100e-12

# PORTS OF THE THREE-LINE LADDER
NEAR = {"a1": 0, "v": 1, "a2": 2}
FAR = {"a1": 3, "v": 4, "a2": 5}
TRANSFERS = {
    "thru": (FAR["v"], NEAR["v"]),
    "fext_left": (FAR["v"], NEAR["a1"]),
    "fext_right": (FAR["v"], NEAR["a2"]),
    "fext_second": (FAR["a2"], NEAR["a1"]),
}


class FitError(RuntimeError):
    pass


def series_impedance(values, frequency):
    """Series arm of one section as a 3 x 3 matrix per frequency, lines in the order a1, v, a2."""
    omega = 2 * np.pi * frequency
    own = values["r_dc"] + channel.skin_impedance(values["skin"], frequency) + 1j * omega * values["l_external"]
    coupling = np.array([[0, channel.K_L, channel.K_L_OUTER],
                         [channel.K_L, 0, channel.K_L],
                         [channel.K_L_OUTER, channel.K_L, 0]])
    matrix = coupling[None, :, :] * (1j * omega * values["l_external"])[:, None, None]
    matrix = matrix + own[:, None, None] * np.eye(3)[None, :, :]
    return matrix


def shunt_admittance(values, frequency, weight):
    """Shunt arm at one node: ground and Debye branches of each line and the two mutual capacitors."""
    omega = 2 * np.pi * frequency
    total = values["c"] * weight
    mutual = channel.K_C * total
    debye = sum(1j * omega * extra / (1 + 1j * omega * resistance * extra)
                for resistance, extra in channel.debye_branches(total))
    ground = np.array([total - mutual, total - 2 * mutual, total - mutual])
    matrix = np.zeros((frequency.size, 3, 3), dtype=complex)
    for line in range(3):
        matrix[:, line, line] = 1j * omega * ground[line] + debye
    for first, second in ((0, 1), (2, 1)):
        matrix[:, first, first] += 1j * omega * mutual
        matrix[:, second, second] += 1j * omega * mutual
        matrix[:, first, second] -= 1j * omega * mutual
        matrix[:, second, first] -= 1j * omega * mutual
    return matrix


def ladder_abcd(frequency):
    values = channel.section_values()
    identity = np.broadcast_to(np.eye(3), (frequency.size, 3, 3))
    zero = np.zeros((frequency.size, 3, 3), dtype=complex)

    def shunt(weight):
        return np.block([[identity, zero], [shunt_admittance(values, frequency, weight), identity]])

    series = np.block([[identity, series_impedance(values, frequency)], [zero, identity]])
    total = shunt(0.5)
    for section in range(1, channel.SECTIONS + 1):
        total = total @ series @ shunt(0.5 if section == channel.SECTIONS else 1.0)
    return total


def ladder_s(frequency):
    """Six-port S-parameters of the ladder between 50 ohm ports, near ends first.

    With V1 = A V2 - B I2 and I1 = C V2 - D I2 (currents into the ports), the incident and
    reflected waves are both linear in (V2, I2), which stays well conditioned down to DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    abcd = ladder_abcd(frequency)
    a, b, c, d = abcd[:, :3, :3], abcd[:, :3, 3:], abcd[:, 3:, :3], abcd[:, 3:, 3:]
    identity = np.broadcast_to(np.eye(3), a.shape)
    incident = np.block([[a + Z0 * c, -(b + Z0 * d)], [identity, Z0 * identity]])
    reflected = np.block([[a - Z0 * c, -(b - Z0 * d)], [identity, -Z0 * identity]])
    return reflected @ np.linalg.inv(incident)


def onset_delay(frequency, transfer):
    """Time at which the impulse response first reaches ONSET of its peak."""
    points = 2 * (frequency.size - 1)
    impulse = np.fft.irfft(transfer, n=points)
    step = 1 / (points * (frequency[1] - frequency[0]))
    peak = np.max(np.abs(impulse))
    return float(np.argmax(np.abs(impulse) >= ONSET * peak) * step)


class RationalFit:
    """Pole-residue fit of one transfer with a pure delay behind it."""

    def __init__(self, frequency, transfer, delay):
        self.delay = delay
        residual = transfer * np.exp(2j * np.pi * frequency * delay)
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                               s=residual[:, None, None], z0=Z0)
        fitter = VectorFitting(network)
        fitter.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX)
        self.poles = np.asarray(fitter.poles)
        self.residues = np.asarray(fitter.residues)[0]
        self.constant = float(np.real(np.asarray(fitter.constant_coeff)[0]))
        self.rms_error = float(fitter.get_rms_error())
        if not self.rms_error < FIT_LIMIT:
            raise FitError(f"the vector fit misses by {self.rms_error:.2g} rms")

    def _terms(self):
        """Poles and residues with each complex pair written out."""
        poles, residues = [], []
        for pole, residue in zip(self.poles, self.residues):
            poles.append(pole)
            residues.append(residue)
            if pole.imag != 0:
                poles.append(np.conj(pole))
                residues.append(np.conj(residue))
        return np.array(poles), np.array(residues)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        poles, residues = self._terms()
        rational = self.constant + np.sum(residues[None, :] / (s[:, None] - poles[None, :]), axis=1)
        return rational * np.exp(-s * self.delay)

    def ramp(self, time):
        """Response to a unit ramp starting at zero, from the poles and residues in closed form."""
        time = np.clip(np.asarray(time, dtype=float) - self.delay, 0.0, None)
        poles, residues = self._terms()
        terms = residues[None, :] / poles[None, :] * (
            (np.exp(poles[None, :] * time[:, None]) - 1) / poles[None, :] - time[:, None])
        return np.real(self.constant * time + np.sum(terms, axis=1))

    def step(self, time, edge=1e-12):
        """Response to a unit step with a linear edge of the given length starting at zero."""
        time = np.asarray(time, dtype=float)
        return (self.ramp(time) - self.ramp(time - edge)) / edge

    def pulse(self, time, width, edge, start):
        """Response to a unit trapezoid as in trapezoid_spectrum, in the time domain."""
        time = np.asarray(time, dtype=float) - start
        return (self.ramp(time) - self.ramp(time - edge) - self.ramp(time - width) + self.ramp(time - width - edge)) / edge


class ChannelFit:
    """Vector fits of the package ladder's victim transfer and crosstalk."""

    def __init__(self, frequency, s_parameters):
        self.frequency = frequency
        self.s = s_parameters
        self.transfers = {name: s_parameters[:, out, into] for name, (out, into) in TRANSFERS.items()}
        self.delay = onset_delay(frequency, self.transfers["thru"])
        fitting = frequency <= FIT_TOP
        take = slice(None, None, int(round(FIT_STEP / GRID_STEP)))
        self.fits = {name: RationalFit(frequency[fitting][take], transfer[fitting][take], self.delay)
                     for name, transfer in self.transfers.items()}

    @classmethod
    def from_ladder(cls):
        frequency = np.arange(int(round(GRID_TOP / GRID_STEP)) + 1) * GRID_STEP
        return cls(frequency, ladder_s(frequency))

    def level_db(self, name, at=1e9):
        index = int(round(at / GRID_STEP))
        return 20 * math.log10(abs(self.transfers[name][index]))

    def pulse_error(self, name="thru"):
        """The fit's time-domain pulse against the inverse FFT of the ladder's transfer."""
        time, reference = pulse_response(self.frequency, self.transfers[name], PULSE_WIDTH, PULSE_EDGE,
                                         PULSE_START, 1e-12)
        shown = time <= 3e-9
        fitted = self.fits[name].pulse(time[shown], PULSE_WIDTH, PULSE_EDGE, PULSE_START)
        return compare_pulses(time[shown], fitted, time[shown], reference[shown], (0, 3e-9 - 1e-12))

    def second_neighbour_step(self, swing, step, length=2e-9):
        """Far-end voltage of the line two over when its source behind 50 ohm steps by swing."""
        time = np.arange(int(round(length / step))) * step
        return swing / 2 * self.fits["fext_second"].step(time, edge=30e-12)

    def check(self):
        thru = self.pulse_error("thru")
        left = self.pulse_error("fext_left")
        return {
            "channel_loss_db": -self.level_db("thru"),
            "channel_fext_left_db": self.level_db("fext_left"),
            "channel_fext_right_db": self.level_db("fext_right"),
            "channel_fext_second_db": self.level_db("fext_second"),
            "channel_delay_ps": self.delay * 1e12,
            "fit_pulse_error_pct": 100 * thru["rms_error"],
            "fit_pulse_peak_error_pct": 100 * abs(thru["peak"] / thru["reference_peak"] - 1),
            "fit_fext_pulse_error_pct": 100 * left["rms_error"],
            "fit_rms_error": max(fit.rms_error for fit in self.fits.values()),
        }
