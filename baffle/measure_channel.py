from pathlib import Path

import numpy as np

from baffle.measure import MeasureError


def checked(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def port_transfer(port_voltage, source_voltage=1.0):
    """S21 between matched ports: twice the far-port voltage over the open-circuit source."""
    voltage = checked(port_voltage, "port voltage", complex)
    if source_voltage == 0 or not np.isfinite(source_voltage):
        raise MeasureError("source voltage must be finite and nonzero")
    return 2 * voltage / source_voltage


def magnitude_db(transfer):
    magnitude = np.abs(checked(transfer, "transfer", complex))
    if np.any(magnitude == 0):
        raise MeasureError("transfer has a zero, so its level in dB is unbounded")
    return 20 * np.log10(magnitude)


def insertion_loss_db(transfer):
    """Loss as a positive number of dB."""
    return -magnitude_db(transfer)


def crosstalk_db(transfer):
    """Coupled level, negative dB below the aggressor."""
    return magnitude_db(transfer)


def value_at(frequency, values, at):
    frequency = checked(frequency, "frequency")
    values = checked(values, "values", complex if np.iscomplexobj(values) else float)
    if frequency.shape != values.shape:
        raise MeasureError(f"frequency {frequency.shape} and values {values.shape} differ in shape")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be strictly increasing")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.iscomplexobj(values):
        return np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag)
    return float(np.interp(at, frequency, values))


def trapezoid_spectrum(frequency, width, edge, start):
    """Unit pulse with linear edges, width at half height, rising from zero at start."""
    centre = start + edge / 2 + width / 2
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(frequency, transfer, width, edge, start, step):
    """Response of a transfer function to a trapezoidal pulse, by inverse FFT.

    The grid must run from DC in equal steps. Its step sets the period of the result, so the
    response must settle within 1 / df. Times run from 0 in steps no longer than step.
    """
    frequency = checked(frequency, "frequency")
    transfer = checked(transfer, "transfer", complex)
    if frequency.shape != transfer.shape:
        raise MeasureError(f"frequency {frequency.shape} and transfer {transfer.shape} differ in shape")
    if frequency.size < 2 or frequency[0] != 0:
        raise MeasureError("frequency must start at DC")
    spacing = frequency[1]
    if spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise MeasureError("frequency must be evenly spaced")
    if min(width, edge, step) <= 0:
        raise MeasureError("width, edge and step must be positive")

    points = 2 * (frequency.size - 1)
    while points * spacing * step < 1:
        points *= 2
    spectrum = transfer * trapezoid_spectrum(frequency, width, edge, start)
    spectrum[0] = spectrum[0].real
    voltage = np.fft.irfft(spectrum, n=points) * points * spacing
    time = np.arange(points) / (points * spacing)
    return time, voltage


def compare_pulses(time, voltage, reference_time, reference_voltage, window):
    """Peak, peak time and RMS error of voltage against a reference, over a time window."""
    time = checked(time, "time")
    voltage = checked(voltage, "voltage")
    reference_time = checked(reference_time, "reference time")
    reference_voltage = checked(reference_voltage, "reference voltage")
    if time.shape != voltage.shape or reference_time.shape != reference_voltage.shape:
        raise MeasureError("each time axis must match its voltage")
    low, high = window
    if not (reference_time[0] <= low < high <= reference_time[-1]) or not (time[0] <= low and high <= time[-1]):
        raise MeasureError("window must lie inside both waveforms")

    inside = (reference_time >= low) & (reference_time <= high)
    grid = reference_time[inside]
    expected = reference_voltage[inside]
    measured = np.interp(grid, time, voltage)
    peak = np.max(np.abs(expected))
    return {
        "peak": measured[np.argmax(np.abs(measured))],
        "reference_peak": expected[np.argmax(np.abs(expected))],
        "peak_time": grid[np.argmax(np.abs(measured))],
        "reference_peak_time": grid[np.argmax(np.abs(expected))],
        "rms_error": np.sqrt(np.mean((measured - expected) ** 2)) / peak,
    }


def read_wrdata(path, complex_columns=False):
    """Columns of an ngspice wrdata file with a single scale: scale, then each vector."""
    path = Path(path)
    table = np.loadtxt(path, skiprows=1 if path.read_text().lstrip()[:1].isalpha() else 0, ndmin=2)
    if table.size == 0:
        raise MeasureError(f"{path} holds no data")
    scale = table[:, 0]
    if complex_columns:
        if (table.shape[1] - 1) % 2:
            raise MeasureError(f"{path} does not hold real and imaginary pairs")
        return scale, [table[:, column] + 1j * table[:, column + 1] for column in range(1, table.shape[1], 2)]
    return scale, [table[:, column] for column in range(1, table.shape[1])]
