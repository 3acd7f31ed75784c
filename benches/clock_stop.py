import os
import sys
from pathlib import Path

import numpy as np

SENT = "v(xclock.serial)"          # the final mux's output, a CMOS level ahead of the driver
FAR = "v(ck)"                      # rx_clock's spine output
PERIOD = 1e-9
SETTLE = 3e-9                      # after the last sent edge, before the pause is counted
TAIL = 2e-9                        # the run's last sent edges, whose far edges may come after its end
AROUND = 10                        # cycles before the stop whose pulses are read
SHORTEST_PAUSE = 10 * PERIOD


class StopError(Exception):
    pass


def read_waves(path):
    """wrdata output with vector names, one time column, as {name: array}."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            values = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise StopError(f"unreadable waveforms in {path}: {error}") from None
    if not names or names[0] != "time" or values.shape[1] != len(names) or values.shape[0] < 100:
        raise StopError(f"waveforms in {path} are garbled")
    waves = {name.lower(): values[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise StopError(f"time does not rise through {path}")
    return waves


def crossings(time, value, level):
    """Times of the crossings of level and their sense, +1 rising and -1 falling."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = value[index], value[index + 1]
    moments = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    return moments, np.where(above[index + 1], 1, -1)


def pulses(moments, senses, start, stop):
    """Shortest high and low pulse between crossings inside [start, stop], None where there is none."""
    inside = (moments >= start) & (moments <= stop)
    moments, senses = moments[inside], senses[inside]
    widths = np.diff(moments)
    high = widths[senses[:-1] > 0]
    low = widths[senses[:-1] < 0]
    return (high.min() if high.size else None), (low.min() if low.size else None)


def analyse(time, sent, far, level):
    sent_at, sent_sense = crossings(time, sent, level)
    far_at, far_sense = crossings(time, far, level)
    if sent_at.size < 4 * AROUND:
        raise StopError(f"only {sent_at.size} sent edges")

    # PAUSE
    gaps = np.diff(sent_at)
    longest = int(np.argmax(gaps))
    if gaps[longest] < SHORTEST_PAUSE:
        raise StopError(f"the sent clock never pauses: longest gap {gaps[longest] * 1e9:.2f} ns")
    stop, restart = sent_at[longest], sent_at[longest + 1]
    end = time[-1]

    # LATENCY, FROM THE LAST RISING EDGES BEFORE THE STOP
    sent_rises = sent_at[(sent_sense > 0) & (sent_at <= stop)][-AROUND:]
    far_rises = far_at[(far_sense > 0) & (far_at <= stop + SETTLE)][-AROUND:]
    if sent_rises.size < AROUND or far_rises.size < AROUND:
        raise StopError("fewer than ten cycles before the stop")
    delays = far_rises - sent_rises
    if delays.min() <= 0 or delays.max() >= SETTLE or delays.max() - delays.min() > 0.1 * PERIOD:
        raise StopError("the far clock before the stop does not follow the sent one")
    latency = float(np.median(delays))

    # EDGES
    pause_edges = int(np.count_nonzero((far_at > stop + SETTLE) & (far_at < restart)))
    sent_after = sent_at[(sent_sense > 0) & (sent_at >= restart) & (sent_at <= end - TAIL)]
    if sent_after.size < AROUND:
        raise StopError(f"only {sent_after.size} cycles after the restart")
    # each far edge within half a period of its sent edge's latency
    last = sent_after[-1] + latency + PERIOD / 2
    far_count = int(np.count_nonzero((far_sense > 0) & (far_at >= restart) & (far_at <= last)))
    sent_count = int(sent_after.size)

    # PULSES
    stop_high, stop_low = pulses(far_at, far_sense, stop - AROUND * PERIOD, stop + SETTLE)
    start_high, start_low = pulses(far_at, far_sense, restart, end)
    widths = {"stop_high": stop_high, "stop_low": stop_low, "start_high": start_high, "start_low": start_low}
    for name, width in widths.items():
        if width is None:
            raise StopError(f"no {name.replace('_', ' ')} pulse at the far clock")
    return {
        "pause_ns": (restart - stop) * 1e9,
        "latency_ps": latency * 1e12,
        "pause_edges": pause_edges,
        "restart_cycles": sent_count,
        "restart_missing": sent_count - far_count,
        **{f"{name}_ps": width * 1e12 for name, width in widths.items()},
        "shortest_pulse_ps": min(widths.values()) * 1e12,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(argv[2] if len(argv) > 2 else os.environ["SIGNOFF_VDD"])
        waves = read_waves(folder / "clock_stop.dat")
        for name in (SENT, FAR):
            if name not in waves:
                raise StopError(f"no {name} in the waveforms")
        figures = analyse(waves["time"], waves[SENT], waves[FAR], vdd / 2)
    except (KeyError, ValueError) as error:
        print(f"clock_stop: no supply voltage ({error})", file=sys.stderr)
        return 1
    except StopError as error:
        print(f"clock_stop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
