"""The lane bench: one victim bit and the forwarded clock on transistors, PRBS7 across the package."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from baffle import measure, spice, txdata

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["tx_bit", "tx_clock", "rx_bit", "rx_clock", "lane"]
CHANNEL = ROOT / "benches" / "channel.sp"
BEHAVIOURAL = ROOT / "benches" / "dev" / "behavioural_cells.sp"

PREAMBLE_BITS = 48
COMPARED_BITS = 254
PROBE_BITS = 40
AGGRESSOR_STATES = (0x15, 0x5A)
EDGE = 30e-12
SOURCE_OHM = 50
CODES = 32
MID_CODE = 64
SUPPLIES = {
    "vdd_txd": "vdd", "vddtx_txd": "vddtx", "vdd_txc": "vdd", "vddtx_txc": "vddtx",
    "vdd_rxd": "vdd", "vddtx_rxd": "vddtx", "vdd_rxc": "vdd", "vddtx_rxc": "vddtx",
    "vdd_delay": "vdd", "vdd_aux": "vdd",
}
BIT_SUPPLIES = ["vdd_txd", "vddtx_txd", "vdd_rxd", "vddtx_rxd", "vdd_delay"]
CLOCK_SUPPLIES = ["vdd_txc", "vddtx_txc", "vdd_rxc", "vddtx_rxc"]
CLOCK_SHARE = 1 / 16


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
    """Bench timing of the transmit tree, from the tree's own testbench.

    The local clock's rising edges start at CLOCK_START + n periods. Reset is released in the
    low phase before the edge at `first`, word n changes at first + 8n UI + WORD_OFFSET, and bit
    k leaves the transmitter's pad centred at first + latency + k UI.
    """

    CLOCK_START = 0.5e-9
    FIRST_EDGE = 3
    WORD_OFFSET = 1e-9
    RX_RELEASE = 14e-9

    def __init__(self, rate, corner="typical"):
        self.latency = txdata.LATENCY_S[corner]
        self.ui = 1 / rate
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
        for points in txdata.data_pwl(list(bits[:whole]), self.first, self.WORD_OFFSET * self.ui / 0.5e-9,
                                      edge=EDGE):
            times = [time for time, _ in points]
            levels = [vdd * level for _, level in points]
            yield times, levels

    def pad_start(self, index):
        """Start of bit `index` at the transmitter's pad."""
        return self.first + self.latency + (index - 0.5) * self.ui


def deck(corner, bits, code, stop, probes, rate):
    vdd = corner["vdd"]
    vddtx = corner["vddtx"]
    ui = 1 / rate
    timing = Timing(rate, corner["name"])
    lines = [f"lane at {corner['name']}, delay code {code}"]
    lines += [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include spice/{level}.sp" for level in LEVELS]
    lines.append(f".include {CHANNEL}")

    # SUPPLIES
    for name, kind in SUPPLIES.items():
        lines.append(f"V{name} {name} 0 {vdd if kind == 'vdd' else vddtx}")
    lines.append("Iref_bit vdd_rxd iref_bit 50u")
    lines.append("Iref_clock vdd_rxc iref_clock 50u")

    # CLOCK AND RESETS
    lines.append(pwl("ckin", "ckin", *timing.clock(stop, vdd)))
    lines.append(pwl("rstb_tx", "rstb_tx", [0, timing.tx_release], [0, vdd], ohm=1000))
    lines.append(pwl("rstb_rx", "rstb_rx", [0, timing.rx_release], [0, vdd], ohm=1000))

    # TRANSMIT DATA
    for index, (times, levels) in enumerate(timing.words(bits, vdd)):
        lines.append(raw_pwl(f"d{index}", f"d{index}", times, levels, ohm=200))

    # AGGRESSORS
    count = len(bits)
    for number, state in enumerate(AGGRESSOR_STATES, start=1):
        aggressor = measure.prbs7(count, state)
        lines.append(bit_source(f"aggressor{number}", f"aggressor{number}_in", aggressor,
                                timing.pad_start(0), ui, vddtx))
        lines.append(f"Rterm{number} aggressor{number}_out term {SOURCE_OHM}")
    lines.append(f"Vterm term 0 {vddtx / 2}")

    # DELAY CODE
    for bit in range(5):
        level = vdd if (gray(code) >> bit) & 1 else 0
        lines.append(f"Vg{bit} g{bit}_source 0 {level}\nRg{bit} g{bit}_source g{bit} 1000")

    saved = " ".join(probes)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 5p {stop:.5e}",
        f"wrdata lane.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text, environment, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane.sp").write_text(text)
    with open(folder / "lane.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    log_text = (folder / "lane.log").read_text()
    if result.returncode != 0 or "error" in log_text.lower() and "simulation interrupted" in log_text.lower():
        raise LaneError(f"ngspice failed in {folder}")
    data = folder / "lane.dat"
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


def extra_delay(early, late):
    """Mean delay of each late edge after its early edge."""
    index = np.searchsorted(late, early)
    keep = index < late.size
    if keep.sum() < 4:
        raise LaneError("too few matching clock edges")
    return float(np.median(late[index[keep]] - early[keep]))


def aligned_eye(waves, node_p, node_n, bits, first, ui, polarity, lags):
    """Eye of a differential pair against the sent bits at the best whole-bit lag.

    Bit 0 leaves the transmitter's pad at `first`; the receiver sees it up to `lags` UI later.
    """
    time = waves["time"]
    value = waves[node_p] - waves[node_n]
    best = None
    for lag in range(-1, lags):
        height, width, phase = measure.eye_opening(time, value, bits, ui, first + lag * ui, polarity)
        if best is None or height > best[0]:
            best = (height, width, (phase + lag) % 1.0, lag)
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


def behavioural_netlist(path):
    """Behavioural stand-ins for every cell they define, transistor files for the rest."""
    text = BEHAVIOURAL.read_text()
    defined = {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
    for cell in spice.leaf_cells():
        if cell.stem not in defined:
            text += "\n" + cell.read_text()
    Path(path).write_text(text)


def corner_setup(args):
    if "SIGNOFF_DIR" in os.environ:
        environment = dict(os.environ)
        folder = Path(environment["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / ("lane_behavioural" if args.behavioural else "lane") / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        environment = spice.corner_environment(args.corner, folder)
        if args.behavioural:
            behavioural_netlist(folder / "cells.spice")
    corner = {
        "name": environment["SIGNOFF_CORNER"],
        "vdd": float(environment["SIGNOFF_VDD"]),
        "vddtx": float(environment["SIGNOFF_VDDTX"]),
        "header": environment["SIGNOFF_HEADER"],
        "netlist": environment["SIGNOFF_NETLIST"],
    }
    spice_dir = folder / "spiceinit"
    spice_dir.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(spice_dir)
    environment["SPICE_USERINIT_DIR"] = str(spice_dir)
    return corner, folder, environment


def choose_code(corner, folder, environment, rate, timeout):
    """Short runs at codes 0 and 31 place the eye centre at the slicer input against the clock."""
    ui = 1 / rate
    timing = Timing(rate, corner["name"])
    count = PREAMBLE_BITS + PROBE_BITS + 24
    bits = measure.prbs7(count)
    stop = timing.pad_start(PREAMBLE_BITS + PROBE_BITS + 14)
    probes = ["v(xrx_bit.la2p)", "v(xrx_bit.la2n)", "v(xrx_bit.cko)", "v(xrx_bit.ckob)"]
    codes = (0, CODES - 1)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda code: run(folder / f"probe_code{code}",
                                              deck(corner, bits, code, stop, probes, rate),
                                              environment, timeout), codes))
    first = timing.pad_start(PREAMBLE_BITS)
    threshold = corner["vdd"] / 2
    edges = [rising_edges(waves, "v(xrx_bit.cko)", threshold, first) for waves in runs]
    odd = rising_edges(runs[0], "v(xrx_bit.ckob)", threshold, first)
    phase0 = circular_mean(np.concatenate([(edges[0] - first) / ui, (odd - first) / ui]) % 1.0)
    span = extra_delay(edges[0], edges[1])
    step = span / (CODES - 1) / ui
    if step <= 0:
        raise LaneError("the delay line does not delay")
    _, _, centre, _ = aligned_eye(runs[0], "v(xrx_bit.la2p)", "v(xrx_bit.la2n)",
                                  bits[PREAMBLE_BITS:PREAMBLE_BITS + PROBE_BITS], first, ui, 1, 12)
    best = min(range(CODES), key=lambda code: abs(((phase0 + code * step - centre + 0.5) % 1.0) - 0.5))
    return best, step * ui, phase0, centre


def main():
    parser = argparse.ArgumentParser(description="run the lane at one corner")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rate", type=float, default=2e9)
    parser.add_argument("--code", type=int, help="delay code to use in place of the short sweep")
    parser.add_argument("--behavioural", action="store_true",
                        help="development lane on behavioural stand-ins, never judged by a row")
    args = parser.parse_args()
    corner, folder, environment = corner_setup(args)
    rate = args.rate
    ui = 1 / rate
    timeout = 3 * 3600
    if args.code is None:
        code, step, _, _ = choose_code(corner, folder, environment, rate, timeout)
        print(f"delay_step_ps = {step * 1e12:.2f}")
    else:
        code = args.code
    print(f"delay_code = {code}")
    print(f"code_margin_low = {code}")
    print(f"code_margin_high = {CODES - 1 - code}")

    timing = Timing(rate, corner["name"])
    count = PREAMBLE_BITS + COMPARED_BITS + 160
    bits = measure.prbs7(count)
    stop = timing.pad_start(PREAMBLE_BITS + COMPARED_BITS + 40)
    probes = ["v(fe_sig)", "v(fe_ref)", "v(ck250_rx)"] + [f"v(q{index})" for index in range(8)]
    probes += [f"i(v{name})" for name in SUPPLIES]
    waves = run(folder / "lane", deck(corner, bits, code, stop, probes, rate), environment, timeout)

    start = timing.pad_start(PREAMBLE_BITS)
    received = received_bits(waves, corner["vdd"], start)
    errors, compared, lag = measure.compare_bits(bits, received, COMPARED_BITS, count - COMPARED_BITS)
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"rate_gbps = {rate / 1e9:.3f}")

    height, width, _, _ = aligned_eye(waves, "v(fe_sig)", "v(fe_ref)",
                                      bits[PREAMBLE_BITS:PREAMBLE_BITS + COMPARED_BITS], start, ui, -1, 16)
    print(f"fe_eye_mv = {height * 1e3:.2f}")
    print(f"fe_eye_ui = {width:.3f}")

    stop_window = start + COMPARED_BITS * ui
    powers = {}
    for name, kind in SUPPLIES.items():
        volts = corner["vdd"] if kind == "vdd" else corner["vddtx"]
        powers[name] = measure.average_power(waves["time"], volts, -waves[f"i(v{name})"], start, stop_window)
        print(f"power_{name}_mw = {powers[name] * 1e3:.3f}")
    energy = measure.energy_per_bit([powers[name] for name in BIT_SUPPLIES], rate,
                                    [powers[name] for name in CLOCK_SUPPLIES], CLOCK_SHARE)
    print(f"energy_pj = {energy * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, spice.SpiceError, subprocess.TimeoutExpired) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
