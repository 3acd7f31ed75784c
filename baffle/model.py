import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from baffle import eye, fit, spice
from baffle.rate import BIT_RATE, UI, unit_interval

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "channel.sp"
RX_LEVEL = ROOT / "spice" / "rx_clock.sp"

BITS = 16
CODES = 32
EDGE = 30e-12
SOURCE_OHM = 50
DRIVE_OHM = 100                 # source resistance of the bench's driver inputs
SEED = 20261
# Spread of the pad-referred offset before trim, by MOS corner: the standard deviation of
# untrimmed_even_mv and untrimmed_odd_mv over the offset bench's 20 fixed-seed samples (signoff sim
# offset --samples 20 at typical, slow and fast, extracted limiting stage, commit 1f308a9).
OFFSET_SIGMA_MV = {"tt": 3.15, "ss": 3.10, "ff": 3.92}
# The skewed corners take the largest of the three until their own offset run gives a spread.
OFFSET_SIGMA_MV.update(sf=OFFSET_SIGMA_MV["ff"], fs=OFFSET_SIGMA_MV["ff"])
DATA_SKEW_SIGMA_PS = 10.0       # trace length and driver mismatch between bits
CLOCK_SKEW_SIGMA_PS = 10.0      # delay line and spine tap mismatch between bits, drawn for each line
# Each slicer's sampling point after its own training, against its eye's centre: the worst of
# residual_ps over the bit_clock bench's 20 fixed-seed samples at each corner (signoff sim of
# 865705b on the schematic, every code measured, without the targets whose runs reach an end of
# the range). The statistical eye is read that far off its centre. The skewed corners take the
# largest.
SLICER_RESIDUAL_PS = {"tt": 16.58, "ss": 22.15, "ff": 14.04}
SLICER_RESIDUAL_PS.update(sf=max(SLICER_RESIDUAL_PS.values()), fs=max(SLICER_RESIDUAL_PS.values()))

# STEP RUN SCHEDULE
# The victim rises and falls with quiet neighbours, then each neighbour rises and falls with the
# victim held low and held high. Every event has its own window, long enough to settle.
VICTIM_WINDOW = 6e-9
AGGRESSOR_WINDOW = 3e-9
VICTIM_EDGES = ((1e-9, 1), (7e-9, 0), (25e-9, 1))
AGGRESSOR_EDGES = {
    "a1": ((13e-9, 1), (16e-9, 0), (31e-9, 1), (34e-9, 0)),
    "a2": ((19e-9, 1), (22e-9, 0), (37e-9, 1), (40e-9, 0)),
}
STEP_STOP = 43e-9
SETTLE_LIMIT = 0.01             # share of the step still to come at the end of a victim window
CLOCK_STOP = 8.5e-9
CLOCK_SETTLE = 4.8e-9
DAC_CODES = (0, 32, 64, 96, 127)
FAILED = re.compile(r"^\s*Error\b|fatal|aborted|Too many iterations|timestep too small", re.M | re.I)


class ModelError(RuntimeError):
    pass


# DECKS

def pwl(name, node, edges, high, ohm, edge=EDGE, start=0):
    """Bench source with real edges behind a source resistance; edges are (time, level) pairs."""
    level = start * high
    points = [(0.0, level)]
    for moment, bit in edges:
        points += [(moment - edge / 2, level), (moment + edge / 2, bit * high)]
        level = bit * high
    body = " ".join(f"{moment:.5e} {value:.4g}" for moment, value in points)
    return [f"V{name} {name}_source 0 PWL({body})", f"R{name} {name}_source {node} {ohm}"]


def receiver(name, pad, vdd_node, code=64, clock="ck"):
    """The clock level as the receiver, its DAC at a fixed code.

    It holds the same pad, DAC, front end, parked replica, dummy and limiting stages as the data
    level, without the slicers and demux that would need a sampling clock.
    """
    bits = ["vdd" if (code >> bit) & 1 else "0" for bit in range(7)]
    supplies = " ".join([vdd_node] * 3)  # front end, limiting stages, spine
    return [f"X{name} {pad} {' '.join(bits)} iref_{name} {clock} vddtx {supplies} 0 rx_clock",
            f"Iref_{name} {vdd_node} iref_{name} 50u"]


def preamble(title, corner):
    return [title, f".include {corner['header']}", f".include {corner['netlist']}",
            f".include {RX_LEVEL}", f".include {CHANNEL}",
            f"Vdd vdd 0 {corner['vdd']}", f"Vddtx vddtx 0 {corner['vddtx']}"]


def transmitter(pad, edges, corner, name="tx", park_until=None):
    lines = pwl(f"{name}_din", f"{name}_din", edges, corner["vdd"], DRIVE_OHM)
    lines += pwl(f"{name}_dinb", f"{name}_dinb", [(moment, 1 - bit) for moment, bit in edges],
                 corner["vdd"], DRIVE_OHM, start=1)
    park = "0"
    if park_until is not None:
        lines += pwl(f"{name}_park", f"{name}_park", [(park_until, 0)], corner["vdd"], DRIVE_OHM, start=1)
        park = f"{name}_park"
    lines.append(f"X{name}_driver {name}_din {name}_dinb {park} {pad} vddtx vdd 0 tx_driver")
    lines.append(f"X{name}_pad {pad} vdd 0 io_pad")
    return lines


def aggressor_lines(edges, corner):
    lines = []
    for name in ("a1", "a2"):
        lines += pwl(name, f"{name}_in", edges.get(name, ()), corner["vddtx"], SOURCE_OHM)
        lines.append(f"R{name}_term {name}_out term {SOURCE_OHM}")
        lines.append(f"X{name}_pad_in {name}_in vdd 0 io_pad")
        lines.append(f"X{name}_pad_out {name}_out vdd 0 io_pad")
    lines.append(f"Vterm term 0 {corner['vddtx'] / 2}")
    return lines


def control(analysis, saved, data):
    return [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(saved)}", analysis, f"wrdata {data} {' '.join(saved)}", ".endc", ".end"]


def step_deck(corner):
    lines = preamble(f"model step responses at {corner['name']}", corner)
    lines += transmitter("tx_pad", VICTIM_EDGES, corner)
    lines += aggressor_lines(AGGRESSOR_EDGES, corner)
    lines.append("Xlines a1_in tx_pad a2_in a1_out rx_pad a2_out 0 channel_data")
    lines += receiver("rx", "rx_pad", "vdd")
    saved = ["v(tx_pad)", "v(a1_in)", "v(a2_in)", "v(rx_pad)", "v(xrx.fe_sig)", "v(xrx.fe_ref)",
             "v(xrx.la2p)", "v(xrx.la2n)"]
    lines += control(f"tran 5p {STEP_STOP:.4e} 0 10p", saved, "steps.dat")
    return "\n".join(lines) + "\n"


def gray(code):
    return code ^ (code >> 1)


def loaded_delay_lines(corner, clock="ck"):
    """Delay lines at codes 0 and 31, each loaded by its two slicers and the demux's clock inverters."""
    lines = [f"Vmid mid 0 {0.35 * corner['vdd'] / 1.2:.4g}"]      # limiting stages' common mode
    for code in (0, CODES - 1):
        levels = " ".join("vdd" if (gray(code) >> bit) & 1 else "0" for bit in range(5))
        lines.append(f"Xline{code} {clock} {levels} cko{code} ckob{code} cks{code} ckbs{code} vdd 0 rx_delay")
        lines.append(f"Xeven{code} mid mid cks{code} de{code} deb{code} vdd 0 rx_slicer")
        lines.append(f"Xodd{code} mid mid ckbs{code} do{code} dob{code} vdd 0 rx_slicer")
        lines.append(f"XMPD{code}a dk{code} ckob{code} vdd vdd sg13_lv_pmos w=3u l=0.13u")
        lines.append(f"XMND{code}a dk{code} ckob{code} 0 0 sg13_lv_nmos w=1.5u l=0.13u")
        lines.append(f"XMPD{code}b dkb{code} cko{code} vdd vdd sg13_lv_pmos w=3u l=0.13u")
        lines.append(f"XMND{code}b dkb{code} cko{code} 0 0 sg13_lv_nmos w=1.5u l=0.13u")
    return lines


def clock_deck(corner, rate=BIT_RATE):
    """Forwarded clock through its line and receiver into delay lines at codes 0 and 31."""
    ui = unit_interval(rate)
    edges = [(1e-9 + index * ui, (index + 1) % 2) for index in range(int((CLOCK_STOP - 1.5e-9) / ui))]
    lines = preamble(f"model clock path at {corner['name']}", corner)
    # The driver is parked until the clock starts, so the line's mean does not step and the
    # converter's coupling capacitors start settled.
    lines += transmitter("tx_pad", edges, corner, park_until=edges[0][0] - ui / 2)
    lines.append("Xline tx_pad rx_pad 0 channel_clock")
    lines += receiver("rxc", "rx_pad", "vdd", clock="ck")

    lines += loaded_delay_lines(corner)
    saved = ["v(xrxc.fe_sig)", "v(xrxc.fe_ref)", "v(cks0)", "v(ckbs0)", f"v(cks{CODES - 1})"]
    lines += control(f"tran 5p {CLOCK_STOP:.4e} 0 10p", saved, "clock.dat")
    return "\n".join(lines) + "\n"


def dac_deck(corner):
    """DC pad level and front-end output over the DAC codes, the far driver parked across the package line."""
    lines = preamble(f"model DAC step at {corner['name']}", corner)
    lines.append("Xtx_driver 0 vdd vdd tx_pad vddtx vdd 0 tx_driver")
    lines.append("Xtx_pad tx_pad vdd 0 io_pad")
    lines += aggressor_lines({}, corner)
    lines.append("Xlines a1_in tx_pad a2_in a1_out rx_pad a2_out 0 channel_data")
    lines.append("Xrx rx_pad c0 c1 c2 c3 c4 c5 c6 iref ck vddtx vdd vdd vdd 0 rx_clock")
    lines.append("Iref vdd iref 50u")
    lines += [f"Vc{bit} c{bit} 0 0" for bit in range(7)]
    lines += [".options klu", ".control", "set num_threads=1"]
    for code in DAC_CODES:
        for bit in range(7):
            lines.append(f"alter vc{bit} dc = {corner['vdd'] if (code >> bit) & 1 else 0}")
        lines += ["op", f"let pad{code} = v(rx_pad)", f"let fe{code} = v(xrx.fe_sig) - v(xrx.fe_ref)",
                  f'echo "pad_{code} = $&pad{code}"', f'echo "fe_{code} = $&fe{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run_ngspice(folder, name, text, environment):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=dict(environment),
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or FAILED.search(output):
        raise ModelError(f"ngspice failed on {name} in {folder}, see {log.name}")
    return output


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[0] < 10 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise ModelError(f"{path.name} is garbled")
    return {name: values[:, index] for index, name in enumerate(names)}


def printed(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise ModelError(f"the run printed no {name}")
        found[name] = float(match.group(1))
    return found


# MEASUREMENTS

def crossing(time, value, level, after, before=np.inf):
    """First crossing of a level in either direction between two times, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    inside = np.flatnonzero((time[:-1] >= after) & (time[1:] <= before) & (np.sign(value[:-1]) != np.sign(value[1:])))
    if inside.size == 0:
        raise ModelError(f"no crossing of {level:.4g} between {after:.4g} and {before:.4g} s")
    index = inside[0]
    return time[index] + value[index] * (time[index] - time[index + 1]) / (value[index + 1] - value[index])


def settled(time, value, moment, span=150e-12):
    """Mean level over the span just before a moment."""
    inside = (time >= moment - span) & (time < moment)
    if inside.sum() < 2:
        raise ModelError(f"no samples before {moment:.4g} s")
    return float(np.mean(np.asarray(value)[inside]))


def event_response(time, value, source, moment, window, level_low, level_high, step=eye.STEP):
    """Change of value after one source edge, from the edge's mid crossing, on a grid of step."""
    edge = crossing(time, source, (level_low + level_high) / 2, moment - 100e-12, moment + 600e-12)
    before = settled(time, value, moment)
    grid = edge + np.arange(int(round((moment + window - 100e-12 - edge) / step))) * step
    return edge, np.interp(grid, time, value) - before


def step_responses(waves, corner):
    """Victim edges and neighbour crosstalk at the front-end differential output."""
    time = waves["time"]
    diff = waves["v(xrx.fe_sig)"] - waves["v(xrx.fe_ref)"]
    pad = waves["v(rx_pad)"]
    tx = waves["v(tx_pad)"]
    (rise, _), (fall, _), (rise_again, _) = VICTIM_EDGES

    # LEVELS
    low = settled(time, diff, rise)
    high = settled(time, diff, fall)
    pad_low = settled(time, pad, rise)
    pad_high = settled(time, pad, fall)
    tx_low, tx_high = settled(time, tx, rise), settled(time, tx, fall)
    if abs(pad_high - pad_low) < 0.05:
        raise ModelError(f"the pad swings only {abs(pad_high - pad_low) * 1e3:.1f} mV")

    _, rising = event_response(time, diff, tx, rise, VICTIM_WINDOW, tx_low, tx_high)
    _, falling = event_response(time, diff, tx, fall, VICTIM_WINDOW, tx_low, tx_high)
    crosstalk = {}
    for name, edges in AGGRESSOR_EDGES.items():
        source = waves[f"v({name}_in)"]
        a_low, a_high = np.min(source), np.max(source)
        for moment, bit in edges:
            victim = int(moment > rise_again)
            _, response = event_response(time, diff, source, moment, AGGRESSOR_WINDOW, a_low, a_high)
            crosstalk[(name, victim, bit)] = response

    # DELAYS FOR TIMING AGAINST THE CLOCK PATH
    # The victim's step reaches the front end's mid level after `delay`, and the limiting stages'
    # output crosses its own mid level `limiting` later.
    middle = (low + high) / 2
    stage = waves["v(xrx.la2p)"] - waves["v(xrx.la2n)"]
    stage_middle = (settled(time, stage, rise) + settled(time, stage, fall)) / 2
    delays, stages = [], []
    for start, stop in ((rise, fall), (fall, fall + VICTIM_WINDOW)):
        launch = crossing(time, tx, (tx_low + tx_high) / 2, start - 1e-10)
        arrival = crossing(time, diff, middle, start, stop)
        delays.append(arrival - launch)
        stages.append(crossing(time, stage, stage_middle, start, stop) - arrival)
    return {
        "low": low, "high": high, "pad_low": pad_low, "pad_high": pad_high,
        "rising": rising, "falling": falling, "crosstalk": crosstalk,
        "delay": float(np.mean(delays)), "limiting": float(np.mean(stages)),
    }


def clock_timing(waves, corner, ui=UI):
    """Delay from the clock's front-end mid crossing to each slicer's code-0 sampling edge, and the code step.

    Each slicer samples on the rising edge of its clock from the line, which follows the line's rising
    output for the even slicer and its rising complement for the odd one. Both are taken modulo one
    UI, so the odd phase carries the clock path's duty error.
    """
    time = waves["time"]
    diff = waves["v(xrxc.fe_sig)"] - waves["v(xrxc.fe_ref)"]
    late = time > CLOCK_SETTLE
    middle = (np.max(diff[late]) + np.min(diff[late])) / 2
    half = corner["vdd"] / 2
    fe_edges = all_crossings(time, diff, middle, CLOCK_SETTLE)
    first = all_crossings(time, waves["v(cks0)"], half, CLOCK_SETTLE, rising=True)
    odd = all_crossings(time, waves["v(ckbs0)"], half, CLOCK_SETTLE, rising=True)
    last = all_crossings(time, waves[f"v(cks{CODES - 1})"], half, CLOCK_SETTLE, rising=True)
    if fe_edges.size < 6 or first.size < 3 or odd.size < 3 or last.size < 3:
        raise ModelError("the clock path gave too few edges")
    phase = circular_mean(((first[:, None] - fe_edges[None, :]) / ui).ravel() % 1.0) * ui
    phase_odd = circular_mean(((odd[:, None] - fe_edges[None, :]) / ui).ravel() % 1.0) * ui
    index = np.searchsorted(last, first)
    keep = index < last.size
    span = float(np.median(last[index[keep]] - first[keep]))
    if not 0 < span < 4 * ui:
        raise ModelError(f"the delay line span of {span * 1e12:.0f} ps is not believable")
    return {"phase0": phase, "phase0_odd": phase_odd, "step": span / (CODES - 1)}


def all_crossings(time, value, level, after, rising=None):
    above = np.asarray(value) > level
    change = above[1:] != above[:-1]
    if rising is True:
        change &= above[1:]
    elif rising is False:
        change &= ~above[1:]
    index = np.flatnonzero(change & (time[1:] > after))
    value = np.asarray(value)
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def circular_mean(phases):
    """Mean of phases in [0, 1) taken round the circle."""
    return (np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases)))) / (2 * np.pi)) % 1.0


# MODEL

def corner_of(environment):
    try:
        return {
            "name": environment["SIGNOFF_CORNER"],
            "process": environment["SIGNOFF_PROCESS"],
            "vdd": float(environment["SIGNOFF_VDD"]),
            "vddtx": float(environment["SIGNOFF_VDDTX"]),
            "header": environment["SIGNOFF_HEADER"],
            "netlist": environment["SIGNOFF_NETLIST"],
        }
    except (KeyError, ValueError) as error:
        raise ModelError(f"the corner's environment lacks {error}") from None


class Model:
    """Statistical model of one corner at one bit rate, from its transistor runs and the package channel fit."""

    def __init__(self, corner, responses, clock, sweep, channel, rate=BIT_RATE):
        self.rate = rate
        self.ui = unit_interval(rate)
        self.corner = corner
        self.responses = responses
        self.clock = clock
        self.sweep = sweep
        self.channel = channel
        pad, output = sweep["pad"], sweep["fe"]
        if np.any(np.diff(pad) <= 0) or np.any(np.diff(output) * np.sign(output[-1] - output[0]) <= 0):
            raise ModelError("the DAC sweep is not monotonic at the pad and the front-end output")
        self.dac_step = (pad[-1] - pad[0]) / (DAC_CODES[-1] - DAC_CODES[0])
        if not 0 < self.dac_step < 0.01:
            raise ModelError(f"the DAC step of {self.dac_step * 1e3:.3f} mV is not believable")
        # The front end is not linear, so pad noise is referred to the output by the larger of its
        # local gain at the park level and its gain over the whole swing.
        local = (output[-1] - output[0]) / (pad[-1] - pad[0])
        whole = (responses["high"] - responses["low"]) / (responses["pad_high"] - responses["pad_low"])
        self.gain = max(local, whole, key=abs)
        if self.settle_error() > SETTLE_LIMIT:
            raise ModelError(f"the front end is still {self.settle_error() * 100:.1f} % from its level at the "
                             "end of the step window, so the eye would not hold")
        self.pulses = eye.Responses(responses["rising"], responses["falling"], responses["low"],
                                    responses["high"], responses["crosstalk"], self.ui)
        self._statistical = {}

    @classmethod
    def at_corner(cls, environment, folder, clock=True, rate=BIT_RATE):
        """Run the corner's short transistor runs in folder and build the model from them.

        The clock path's run only serves the per-bit skews and the delay step, so the eye alone
        can be built without it. It runs beside the step and DAC runs. Only the clock run depends
        on the rate.
        """
        corner = corner_of(environment)
        folder = Path(folder)
        decks = {"steps": step_deck(corner), "dac": dac_deck(corner)}
        if clock:
            decks["clock"] = clock_deck(corner, rate)
        with ThreadPoolExecutor(max_workers=2 if clock else 1) as pool:
            list(pool.map(lambda name: run_ngspice(folder, name, decks[name], environment), decks))
        return cls.from_runs(corner, folder, clock, rate)

    @classmethod
    def from_runs(cls, corner, folder, clock=True, rate=BIT_RATE):
        """Build the model from the outputs of runs already made in folder."""
        folder = Path(folder)
        responses = step_responses(read_table(folder / "steps.dat"), corner)
        if clock:
            clock = clock_timing(read_table(folder / "clock.dat"), corner, unit_interval(rate))
        else:
            clock = None
        log = folder / "dac.log"
        if not log.exists():
            raise ModelError(f"no DAC run in {folder}")
        levels = printed(log.read_text(), [f"{kind}_{code}" for code in DAC_CODES for kind in ("pad", "fe")])
        sweep = {"pad": np.array([levels[f"pad_{code}"] for code in DAC_CODES]),
                 "fe": np.array([levels[f"fe_{code}"] for code in DAC_CODES])}
        return cls(corner, responses, clock, sweep, fit.ChannelFit.from_ladder(), rate)

    def settle_error(self):
        """How far the edge responses end from the step between the levels, as a share of it.

        The eye treats every response as settled at the end of its window, which holds only
        while this stays small.
        """
        swing = self.responses["high"] - self.responses["low"]
        return max(abs(self.responses["rising"][-1] / swing - 1), abs(self.responses["falling"][-1] / swing + 1))

    # PER-BIT NUMBERS

    def data_skews(self):
        return np.random.default_rng(SEED).normal(0.0, DATA_SKEW_SIGMA_PS * 1e-12, BITS)

    def pad_at(self, output):
        """Pad voltage at which the front-end output takes a value, from the DC sweep."""
        pad, values = self.sweep["pad"], self.sweep["fe"]
        order = np.argsort(values)
        values, pad = values[order], pad[order]
        if not values[0] <= output <= values[-1]:
            raise ModelError(f"{output * 1e3:.1f} mV at the output lies outside the DAC sweep")
        return float(np.interp(output, values, pad))

    def systematic_offset(self):
        """The receiver's threshold (output zero) against the data's (output midway between its levels)."""
        middle = (self.responses["high"] + self.responses["low"]) / 2
        return self.pad_at(0.0) - self.pad_at(middle)

    def threshold_from_park(self):
        middle = (self.responses["high"] + self.responses["low"]) / 2
        return self.pad_at(middle) - self.sweep["pad"][DAC_CODES.index(64)]

    def offsets(self):
        """Pad-referred offset of each bit against the data's own threshold, in volts."""
        process = self.corner.get("process")
        if process not in OFFSET_SIGMA_MV:
            raise ModelError(f"no offset spread from the offset bench at process {process}")
        random = np.random.default_rng(SEED + 1).normal(0.0, OFFSET_SIGMA_MV[process] * 1e-3, BITS)
        return self.systematic_offset() + random

    def timing(self):
        if self.clock is None:
            raise ModelError("the model was built without its clock path run")
        return self.clock

    def skews(self, slicer="even"):
        """Eye centre against one slicer's code-0 sampling phase for each bit, modulo one UI, in seconds.

        Data and clock leave the transmitter edge-aligned and reach their front ends together. The
        sampling edge follows the clock's front-end crossing by phase0, and the data's eye reaches
        the slicers one limiting-stage delay after its own front-end eye. Each slicer's line draws
        its own mismatch.
        """
        seed = {"even": SEED + 2, "odd": SEED + 4}[slicer]
        clock = np.random.default_rng(seed).normal(0.0, CLOCK_SKEW_SIGMA_PS * 1e-12, BITS)
        return (self.nominal_skew(slicer) + self.data_skews() - clock) % self.ui

    def nominal_skew(self, slicer="even"):
        centre = self.statistical_eye()["centre"] - self.responses["delay"] + self.responses["limiting"]
        phase = self.timing()["phase0" if slicer == "even" else "phase0_odd"]
        return (centre - phase) % self.ui

    # EYES

    def neighbours(self, bit, skews):
        """Crosstalk sources of a bit: its neighbours on the bus with their arrival against it.

        The 16 lines are taken as one row, so bits 0 and 15 have one data neighbour each.
        """
        found = []
        for name, other in (("a1", bit - 1), ("a2", bit + 1)):
            if 0 <= other < BITS:
                found.append((name, skews[other] - skews[bit]))
        return found

    def statistical_eye(self, noise_pad=1.5e-3, jitter=6e-12, ber=1e-12):
        """Worst of the 16 bits' eyes at ber, with rms noise at the pad and rms sampling jitter."""
        key = (noise_pad, jitter, ber)
        if key not in self._statistical:
            skews = self.data_skews()
            noise = abs(self.gain) * noise_pad
            second = self.channel.second_neighbour_step(self.corner["vddtx"], eye.STEP) * abs(self.gain)
            results = []
            for bit in range(BITS):
                further = [second for other in (bit - 2, bit + 2) if 0 <= other < BITS]
                results.append(eye.statistical(self.pulses, self.neighbours(bit, skews), noise, jitter, ber, further))
            worst = worst_bit(results)
            self._statistical[key] = dict(results[worst], bit=worst, bits=results,
                                          height_mv=results[worst]["height"] * 1e3, width_ui=results[worst]["width"])
        return self._statistical[key]

    def sampled_eye(self, residual=None):
        """The statistical eye read where a trained slicer samples, `residual` seconds off each bit's centre.

        The height is the lower of the two sides at that distance, and the width is what is left
        symmetric about the sampling point. Without a residual the corner's bit_clock figure is taken.
        """
        if residual is None:
            process = self.corner.get("process")
            if process not in SLICER_RESIDUAL_PS:
                raise ModelError(f"no slicer residual from the bit_clock bench at process {process}")
            residual = SLICER_RESIDUAL_PS[process] * 1e-12
        if residual < 0:
            raise ModelError("the sampling residual is a distance and cannot be negative")
        results = [off_centre(result, residual, self.ui) for result in self.statistical_eye()["bits"]]
        worst = worst_bit(results)
        return dict(results[worst], bit=worst, height_mv=results[worst]["height"] * 1e3,
                    width_ui=results[worst]["width"], residual_ps=residual * 1e12)

    def noise_free_eye(self, victim, aggressor1, aggressor2, first, count):
        """Eye without noise or jitter over victim bits first to first + count, read as the lane reads its own.

        The aggressors' bits are sent edge-aligned with the victim's, aggressor1 on the line
        before the victim and aggressor2 after it.
        """
        result = eye.deterministic(self.pulses, victim, {"a1": aggressor1, "a2": aggressor2}, first, count)
        return {"height_mv": result["height"] * 1e3, "width_ui": result["width"]}


def off_centre(result, residual, ui=UI):
    """One bit's eye height and width at residual seconds either side of its centre."""
    times, heights, centre = result["times"], result["heights"], result["centre"]
    if not (times[0] <= centre - residual and centre + residual <= times[-1]):
        raise ModelError(f"a residual of {residual * 1e12:.1f} ps leaves the eye's phase grid")
    height = min(np.interp(centre - residual, times, heights), np.interp(centre + residual, times, heights))
    return {"height": float(max(height, 0.0)), "width": max(result["width"] - 2 * residual / ui, 0.0),
            "centre": centre}


def paired(even, odd, ui=UI):
    """Odd skews taken within half a UI of the even ones.

    Both skews are known modulo one UI, and the two lines of a bit sit within a few codes of each
    other, so the odd slicer's eye is the one nearest the even slicer's.
    """
    even, odd = np.asarray(even, dtype=float), np.asarray(odd, dtype=float)
    return even + (odd - even + ui / 2) % ui - ui / 2


def worst_bit(results):
    """Index of the narrowest eye, the lower one where widths tie."""
    return min(range(len(results)), key=lambda index: (results[index]["width"], results[index]["height"]))


def logic_numbers(environment, folder, rate=BIT_RATE):
    model = Model.at_corner(environment, folder, rate=rate)
    return numbers_of(model)


def numbers_of(model):
    return {
        "ui_ps": model.ui * 1e12,
        "dac_step_mv": model.dac_step * 1e3,
        "delay_step_ps": model.timing()["step"] * 1e12,
        "eye_width_ui": model.statistical_eye()["width"],
        "eye_height_pad_mv": model.statistical_eye()["height_mv"] / abs(model.gain),
        "park_mv": -model.threshold_from_park() * 1e3,
        "offsets_mv": [float(value * 1e3) for value in model.offsets()],
        "skews_even_ps": [float(value * 1e12) for value in model.skews("even")],
        "skews_odd_ps": [float(value * 1e12) for value in paired(model.skews("even"), model.skews("odd"), model.ui)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistical eye of one corner from its transistor runs")
    parser.add_argument("--clock", action="store_true", help="also run the clock path and print the per-bit numbers")
    parser.add_argument("--rate", type=float, default=BIT_RATE, help="bit rate in bits a second")
    args = parser.parse_args(argv)
    started = time.process_time()
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", ROOT / "build" / "model" / "run"))
    model = Model.at_corner(environment, folder, clock=args.clock, rate=args.rate)
    centred = model.statistical_eye()
    result = model.sampled_eye()
    print(f"eye_mv = {result['height_mv']:.2f}")
    print(f"eye_ui = {result['width_ui']:.3f}")
    print(f"eye_bit = {result['bit']}")
    print(f"eye_centred_mv = {centred['height_mv']:.2f}")
    print(f"eye_centred_ui = {centred['width_ui']:.3f}")
    print(f"slicer_residual_ps = {result['residual_ps']:.2f}")
    print(f"fe_gain = {model.gain:.3f}")
    print(f"fe_swing_mv = {abs(model.responses['high'] - model.responses['low']) * 1e3:.1f}")
    print(f"fe_delay_ps = {model.responses['delay'] * 1e12:.1f}")
    print(f"fe_settle_error_pct = {model.settle_error() * 100:.3f}")
    print(f"offset_systematic_mv = {model.systematic_offset() * 1e3:.2f}")
    print(f"threshold_from_park_mv = {model.threshold_from_park() * 1e3:.2f}")
    print(f"dac_step_mv = {model.dac_step * 1e3:.3f}")
    for name, value in model.channel.check().items():
        print(f"{name} = {value:.4g}")
    if args.clock:
        numbers = numbers_of(model)
        print(f"delay_step_ps = {numbers['delay_step_ps']:.2f}")
        print(f"clock_phase0_ps = {model.clock['phase0'] * 1e12:.1f}")
        print(f"clock_phase0_odd_ps = {model.clock['phase0_odd'] * 1e12:.1f}")
        print(f"limiting_delay_ps = {model.responses['limiting'] * 1e12:.1f}")
        print(f"skew_nominal_ps = {model.nominal_skew() * 1e12:.1f}")
        print(f"skew_nominal_odd_ps = {model.nominal_skew('odd') * 1e12:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, eye.EyeError, fit.FitError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
