"""Measurements of the lane runs: bit comparison, eye opening and energy per bit."""

import numpy as np


class MeasureError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1), one bit a step, the seven-bit state's top bit first."""
    if not 0 < state < 128:
        raise MeasureError("PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of bits")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def compare_bits(sent, received, count, max_lag):
    """Errors of the first `count` received bits against the sent ones at the best lag.

    The sent stream must hold at least max_lag + count bits. Polarity is never flipped, so an
    inverted lane counts every bit as an error.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if count <= 0 or received.size < count:
        raise MeasureError(f"only {received.size} bits received, {count} needed")
    if sent.size < max_lag + count:
        raise MeasureError("the sent stream is shorter than the lag window")
    window = received[:count]
    errors = [int(np.sum(sent[lag:lag + count] != window)) for lag in range(max_lag + 1)]
    lag = int(np.argmin(errors))
    return errors[lag], count, lag


def sample_digital(time, value, strobe, threshold, edge="falling"):
    """Logic levels of `value` at each crossing of `strobe` through threshold."""
    time, value, strobe = (np.asarray(array, dtype=float) for array in (time, value, strobe))
    if time.size < 2 or value.shape != time.shape or strobe.shape != time.shape:
        raise MeasureError("waveforms are missing or of unequal length")
    if np.any(~np.isfinite(value)) or np.any(~np.isfinite(strobe)):
        raise MeasureError("waveform holds non-finite values")
    above = strobe > threshold
    if edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    crossing = time[index] + (threshold - strobe[index]) * (time[index + 1] - time[index]) / (
        strobe[index + 1] - strobe[index])
    return crossing, (np.interp(crossing, time, value) > threshold).astype(np.int8)


def eye_opening(time, value, bits, ui, first, polarity=1, phases=64):
    """Inner eye height and width of a waveform that carries `bits`.

    Bit k occupies [first + k*ui, first + (k+1)*ui). At each of `phases` sampling phases the
    height is the lowest one less the highest zero (times polarity). Returns the best height,
    the width in UI of the longest run of phases with an open eye (wrapping round the UI), and
    the middle of that run as a share of the UI (the best phase where no phase is open). The
    width is only whole when the eye lies inside the window, which eye_centred arranges.
    """
    bits = _bits(bits, "bits")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape or np.any(~np.isfinite(value)):
        raise MeasureError("waveform is missing or garbled")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if ui <= 0 or polarity not in (1, -1):
        raise MeasureError("bad unit interval or polarity")
    if bits.min() == bits.max():
        raise MeasureError("the bits hold a single level, so no eye can be read")
    last = first + bits.size * ui
    if first < time[0] or last > time[-1] + 1e-15:
        raise MeasureError("the waveform does not span the bits")
    offsets = np.arange(phases) / phases * ui
    starts = first + np.arange(bits.size) * ui
    heights = np.empty(phases)
    for index, offset in enumerate(offsets):
        sampled = polarity * np.interp(starts + offset, time, value)
        heights[index] = sampled[bits == 1].min() - sampled[bits == 0].max()

    open_phases = np.concatenate([heights > 0, heights > 0])
    run = best = 0
    end = None
    for index, flag in enumerate(open_phases):
        run = run + 1 if flag else 0
        if run > best:
            best, end = run, index
    best = min(best, phases)
    if best == 0:
        return float(heights.max()), 0.0, float(np.argmax(heights)) / phases
    centre = ((end - (best - 1) / 2) / phases) % 1.0
    return float(heights.max()), best / phases, centre


def open_run(heights):
    """Longest run of positive heights and the index at its middle (None where none is open)."""
    run = best = 0
    end = None
    for index, height in enumerate(heights):
        run = run + 1 if height > 0 else 0
        if run > best:
            best, end = run, index
    if best == 0:
        return 0, None
    return best, end - (best - 1) / 2


def eye_centred(time, value, bits, ui, first, polarity=1, phases=64):
    """Eye opening read in a window centred on the eye.

    The heights are first scanned from half a UI before to half a UI after the nominal window,
    the middle of the longest open run is taken as the centre, and the eye is read again in the
    window that puts that centre in its middle.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = _bits(bits, "bits")
    scan = []
    for index in range(-phases // 2, phases + phases // 2):
        offset = index / phases * ui
        height, _, _ = eye_opening(time, value, bits, ui, first + offset, polarity, phases=1)
        scan.append(height)
    best, centre = open_run(scan)
    if centre is None:
        centre = int(np.argmax(scan))
    shift = ((centre - phases // 2) / phases - 0.5) * ui
    height, width, middle = eye_opening(time, value, bits, ui, first + shift, polarity, phases)
    return height, width, (middle + shift / ui) % 1.0


def energy_per_bit(powers, rate, shared=(), share=1.0):
    """Energy per bit in joules from average supply powers in watts.

    `powers` are charged whole to the bit; `shared` powers (the clock paths) are charged at
    `share` each.
    """
    if rate <= 0 or not 0 < share <= 1:
        raise MeasureError("bad bit rate or share")
    values = list(powers) + list(shared)
    if not values or any(not np.isfinite(power) for power in values):
        raise MeasureError("supply powers are missing or not finite")
    if any(power < 0 for power in values):
        raise MeasureError("a supply delivers negative power, so its sign or probe is wrong")
    return (sum(powers) + share * sum(shared)) / rate


def average_power(time, voltage, current, start, stop):
    """Average power delivered by a supply between start and stop (current out of its + node)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or current.shape != time.shape or np.any(~np.isfinite(current)):
        raise MeasureError("supply current is missing or garbled")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(voltage * np.mean(np.interp(grid, time, current)))


def transmit_latency(time, pad, bits, first, ui, longest):
    """Delay from `first` to the centre of bit 0 at a transmitter's pad, at most `longest`.

    The pad's crossings of its mid level give the phase of the bit edges. The whole UIs are those
    at which the pad's levels at the bit centres repeat the bits, and exactly one count must fit.
    """
    bits = _bits(bits, "bits")
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    if time.size < 2 or pad.shape != time.shape or np.any(~np.isfinite(pad)):
        raise MeasureError("pad waveform is missing or garbled")
    if ui <= 0 or longest <= 0:
        raise MeasureError("bad unit interval or latency bound")
    after = time > first
    threshold = (pad[after].max() + pad[after].min()) / 2 if after.any() else 0.0
    above = pad > threshold
    index = np.nonzero((above[:-1] != above[1:]) & after[:-1])[0]
    if index.size < 4:
        raise MeasureError("the pad has too few edges")
    crossings = time[index] + (threshold - pad[index]) * (time[index + 1] - time[index]) / (
        pad[index + 1] - pad[index])
    edge = np.angle(np.mean(np.exp(2j * np.pi * (crossings - first) / ui))) / (2 * np.pi) % 1.0
    centre = (edge + 0.5) % 1.0

    fits = []
    for whole in range(int(longest / ui) + 1):
        latency = (whole + centre) * ui
        centres = first + latency + np.arange(bits.size) * ui
        if latency > longest or centres[-1] > time[-1]:
            break
        levels = (np.interp(centres, time, pad) > threshold).astype(np.int8)
        if np.array_equal(levels, bits):
            fits.append(latency)
    if len(fits) != 1:
        raise MeasureError(f"{len(fits)} latencies fit the bits at the pad, not one")
    return float(fits[0])


def eye_midpoint(time, value, bits, ui, first, phase, polarity=1):
    """Midway between the mean one and the mean zero of a waveform sampled at a phase of each bit.

    Bit k is sampled at first + (k + shift + phase) * ui, where the whole-bit shift of -1, 0 or 1
    is the one that opens the eye widest, because a phase read modulo one UI loses it. The two
    means are taken apart, so a stream with more ones than zeros does not pull the midpoint.
    """
    bits = _bits(bits, "bits")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape or np.any(~np.isfinite(value)):
        raise MeasureError("waveform is missing or garbled")
    if bits.min() == bits.max():
        raise MeasureError("the bits hold a single level, so no midpoint can be read")
    if polarity not in (1, -1):
        raise MeasureError("bad polarity")
    best = None
    for shift in (-1, 0, 1):
        moments = first + (np.arange(bits.size) + shift + phase) * ui
        if moments[0] < time[0] or moments[-1] > time[-1]:
            continue
        sampled = np.interp(moments, time, value)
        signed = polarity * sampled
        opening = signed[bits == 1].min() - signed[bits == 0].max()
        if best is None or opening > best[0]:
            best = (opening, (sampled[bits == 1].mean() + sampled[bits == 0].mean()) / 2)
    if best is None:
        raise MeasureError("the waveform does not span the bits")
    if best[0] <= 0:
        raise MeasureError("the eye is closed at that phase, so its midpoint means nothing")
    return float(best[1])
