import numpy as np
from scipy.ndimage import correlate1d
from scipy.signal import fftconvolve
from scipy.special import ndtr

from baffle import measure
from baffle.rate import UI

STEP = UI / 200                 # time grid of responses and sampling phases, at every rate
VOLT_STEP = 0.1e-3              # voltage bin of the histograms
JITTER_SPAN = 8.0               # jitter and noise kernels reach this many sigma


class EyeError(ValueError):
    pass


def checked_response(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 8 or not np.all(np.isfinite(array)):
        raise EyeError(f"{name} response is missing or garbled")
    return array


class Responses:
    """Edge responses of the front-end output on the STEP grid, each starting at its source edge.

    A rising or falling victim edge changes the output by `rising` or `falling` after the edge,
    and the output rests at `low` and `high` for long runs of zeros and ones. A neighbour's edge
    adds `crosstalk[(name, victim_bit, edge_bit)]`, taken with the victim held at that bit.
    Values are turned so that a one lies above a zero. Bits last ui seconds.
    """

    def __init__(self, rising, falling, low, high, crosstalk, ui=UI):
        if not np.isfinite(low) or not np.isfinite(high) or high == low:
            raise EyeError("the high and low levels are missing or equal")
        if not STEP * 20 <= ui <= 1e-9:
            raise EyeError(f"a unit interval of {ui * 1e12:.1f} ps is outside the time grid's range")
        self.ui = ui
        self.polarity = 1.0 if high > low else -1.0
        sign = self.polarity
        self.low = sign * low
        self.high = sign * high
        self.rising = sign * checked_response(rising, "rising")
        self.falling = sign * checked_response(falling, "falling")
        self.crosstalk = {key: sign * checked_response(value, f"crosstalk {key}") for key, value in crosstalk.items()}
        self.memo = {}
        if self.rising[-1] <= 0 or self.falling[-1] >= 0:
            raise EyeError("the victim's rising and falling responses do not settle on opposite sides")

    @property
    def length(self):
        return max(self.rising.size, self.falling.size) * STEP

    def victim(self, edge_bit, delay):
        return sample(self.rising if edge_bit else self.falling, delay)

    def neighbour(self, name, victim_bit, edge_bit, delay):
        try:
            response = self.crosstalk[(name, victim_bit, edge_bit)]
        except KeyError:
            raise EyeError(f"no crosstalk response for {name} with the victim at {victim_bit}") from None
        return sample(response, delay)

    def middle_delay(self):
        """Time from the source edge to half the rising step."""
        half = self.rising[-1] / 2
        index = int(np.argmax(self.rising >= half))
        return index * STEP


def sample(response, delay):
    """Response at the given delays after its edge: zero before, its last value after its end."""
    delay = np.asarray(delay, dtype=float)
    grid = np.arange(response.size) * STEP
    return np.interp(delay, grid, response, left=0.0, right=response[-1])


# HISTOGRAMS

class Axis:
    """Voltage bins of VOLT_STEP from start."""

    def __init__(self, start, size):
        self.start = start
        self.size = size

    @classmethod
    def spanning(cls, low, high):
        start = np.floor(low / VOLT_STEP) * VOLT_STEP
        return cls(start, int(np.ceil((high - start) / VOLT_STEP)) + 2)


def shifted(histograms, amounts):
    """Each row moved up by its own amount in volts, split between the two nearest bins."""
    bins = np.asarray(amounts, dtype=float) / VOLT_STEP
    whole = np.floor(bins).astype(int)
    part = (bins - whole)[:, None]
    size = histograms.shape[1]
    if np.any(whole < -size) or np.any(whole >= size):
        raise EyeError("a response moves the histogram off its axis")
    index = np.arange(size)[None, :] - whole[:, None]
    below = np.where((index >= 0) & (index < size), np.take_along_axis(histograms, np.clip(index, 0, size - 1), 1), 0.0)
    index = index - 1
    above = np.where((index >= 0) & (index < size), np.take_along_axis(histograms, np.clip(index, 0, size - 1), 1), 0.0)
    return (1 - part) * below + part * above


def victim_histograms(responses, times, cursor):
    """Distribution of the victim's own waveform at each sampling time, with bit 0 fixed at cursor.

    Bits are equally likely and independent. The sum over edges depends on neighbouring bits,
    so it is built bit by bit with the previous bit as state.
    """
    ui = responses.ui
    oldest = -int(np.ceil(responses.length / ui)) - 1
    newest = int(np.floor(times.max() / ui))
    swing = abs(responses.high - responses.low)
    axis = Axis.spanning(min(responses.low, responses.high) - swing - 0.05,
                         max(responses.low, responses.high) + swing + 0.05)
    start = np.zeros((times.size, axis.size))
    states = []
    for level in (responses.low, responses.high):
        histogram = start.copy()
        histogram[:, int(round((level - axis.start) / VOLT_STEP))] = 0.5
        states.append(histogram)

    for bit in range(oldest, newest + 1):
        delay = times - bit * ui
        rise = responses.victim(1, delay)
        fall = responses.victim(0, delay)
        new = []
        for value in (0, 1):
            if bit == 0 and value != cursor:
                new.append(np.zeros_like(start))
                continue
            weight = 1.0 if bit == 0 else 0.5
            same = states[value]
            other = shifted(states[1 - value], rise if value else fall)
            new.append(weight * (same + other))
        states = new
    total = states[0] + states[1]
    return axis, total / total.sum(axis=1, keepdims=True)


def neighbour_histograms(times, edge_response, length, ui=UI):
    """Distribution of one neighbour's crosstalk at each sampling time; bits independent and equally likely.

    edge_response(edge_bit, delays) gives the change after a rising (1) or falling (0) edge, and
    the response has settled `length` after its edge.
    """
    oldest = -int(np.ceil(length / ui)) - 1
    newest = int(np.floor(times.max() / ui)) + 1
    reach = 0.0
    for bit in range(oldest, newest + 1):
        delay = times - bit * ui
        reach += max(np.abs(edge_response(1, delay)).max(), np.abs(edge_response(0, delay)).max())
    axis = Axis.spanning(-reach - 2 * VOLT_STEP, reach + 2 * VOLT_STEP)
    zero = int(round(-axis.start / VOLT_STEP))
    states = [np.zeros((times.size, axis.size)) for _ in range(2)]
    states[0][:, zero] = 0.5
    states[1][:, zero] = 0.5

    for bit in range(oldest, newest + 1):
        delay = times - bit * ui
        rise = edge_response(1, delay)
        fall = edge_response(0, delay)
        states = [0.5 * (states[0] + shifted(states[1], fall)), 0.5 * (states[1] + shifted(states[0], rise))]
    total = states[0] + states[1]
    return axis, total / total.sum(axis=1, keepdims=True)


def gaussian_kernel(sigma, step):
    """Probabilities of a normal variable in cells of width step, centred on zero, out to JITTER_SPAN sigma."""
    if sigma <= 0:
        return np.ones(1)
    reach = int(np.ceil(JITTER_SPAN * sigma / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step / sigma
    kernel = np.diff(ndtr(edges))
    return kernel / kernel.sum()


def convolved(first_axis, first, second_axis, second):
    """Distributions of the sum of two independent values, row by row."""
    result = np.clip(fftconvolve(first, second, axes=1), 0.0, None)
    return Axis(first_axis.start + second_axis.start, result.shape[1]), result


def lower_quantile(axis, histograms, probability):
    """Value below which `probability` of each row lies."""
    cumulative = np.cumsum(histograms, axis=1)
    index = np.argmax(cumulative >= probability, axis=1)
    return axis.start + index * VOLT_STEP


def upper_quantile(axis, histograms, probability):
    """Value above which `probability` of each row lies."""
    cumulative = np.cumsum(histograms[:, ::-1], axis=1)
    index = np.argmax(cumulative >= probability, axis=1)
    return axis.start + (histograms.shape[1] - 1 - index) * VOLT_STEP


SKEW_REACH = 40                 # steps of neighbour skew served from one shared histogram


def skewed_neighbour(responses, name, cursor, times, skew):
    """A neighbour's histograms with its edges skew later, from one set computed per neighbour.

    The skew is rounded to the time step, so that it only selects rows of a set computed over a
    longer span of sampling times.
    """
    shift = int(round(skew / STEP))

    def edge_response(edge_bit, delay):
        return responses.neighbour(name, cursor, edge_bit, delay)

    if abs(shift) > SKEW_REACH:
        return neighbour_histograms(times - shift * STEP, edge_response, responses.length, responses.ui)
    key = (name, cursor, times[0], times.size)
    if key not in responses.memo:
        wide = times[0] + (np.arange(times.size + 2 * SKEW_REACH) - SKEW_REACH) * STEP
        responses.memo[key] = neighbour_histograms(wide, edge_response, responses.length, responses.ui)
    axis, histograms = responses.memo[key]
    first = SKEW_REACH - shift
    return axis, histograms[first:first + times.size]


# STATISTICAL EYE

def statistical(responses, neighbours, noise, jitter, ber, second=None):
    """Eye height and width at one error ratio, from the victim, its neighbours, noise and jitter.

    neighbours lists (name, skew): each neighbour's edges arrive skew seconds after the victim's.
    second lists the step responses of the second neighbours at the output with a one above a
    zero, each taken as linear.
    noise is the rms noise at the front-end output, jitter the rms sampling jitter. Height and
    width are read from the quantiles at ber of the one and zero distributions.
    """
    if ber <= 0 or ber >= 0.5 or noise < 0 or jitter < 0:
        raise EyeError("bad error ratio, noise or jitter")
    ui = responses.ui
    middle = responses.middle_delay()
    weights = gaussian_kernel(jitter, STEP)
    reach = (weights.size - 1) // 2
    phases = int(round(2 * ui / STEP))
    times = middle - ui / 2 + (np.arange(phases + 2 * reach) - reach) * STEP

    noise_kernel = gaussian_kernel(noise, VOLT_STEP)
    noise_axis = Axis(-(noise_kernel.size - 1) // 2 * VOLT_STEP, noise_kernel.size)
    further = []
    for response in second or ():
        response = checked_response(response, "second neighbour")

        def edge_response(edge_bit, delay, response=response):
            return (1 if edge_bit else -1) * sample(response, delay)
        further.append(neighbour_histograms(times, edge_response, response.size * STEP, ui))

    quantiles = []
    for cursor in (0, 1):
        key = (times[0], times.size, cursor)
        if key not in responses.memo:
            responses.memo[key] = victim_histograms(responses, times, cursor)

        # Everything that does not depend on the victim's own bits is gathered on a short axis
        # first, so that the long victim axis is convolved once.
        axis, others = noise_axis, np.broadcast_to(noise_kernel, (times.size, noise_kernel.size))
        for name, skew in neighbours:
            axis, others = convolved(axis, others, *skewed_neighbour(responses, name, cursor, times, skew))
        for other_axis, other in further:
            axis, others = convolved(axis, others, other_axis, other)
        axis, total = convolved(*responses.memo[key], axis, others)

        mixed = correlate1d(total, weights, axis=0, mode="constant")[reach:reach + phases]
        if cursor:
            quantiles.append(lower_quantile(axis, mixed, ber))
        else:
            quantiles.append(upper_quantile(axis, mixed, ber))

    heights = quantiles[1] - quantiles[0]
    sampled = times[reach:reach + phases]
    best, middle_index = measure.open_run(heights)
    centre = sampled[int(round(middle_index))] if middle_index is not None else sampled[int(np.argmax(heights))]
    return {"height": float(heights.max()), "width": best * STEP / ui, "centre": float(centre),
            "times": sampled, "heights": heights,
            "ones": responses.polarity * quantiles[1], "zeros": responses.polarity * quantiles[0]}


# WAVEFORM FROM BITS

def waveform(responses, victim, aggressors, skews=None, step=STEP):
    """Front-end output for a victim bit stream and its neighbours' streams, bit 0 starting at time 0.

    aggressors maps a neighbour's name to its bits; its edges arrive skews[name] after the victim's.
    The line rests at the first bit's level before the stream. Values keep the output's own sign.
    """
    victim = measure_bits(victim, "victim")
    ui = responses.ui
    time = np.arange(int(round((victim.size * ui + responses.length) / step))) * step
    value = np.full(time.size, responses.high if victim[0] else responses.low)
    for index in np.flatnonzero(np.diff(victim)) + 1:
        value += responses.victim(int(victim[index]), time - index * ui)
    for name, bits in aggressors.items():
        bits = measure_bits(bits, name)
        skew = (skews or {}).get(name, 0.0)
        for index in np.flatnonzero(np.diff(bits)) + 1:
            for level in (0, 1):
                held = victim_level(victim, time - responses.middle_delay(), ui)
                change = responses.neighbour(name, level, int(bits[index]), time - skew - index * ui)
                value += np.where(held == level, change, 0.0)
    return time, responses.polarity * value


def victim_level(victim, moment, ui=UI):
    index = np.clip(np.floor(np.asarray(moment) / ui).astype(int), 0, victim.size - 1)
    return victim[index]


def measure_bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size < 2 or not np.all((array == 0) | (array == 1)):
        raise EyeError(f"{name} bits are missing or not all 0 and 1")
    return array.astype(np.int8)


def deterministic(responses, victim, aggressors, first, count, lags=4):
    """Eye height and width of the noise-free waveform over bits first to first + count.

    The eye is read as the transistor lane reads its own, at the widest of a few whole-bit lags.
    """
    victim = measure_bits(victim, "victim")
    if first < 0 or count < 2 or first + count > victim.size:
        raise EyeError("the window does not lie inside the victim's bits")
    time, value = waveform(responses, victim, aggressors)
    ui = responses.ui
    best = None
    for lag in range(lags):
        start = (first + lag) * ui
        if start + (count + 1) * ui > time[-1]:
            continue
        height, width, _ = measure.eye_centred(time, value, victim[first:first + count], ui, start,
                                               int(responses.polarity))
        if best is None or (width, height) > (best[1], best[0]):
            best = (height, width)
    if best is None:
        raise EyeError("the waveform is too short for the window")
    return {"height": best[0], "width": best[1]}
