import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from baffle import logic, measure, model, spice, txdata
from baffle.rate import BIT_RATE, UI, unit_interval

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["tx_bit", "tx_clock", "rx_bit", "rx_clock", "lane"]
CHANNEL = ROOT / "benches" / "channel.sp"

PREAMBLE_BITS = 32
SEGMENTS = (0, 128)
SEGMENT_BITS = 127
TAIL_BITS = 12                  # the last word leaves the demux at most one word after the last bit
PROBE_PREAMBLE_BITS = 16
PROBE_BITS = 32
PROBE_TAIL_BITS = 8
AGGRESSOR_STATES = (0x15, 0x5A)
EDGE = 30e-12
SOURCE_OHM = 50
CODES = 32
DAC_CODES = 128
MID_CODE = 64
DAC_BITS = 7
LATENCY_BOUND = 6.5e-9
BITS = 16
VICTIM = 8                      # an inner bit of the model's 16, with a neighbour on each side as in the lane
SUPPLIES = {
    "vdd_txd": "vdd", "vddtx_txd": "vddtx", "vdd_txc": "vdd", "vddtx_txc": "vddtx",
    "vdd_rxd_fe": "vdd", "vddtx_rxd_fe": "vddtx", "vdd_rxd_la": "vdd", "vdd_rxd_slicer": "vdd",
    "vdd_rxc_fe": "vdd", "vddtx_rxc_fe": "vddtx", "vdd_rxc_la": "vdd", "vdd_rxc_spine": "vdd",
    "vdd_delay": "vdd", "vdd_aux": "vdd",
}
SLICER_CLOCKS = {"even": "v(xrx_bit.ck_even_s)", "odd": "v(xrx_bit.ck_odd_bs)"}
DEMUX_CLOCK = "v(xrx_bit.xdemux.k1)"
SLICER_PROBES = ["v(xrx_bit.la2p)", "v(xrx_bit.la2n)", *SLICER_CLOCKS.values()]
# The demux's capture latch must see a decision this long before its clock edge (latch_setup bench,
# held there by the row cell_latch_setup).
LATCH_SETUP = 250e-12
CLOCK_SHARE = 1 / 16

# ENERGY BY BLOCK
# Each bit's reference current is drawn from the supply of the bias it feeds.
BIT_BLOCKS = {
    "transmit": ["vdd_txd", "vddtx_txd"],                 # tree, splitter, driver and pad
    "front_end": ["vdd_rxd_fe", "vddtx_rxd_fe"],          # pad, front end, replica and dummy
    "limiting": ["vdd_rxd_la"],                           # DAC, bias and both stages
    "slicers": ["vdd_rxd_slicer"],                        # slicers, demux and balance inverter
    "delay": ["vdd_delay"],
}
CLOCK_PARTS = {
    "tx": ["vdd_txc", "vddtx_txc"],
    "front_end": ["vdd_rxc_fe", "vddtx_rxc_fe"],
    "limiting": ["vdd_rxc_la"],                           # DAC, bias, stages and converter
    "spine": ["vdd_rxc_spine"],
}
BIT_SUPPLIES = [name for names in BIT_BLOCKS.values() for name in names]
CLOCK_SUPPLIES = [name for names in CLOCK_PARTS.values() for name in names]

class LaneError(RuntimeError):
    pass


def gray(code):
    return code ^ (code >> 1)


def pwl(name, node, times, levels, edge=EDGE, ohm=SOURCE_OHM):
    """A bench PWL source with real edges behind a source resistance."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if before != after:
            points += [(time - edge / 2, before), (time + edge / 2, after)]
    body = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
    return f"V{name} {name}_source 0 PWL({body})\nR{name} {name}_source {node} {ohm}\n"


def raw_pwl(name, node, times, levels, ohm):
    body = " ".join(f"{time:.5e} {level:.4g}" for time, level in zip(times, levels))
    return f"V{name} {name}_source 0 PWL({body})\nR{name} {name}_source {node} {ohm}\n"


def bit_source(name, node, bits, first, ui, high):
    times = first + np.arange(len(bits)) * ui
    return pwl(name, node, times, [high * bit for bit in bits])


class Timing:
    """Bench timing of the transmit tree.

    The local clock's rising edges start at CLOCK_START + n periods. Reset is released in the
    low phase before the edge at `first`, and word n changes at first + 8n UI + WORD_OFFSET, which
    scales with the UI. Bit k leaves the transmitter's pad centred at first + latency + k UI, where
    the latency is read from the probe run at the corner.
    """

    CLOCK_START = 0.5e-9
    FIRST_EDGE = 3
    WORD_OFFSET = 1e-9          # at the default rate
    RX_RELEASE = 14e-9

    def __init__(self, rate, latency=None):
        self.latency = latency
        self.ui = unit_interval(rate)
        self.period = 2 * self.ui
        self.first = self.CLOCK_START + self.FIRST_EDGE * self.period
        self.tx_release = self.first - 0.35 * self.period
        self.rx_release = self.RX_RELEASE

    def clock(self, stop, vdd):
        edges = self.CLOCK_START + np.arange(int(stop / self.period) + 2) * self.period
        times = np.stack([edges, edges + self.ui]).T.reshape(-1) + EDGE / 2
        levels = np.tile([vdd, 0.0], edges.size)
        return list(np.concatenate([[0.0], times])), list(np.concatenate([[0.0], levels]))

    def words(self, bits, vdd):
        whole = len(bits) - len(bits) % txdata.BITS_PER_WORD
        for points in txdata.data_pwl(list(bits[:whole]), self.first, self.WORD_OFFSET * self.ui / UI,
                                      edge=EDGE, ui=self.ui):
            times = [time for time, _ in points]
            levels = [vdd * level for _, level in points]
            yield times, levels

    def pad_start(self, index, latency=None):
        """Start of bit `index` at the transmitter's pad."""
        latency = self.latency if latency is None else latency
        if latency is None:
            raise LaneError("the transmit latency has not been measured")
        return self.first + latency + (index - 0.5) * self.ui


def code_bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def held_code(name, code, count, vdd):
    """DC code inputs behind 1 kohm, bit 0 first."""
    lines = []
    for bit, level in enumerate(code_bits(code, count)):
        lines.append(f"V{name}{bit} {name}{bit}_source 0 {vdd if level else 0}\n"
                     f"R{name}{bit} {name}{bit}_source {name}{bit} 1000")
    return lines


def deck(corner, bits, codes, stop, probes, rate, offset=0, latency=None):
    """The lane deck. With no latency the aggressors are held at mid-level, as in the probe run."""
    vdd = corner["vdd"]
    vddtx = corner["vddtx"]
    ui = 1 / rate
    timing = Timing(rate, latency)
    lines = [f"lane at {corner['name']}, delay codes {codes['delay_even']} and {codes['delay_odd']}, "
             f"DAC codes {codes['dac_bit']} and {codes['dac_clock']}"]
    lines += [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'spice' / level}.sp" for level in LEVELS]
    lines.append(f".include {CHANNEL}")

    # SUPPLIES
    for name, kind in SUPPLIES.items():
        lines.append(f"V{name} {name} 0 {vdd if kind == 'vdd' else vddtx}")
    lines.append("Iref_bit vdd_rxd_la iref_bit 50u")
    lines.append("Iref_clock vdd_rxc_la iref_clock 50u")

    # CLOCK AND RESETS
    lines.append(pwl("ckin", "ckin", *timing.clock(stop, vdd)))
    lines.append(pwl("rstb_tx", "rstb_tx", [0, timing.tx_release], [0, vdd], ohm=1000))
    lines.append(pwl("tx_clock_run", "tx_clock_run", [0], [vdd], ohm=1000))
    lines.append(pwl("rstb_rx", "rstb_rx", [0, timing.rx_release], [0, vdd], ohm=1000))

    # TRANSMIT DATA
    for index, (times, levels) in enumerate(timing.words(bits, vdd)):
        lines.append(raw_pwl(f"d{index}", f"d{index}", times, levels, ohm=200))

    # AGGRESSORS
    count = len(bits)
    for number, state in enumerate(AGGRESSOR_STATES, start=1):
        if latency is None:
            lines.append(f"Vaggressor{number} aggressor{number}_source 0 {vddtx / 2}\n"
                         f"Raggressor{number} aggressor{number}_source aggressor{number}_in {SOURCE_OHM}")
        else:
            aggressor = measure.prbs7(offset + count, state)[offset:]
            lines.append(bit_source(f"aggressor{number}", f"aggressor{number}_in", aggressor,
                                    timing.pad_start(0), ui, vddtx))
        lines.append(f"Rterm{number} aggressor{number}_out term {SOURCE_OHM}")
    lines.append(f"Vterm term 0 {vddtx / 2}")

    # CODES
    lines += held_code("ge", gray(codes["delay_even"]), 5, vdd)
    lines += held_code("go", gray(codes["delay_odd"]), 5, vdd)
    lines += held_code("dac_bit", codes["dac_bit"], DAC_BITS, vdd)
    lines += held_code("dac_clock", codes["dac_clock"], DAC_BITS, vdd)

    # Since the latches gained input inverters, the transient's first operating point at slow needs
    # gmin stepping ahead of source stepping and 1 Tohm shunts at every node. Either alone failed on
    # one of the slow segments, and gmin stepping costs about 30 CPU s a run. reltol of 2e-3 takes a
    # fifth off the transient and moved the front-end eye by 0.3 mV at typical.
    saved = " ".join(probes)
    lines += [
        f".options klu reltol=2e-3 {SHUNT}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 25p {stop:.5e}",
        f"wrdata lane.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# At slow transistors and 0 C the probe deck's first operating point stopped at the clock pad's ESD
# diode with 1 Tohm shunts, on the schematic stage and the extracted one alike, and was found with
# 10 Tohm (and with 10 Gohm, or none). With two delay lines a bit it failed with 10 Tohm too, and was
# found with 100 Tohm (1e11, none and more gmin and source steps failed). A deck whose first
# operating point fails is run again with each larger shunt in turn; every other failure stands.
SHUNT = "rshunt=1e12"
RETRY_SHUNTS = ("rshunt=1e13", "rshunt=1e14")
OP_FAILED = "Transient op failed"


def run(folder, text, environment, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane.sp").write_text(text)
    shunt = SHUNT
    for retry in (*RETRY_SHUNTS, None):
        try:
            _, cpu = spice.ngspice(folder, "lane.sp", environment, timeout)
            break
        except spice.SpiceError:
            log = folder / "lane.log"
            if retry is None or SHUNT not in text or not log.exists() or OP_FAILED not in log.read_text():
                raise
            log.rename(folder / f"lane_op_{shunt.split('=')[1]}.log")
            print(f"{folder.name}: the first operating point failed with {shunt}; again with {retry}",
                  file=sys.stderr)
            (folder / "lane.sp").write_text(text.replace(SHUNT, retry))
            shunt = retry
    print(f"{folder.name}: {cpu:.0f} CPU s", file=sys.stderr)
    waves = read_waves(folder)
    waves["cpu_s"] = cpu
    return waves


def read_waves(folder):
    data = Path(folder) / "lane.dat"
    if not data.exists():
        raise LaneError(f"ngspice wrote no waveforms in {folder}")
    with open(data) as handle:
        names = handle.readline().split()
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    if values.shape[0] < 10 or values.shape[1] != len(names):
        raise LaneError(f"waveforms in {folder} are garbled")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def rising_edges(waves, node, threshold, after):
    time = waves["time"]
    clock = waves[node]
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    index = index[time[index] > after]
    if index.size < 4:
        raise LaneError(f"{node} has too few edges")
    return time[index] + (threshold - clock[index]) * (time[index + 1] - time[index]) / (
        clock[index + 1] - clock[index])


def circular_mean(phases):
    return (np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases)))) / (2 * np.pi)) % 1.0


def aligned_eye(waves, node_p, node_n, bits, first, ui, polarity, lags):
    """Eye of a differential pair against the sent bits at the best whole-bit lag.

    Bit 0 leaves the transmitter's pad at `first`; the receiver sees it up to `lags` UI later.
    """
    time = waves["time"]
    value = waves[node_p] - waves[node_n]
    best = None
    for lag in range(-1, lags):
        if first + (lag - 1) * ui < time[0] or first + (lag + 1 + len(bits)) * ui > time[-1]:
            continue
        height, width, phase = measure.eye_centred(time, value, bits, ui, first + lag * ui, polarity)
        # Neighbouring lags can reach the same eye, and only the one that holds it whole reads its
        # full width, so the widest reading wins and the height breaks ties between closed eyes.
        if best is None or (width, height) > (best[1], best[0]):
            best = (height, width, phase, lag)
    if best is None:
        raise LaneError("the waveform is too short for the eye")
    return best


def received_bits(waves, vdd, start):
    names = [f"v(q{index})" for index in range(8)]
    strobe = waves["v(ck250_rx)"]
    stream = []
    for name in names:
        crossings, levels = measure.sample_digital(waves["time"], waves[name], strobe, vdd / 2, "falling")
        stream.append(levels[crossings > start])
    words = min(len(levels) for levels in stream)
    if words == 0:
        raise LaneError("the demux gave no words after the preamble")
    return np.stack([levels[:words] for levels in stream], axis=1).reshape(-1)


IDEAL = re.compile(r"^\s*[abefghsw]\w*\s", re.I)


def check_transistors(paths):
    """The judged lane has no behavioural source, ideal amplifier or switch in any cell or level."""
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            if IDEAL.match(line):
                raise LaneError(f"{path}:{number} is an ideal element: {line.strip()}")


def unique_subcircuits(source, target):
    """Copy a netlist keeping the first definition of each subcircuit.

    The sign-off netlist repeats a cell that is also the child of another listed cell. ngspice
    ignores the repeat but then drops the instance multiplier m on that cell, which the transmit
    clock's load copies rely on. A repeat that differs from the first definition is an error.
    """
    kept, seen, block, name = [], {}, None, None
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block, name = [line], words[1].lower()
            continue
        if block is not None:
            block.append(line)
            if words and words[0].lower().startswith(".ends"):
                text = "\n".join(block)
                if name not in seen:
                    seen[name] = text
                    kept.append(text)
                elif seen[name] != text:
                    raise LaneError(f"two different definitions of {name} in {source}")
                block = None
            continue
        kept.append(line)
    if block is not None:
        raise LaneError(f"{source} ends inside {name}")
    Path(target).write_text("\n".join(kept) + "\n")


def corner_setup():
    """The corner as signoff gives it to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDTX", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise LaneError(f"{', '.join(missing)} not set: run the lane through signoff sim")
    environment = dict(os.environ)
    folder = Path(environment["SIGNOFF_DIR"])
    corner = {
        "name": environment["SIGNOFF_CORNER"],
        "vdd": float(environment["SIGNOFF_VDD"]),
        "vddtx": float(environment["SIGNOFF_VDDTX"]),
        "header": environment["SIGNOFF_HEADER"],
    }
    unique_subcircuits(environment["SIGNOFF_NETLIST"], folder / "cells_unique.spice")
    corner["netlist"] = str(folder / "cells_unique.spice")
    return corner, folder, environment


def probe(corner, folder, environment, rate, codes, timeout, corner_model):
    """A short lane at delay code 0 beside the corner's model, whose clock run gives the code step.

    The probe holds the aggressors at mid-level, because their timing waits on the transmit latency
    that the probe itself reads from the transmitter's pad. It places the eye centre at the slicer
    input against each slicer's sampling clock, and the code whose sampling phase lies nearest the
    centre is the one that the probe offers for comparison with the logic's. `corner_model` builds
    the model in the second worker, and the model is returned under "model".
    """
    ui = 1 / rate
    timing = Timing(rate)
    count = PROBE_PREAMBLE_BITS + PROBE_BITS + 24
    bits = measure.prbs7(count)
    stop = timing.pad_start(PROBE_PREAMBLE_BITS + PROBE_BITS + PROBE_TAIL_BITS, LATENCY_BOUND)
    probes = ["v(tx_bit_pad)", "v(fe_sig)", "v(fe_ref)"] + SLICER_PROBES

    with ThreadPoolExecutor(max_workers=2) as pool:
        probe_run = pool.submit(run, folder / "probe_code0", deck(corner, bits, dict(codes, delay_even=0, delay_odd=0), stop,
                                                                 probes, rate), environment, timeout)
        model_run = pool.submit(corner_model)
        waves = probe_run.result()
        built = model_run.result()

    threshold = corner["vdd"] / 2
    step = built.timing()["step"] / ui
    if step <= 0:
        raise LaneError("the delay line does not delay")

    sent = bits[:PROBE_PREAMBLE_BITS + PROBE_BITS]
    timing.latency = measure.transmit_latency(waves["time"], waves["v(tx_bit_pad)"], sent, timing.first, ui,
                                              LATENCY_BOUND)
    first = timing.pad_start(PROBE_PREAMBLE_BITS)
    phase0 = {slicer: circular_mean((rising_edges(waves, node, threshold, first) - first) / ui % 1.0)
              for slicer, node in SLICER_CLOCKS.items()}
    _, _, centre, _ = aligned_eye(waves, "v(xrx_bit.la2p)", "v(xrx_bit.la2n)",
                                  bits[PROBE_PREAMBLE_BITS:PROBE_PREAMBLE_BITS + PROBE_BITS], first, ui, 1,
                                  PROBE_TAIL_BITS - 2)
    best = {slicer: min(range(CODES), key=lambda code: abs(((phase + code * step - centre + 0.5) % 1.0) - 0.5))
            for slicer, phase in phase0.items()}

    # data threshold at the front-end output, the midpoint of its levels
    window = bits[PROBE_PREAMBLE_BITS:PROBE_PREAMBLE_BITS + PROBE_BITS]
    _, _, fe_centre, fe_lag = aligned_eye(waves, "v(fe_sig)", "v(fe_ref)", window, first, ui, -1, PROBE_TAIL_BITS - 2)
    middle = measure.eye_midpoint(waves["time"], waves["v(fe_sig)"] - waves["v(fe_ref)"], window, ui,
                                  first + fe_lag * ui, fe_centre, -1)
    skews = {slicer: ((centre - phase) % 1.0) * ui for slicer, phase in phase0.items()}
    skews["odd"] = float(skews["even"] + (skews["odd"] - skews["even"] + ui / 2) % ui - ui / 2)
    return {"latency": timing.latency, "step": step * ui, "skews": skews, "codes": best,
            "fe_middle": middle, "cpu_s": waves["cpu_s"], "model": built}


def sampling_points(waves, bits, start, ui, threshold):
    """Each slicer's sampling phase against the centre of the eye at the slicers' input, and its
    margin to the nearer edge of that eye, both in seconds."""
    _, width, centre, _ = aligned_eye(waves, "v(xrx_bit.la2p)", "v(xrx_bit.la2n)", bits, start, ui, 1, 8)
    if width <= 0:
        raise LaneError("the eye at the slicers' input is closed")
    found = {"eye_width": width * ui}
    for slicer, node in SLICER_CLOCKS.items():
        phase = circular_mean((rising_edges(waves, node, threshold, start) - start) / ui % 1.0)
        offset = ((phase - centre + 0.5) % 1.0) - 0.5
        found[slicer] = {"offset": offset * ui, "margin": (width / 2 - abs(offset)) * ui}
    return found


def falling_edges(waves, node, threshold, after):
    inverted = dict(waves, **{node: -waves[node]})
    return rising_edges(inverted, node, -threshold, after)


def slicer_windows(waves, start, stop, ui, threshold):
    """Each slicer's shortest time to decide over the samples taken between start and stop, in seconds.

    A slicer samples on its clock's rising edge and resets while the clock is low. The demux's
    latch takes the even decision on the first rising edge of k1 more than a UI after the sample,
    and the odd one on the first falling edge, and must see it its setup time before. The window
    ends at the earlier of that and the slicer's own reset."""
    capture = {"even": rising_edges(waves, DEMUX_CLOCK, threshold, start),
               "odd": falling_edges(waves, DEMUX_CLOCK, threshold, start)}
    found = {}
    for slicer, node in SLICER_CLOCKS.items():
        samples = rising_edges(waves, node, threshold, start)
        resets = falling_edges(waves, node, threshold, start)
        samples = samples[samples < stop]
        if samples.size == 0:
            raise LaneError(f"{node} samples nothing in the window")
        windows = []
        for sample in samples:
            reset = resets[resets > sample]
            taken = capture[slicer][capture[slicer] > sample + ui]
            if reset.size == 0 or taken.size == 0 or reset[0] - sample > 2 * ui or taken[0] - sample > 3 * ui:
                raise LaneError(f"{node} has a sample at {sample * 1e9:.3f} ns with no reset or capture after it")
            windows.append(min(reset[0], taken[0] - LATCH_SETUP) - sample)
        found[slicer] = min(windows)
    return found


def segment_bits(index):
    """Victim and aggressor bits of a segment, bit 0 first."""
    offset = SEGMENTS[index]
    count = PREAMBLE_BITS + SEGMENT_BITS + 160
    aggressors = {f"a{number}": measure.prbs7(offset + count, state)[offset:]
                  for number, state in enumerate(AGGRESSOR_STATES, start=1)}
    return measure.prbs7(offset + count)[offset:], aggressors


def run_segments(corner, folder, environment, rate, codes, latency, timeout):
    """Both halves of the compared stream, each from reset, side by side.

    The second run sends the sequence from bit 128, one past a whole period, so that every
    pattern that reached one slicer in the first run reaches the other slicer in the second.
    """
    ui = 1 / rate
    timing = Timing(rate, latency)
    count = PREAMBLE_BITS + SEGMENT_BITS + 160
    stop = timing.pad_start(PREAMBLE_BITS + SEGMENT_BITS + TAIL_BITS)
    start = timing.pad_start(PREAMBLE_BITS)
    window = start + SEGMENT_BITS * ui
    probes = ["v(fe_sig)", "v(fe_ref)", "v(ck250_rx)"] + [f"v(q{index})" for index in range(8)] + SLICER_PROBES
    probes += [DEMUX_CLOCK] + [f"i(v{name})" for name in SUPPLIES]

    def segment(index):
        offset = SEGMENTS[index]
        bits, _ = segment_bits(index)
        waves = run(folder / f"lane{index}", deck(corner, bits, codes, stop, probes, rate, offset, latency),
                    environment, timeout)
        received = received_bits(waves, corner["vdd"], start)
        errors, compared, _ = measure.compare_bits(bits, received, SEGMENT_BITS, count - SEGMENT_BITS)
        height, width, _, _ = aligned_eye(waves, "v(fe_sig)", "v(fe_ref)",
                                          bits[PREAMBLE_BITS:PREAMBLE_BITS + SEGMENT_BITS], start, ui, -1, 8)
        sampling = sampling_points(waves, bits[PREAMBLE_BITS:PREAMBLE_BITS + SEGMENT_BITS], start, ui,
                                   corner["vdd"] / 2)
        sampling["windows"] = slicer_windows(waves, start, window, ui, corner["vdd"] / 2)
        powers = {}
        for name, kind in SUPPLIES.items():
            volts = corner["vdd"] if kind == "vdd" else corner["vddtx"]
            powers[name] = measure.average_power(waves["time"], volts, -waves[f"i(v{name})"], start, window)
        return {"errors": errors, "bits": compared, "height": height, "width": width, "powers": powers,
                "sampling": sampling,
                "cpu_s": waves["cpu_s"], "simulated_ns": stop * 1e9}

    with ThreadPoolExecutor(max_workers=len(SEGMENTS)) as pool:
        return list(pool.map(segment, range(len(SEGMENTS))))


def victim_numbers(numbers, offset_mv, skew_even_ps, skew_odd_ps):
    """The model's numbers with the lane's measured victim in place of bit VICTIM."""
    numbers = dict(numbers)
    for key, value in (("offsets_mv", offset_mv), ("skews_even_ps", skew_even_ps), ("skews_odd_ps", skew_odd_ps)):
        values = list(numbers[key])
        if len(values) != BITS:
            raise LaneError(f"the model gives {len(values)} {key}, not {BITS}")
        values[VICTIM] = float(value)
        numbers[key] = values
    return numbers


def victim_codes(trained):
    """The victim's codes from the logic's result, refusing a flagged or missing code."""
    for key in ("dac_codes", "delay_codes_even", "delay_codes_odd", "cal_timeout", "deskew_timeout"):
        if len(trained.get(key, ())) != BITS:
            raise LaneError(f"the logic returned no {key} for {BITS} bits")
    if trained["cal_timeout"][VICTIM] or trained["deskew_timeout"][VICTIM]:
        raise LaneError(f"the logic flagged the victim bit {VICTIM}: calibration "
                        f"{bool(trained['cal_timeout'][VICTIM])}, deskew {bool(trained['deskew_timeout'][VICTIM])}")
    dac = int(trained["dac_codes"][VICTIM])
    even, odd = int(trained["delay_codes_even"][VICTIM]), int(trained["delay_codes_odd"][VICTIM])
    if not 0 <= dac < DAC_CODES or not 0 <= even < CODES or not 0 <= odd < CODES:
        raise LaneError(f"the logic chose codes {dac}, {even} and {odd}, outside the ranges")
    return dac, even, odd


def block_energies(powers, rate):
    """Each block's share of a bit's power in watts and its energy per bit in joules.

    The bit's own blocks are charged whole and the clock path at CLOCK_SHARE, so the blocks add up
    to the lane's energy per bit. The clock path's parts, which add up to its block, come second.
    """
    missing = [name for name in BIT_SUPPLIES + CLOCK_SUPPLIES if name not in powers]
    if missing:
        raise LaneError(f"no power for {', '.join(missing)}")

    def charged(names, share):
        joules = measure.energy_per_bit([], rate, [powers[name] for name in names], share)
        return joules * rate, joules

    blocks = {block: charged(names, 1.0) for block, names in BIT_BLOCKS.items()}
    blocks["clock"] = charged(CLOCK_SUPPLIES, CLOCK_SHARE)
    parts = {part: charged(names, CLOCK_SHARE) for part, names in CLOCK_PARTS.items()}
    return blocks, parts


def model_error(transistor, predicted):
    if transistor <= 0:
        raise LaneError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(predicted - transistor) / transistor


def code_argument(limit):
    def parse(text):
        code = int(text, 0)
        if not 0 <= code < limit:
            raise argparse.ArgumentTypeError(f"{text} is not a code from 0 to {limit - 1}")
        return code
    return parse


def rate_argument(text):
    try:
        unit_interval(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return float(text)


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="run the lane at the corner that signoff gives")
    parser.add_argument("--rate", type=rate_argument, default=BIT_RATE, help="bit rate in bits a second")
    parser.add_argument("--delay-even", type=code_argument(CODES), help="victim's even delay code, in place of the logic's")
    parser.add_argument("--delay-odd", type=code_argument(CODES), help="victim's odd delay code, in place of the logic's")
    parser.add_argument("--dac-bit", type=code_argument(DAC_CODES), help="victim's DAC code, in place of the logic's")
    parser.add_argument("--dac-clock", type=code_argument(DAC_CODES), help="clock lane's DAC code, in place of mid-code")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    corner, folder, environment = corner_setup()
    check_transistors([corner["netlist"], CHANNEL] + [ROOT / "spice" / f"{level}.sp" for level in LEVELS])
    rate = args.rate
    timeout = 3 * 3600
    # The probe runs at mid-code on both lanes, before the logic has trimmed them. The clock lane's
    # DAC stays at mid-code, where the logic's register leaves it.
    codes = {"delay_even": 0, "delay_odd": 0, "dac_bit": MID_CODE, "dac_clock": MID_CODE}

    # PROBE AND MODEL
    found = probe(corner, folder, environment, rate, codes, timeout,
                  lambda: model.Model.at_corner(environment, folder / "model", rate=rate))
    corner_model = found["model"]
    offset = corner_model.pad_at(0.0) - corner_model.pad_at(found["fe_middle"])
    print(f"transmit_latency_ns = {found['latency'] * 1e9:.3f}")
    print(f"delay_step_ps = {found['step'] * 1e12:.2f}")
    for slicer in ("even", "odd"):
        print(f"skew_code0_{slicer}_ps = {found['skews'][slicer] * 1e12:.1f}")
        print(f"probe_code_{slicer} = {found['codes'][slicer]}")
    print(f"victim_offset_mv = {offset * 1e3:.2f}")

    # CODES FROM THE LOGIC ON THE MODEL
    numbers = victim_numbers(model.numbers_of(corner_model), offset * 1e3, found["skews"]["even"] * 1e12,
                             found["skews"]["odd"] * 1e12)
    trained = logic.train(numbers, folder / "logic")
    dac, even, odd = victim_codes(trained)
    codes["dac_bit"] = dac if args.dac_bit is None else args.dac_bit
    codes["delay_even"] = even if args.delay_even is None else args.delay_even
    codes["delay_odd"] = odd if args.delay_odd is None else args.delay_odd
    if args.dac_clock is not None:
        codes["dac_clock"] = args.dac_clock
    print(f"train_us = {trained['train_us']:.2f}")
    for slicer in ("even", "odd"):
        print(f"delay_code_{slicer} = {codes['delay_' + slicer]}")
    print(f"code_margin_low = {min(codes['delay_even'], codes['delay_odd'])}")
    print(f"code_margin_high = {CODES - 1 - max(codes['delay_even'], codes['delay_odd'])}")
    for name in ("dac_bit", "dac_clock"):
        print(f"{name}_code = {codes[name]}")
        print(f"{name}_margin_low = {codes[name]}")
        print(f"{name}_margin_high = {DAC_CODES - 1 - codes[name]}")

    # The model's eye over the segments' bits is read before the long runs, so that a model that
    # cannot give it stops the bench early.
    predicted = []
    for index in range(len(SEGMENTS)):
        victim, aggressors = segment_bits(index)
        eye = corner_model.noise_free_eye(victim, aggressors["a1"], aggressors["a2"], PREAMBLE_BITS, SEGMENT_BITS)
        predicted.append(eye["height_mv"] / 1e3)

    # WHOLE LANE
    results = run_segments(corner, folder, environment, rate, codes, found["latency"], timeout)
    print(f"errors = {sum(result['errors'] for result in results)}")
    print(f"bits = {sum(result['bits'] for result in results)}")
    print(f"rate_gbps = {rate / 1e9:.3f}")
    print(f"fe_eye_mv = {min(result['height'] for result in results) * 1e3:.2f}")
    print(f"fe_eye_ui = {min(result['width'] for result in results):.3f}")

    # SAMPLING POINTS
    # Each slicer's phase against the centre of the eye at its input, and the margin to the nearer
    # edge of that eye, the worse of the two segments.
    print(f"slicer_eye_ui = {min(result['sampling']['eye_width'] for result in results) * rate:.3f}")
    for slicer in ("even", "odd"):
        worst = min((result["sampling"][slicer] for result in results), key=lambda point: point["margin"])
        print(f"sample_{slicer}_ps = {worst['offset'] * 1e12:.1f}")
        print(f"margin_{slicer}_ps = {worst['margin'] * 1e12:.1f}")
    margin = min(result["sampling"][slicer]["margin"] for result in results for slicer in ("even", "odd"))
    print(f"slicer_margin_ps = {margin * 1e12:.1f}")
    for slicer in ("even", "odd"):
        shortest = min(result["sampling"]["windows"][slicer] for result in results)
        print(f"window_{slicer}_ps = {shortest * 1e12:.1f}")

    powers = {name: np.mean([result["powers"][name] for result in results]) for name in SUPPLIES}
    for name in SUPPLIES:
        print(f"power_{name}_mw = {powers[name] * 1e3:.3f}")
    energy = measure.energy_per_bit([powers[name] for name in BIT_SUPPLIES], rate,
                                    [powers[name] for name in CLOCK_SUPPLIES], CLOCK_SHARE)
    print(f"energy_pj = {energy * 1e12:.3f}")
    blocks, parts = block_energies(powers, rate)
    for name, (power, joules) in blocks.items():
        print(f"power_{name}_mw = {power * 1e3:.3f}")
        print(f"energy_{name}_pj = {joules * 1e12:.3f}")
    for name, (power, joules) in parts.items():
        print(f"clock_power_{name}_mw = {power * 1e3:.3f}")
        print(f"clock_energy_{name}_pj = {joules * 1e12:.3f}")

    # MODEL AGAINST TRANSISTORS
    for index, height in enumerate(predicted):
        print(f"model_eye_mv_{index} = {height * 1e3:.2f}")
    errors = [model_error(result["height"], height) for result, height in zip(results, predicted)]
    print(f"model_error_pct = {max(errors):.2f}")

    # RUN TIME
    segment_cpu = sum(result["cpu_s"] for result in results)
    print(f"cpu_probe_s = {found['cpu_s']:.0f}")
    print(f"cpu_segments_s = {segment_cpu:.0f}")
    print(f"cpu_per_ns_s = {segment_cpu / sum(result['simulated_ns'] for result in results):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, spice.SpiceError, model.ModelError, RuntimeError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
