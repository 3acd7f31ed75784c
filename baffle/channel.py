import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "channel.sp"
COMMAND = "python3 -m baffle.channel"

# TRACE PER MILLIMETRE
LENGTH_MM = 25.0
SECTIONS = 12                   # 0.2 dB and 2 degrees from a 64-section ladder at 6 GHz
Z0 = 50.0                       # ohm, sqrt(L / C) with L at 1 GHz
DELAY_MM = 6.5e-12              # s/mm, sqrt(L C) with L at 1 GHz
R_DC_MM = 1.2                   # ohm/mm
SKIN_MM = 1.2                   # ohm/mm on the sqrt(f) asymptote at 1 GHz, sets 4.0 dB
SKIN_POLES = (0.25e9, 1e9, 4e9, 16e9)
LOSS_TANGENT = 0.015
DEBYE_POLES = (1.5e9, 15e9)
F_REFERENCE = 1e9

# NEIGHBOUR COUPLING
# The build-up dielectric is homogeneous, so inductive and capacitive coupling are equal and the
# far-end crosstalk comes from the loss and the uncoupled internal inductance of the skin branches.
K_C = 0.16                      # Cm / C, victim to either aggressor, sets -26 dB
K_L = K_C                       # M / L, victim to either aggressor
K_L_OUTER = K_C ** 2            # M / L, aggressor to aggressor, from the inverse of the C matrix

LINES = ("a1", "v", "a2")


def pole_spacing(poles):
    ratios = np.diff(np.log(poles))
    if not np.allclose(ratios, ratios[0]):
        raise ValueError("poles must be evenly spaced in log frequency")
    return ratios[0]


def skin_branches(length_mm):
    """Parallel R-L pairs in series whose resistance rises as sqrt(f).

    A pair R || L with pole fk = R / (2 pi L) adds R x^2 / (1 + x^2), x = f / fk. An endless row
    of poles spaced by a log ratio d and weighted R_k = a sqrt(fk) d sqrt(2) / pi sums to
    a sqrt(f). The row starts at the skin onset, so the sum reaches 0.7 of a sqrt(f) at 1 GHz
    and 0.85 from 4 to 16 GHz.
    """
    spacing = pole_spacing(SKIN_POLES)
    slope = SKIN_MM * length_mm / math.sqrt(F_REFERENCE)
    branches = []
    for pole in SKIN_POLES:
        resistance = slope * math.sqrt(pole) * spacing * math.sqrt(2) / math.pi
        branches.append((resistance, resistance / (2 * math.pi * pole)))
    return branches


def skin_impedance(branches, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in branches)


def debye_branches(capacitance):
    """Series R-C pairs beside C whose conductance rises as omega C tan(delta).

    A pair with pole fk conducts Ck omega x / (1 + x^2). An endless row of poles spaced by a log
    ratio d with Ck = C tan(delta) 2 d / pi sums to omega C tan(delta). Two poles hold it within
    25 % from 1 to 10 GHz, and the loss below 1 GHz is negligible beside the skin loss.
    """
    spacing = pole_spacing(DEBYE_POLES)
    branches = []
    for pole in DEBYE_POLES:
        extra = capacitance * LOSS_TANGENT * 2 * spacing / math.pi
        branches.append((1 / (2 * math.pi * pole * extra), extra))
    return branches


def section_values():
    """Series and shunt values of one section, shared by every line."""
    length = LENGTH_MM / SECTIONS
    skin = skin_branches(length)
    internal = skin_impedance(skin, F_REFERENCE).imag / (2 * math.pi * F_REFERENCE)
    capacitance = DELAY_MM / Z0 * length
    return {
        "r_dc": R_DC_MM * length,
        "skin": skin,
        "l_external": Z0 * DELAY_MM * length - internal,
        "c": capacitance,
    }


def number(value):
    return f"{value:.6g}"


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = 0

    def add(self, name, *terms):
        *nodes, value = terms
        self.lines.append(" ".join([name, *nodes, number(value)]))
        self.count += 1


def series_arm(netlist, line, section, start, end, values):
    node = f"{line}_{section}_dc"
    netlist.add(f"R{line}_{section}", start, node, values["r_dc"])
    for index, (resistance, inductance) in enumerate(values["skin"]):
        following = f"{line}_{section}_s{index}"
        netlist.add(f"R{line}_{section}_s{index}", node, following, resistance)
        netlist.add(f"L{line}_{section}_s{index}", node, following, inductance)
        node = following
    netlist.add(f"L{line}_{section}", node, end, values["l_external"])


def shunt_arm(netlist, line, node, capacitance, total):
    netlist.add(f"C{line}_{node}", node, "gnd", capacitance)
    for index, (resistance, extra) in enumerate(debye_branches(total)):
        inner = f"{node}_d{index}"
        netlist.add(f"R{line}_{node}_d{index}", node, inner, resistance)
        netlist.add(f"C{line}_{node}_d{index}", inner, "gnd", extra)


def node_name(line, index, ports):
    if index == 0:
        return ports[0]
    if index == SECTIONS:
        return ports[1]
    return f"{line}_{index}"


def end_weight(index):
    return 0.5 if index in (0, SECTIONS) else 1.0


def data_netlist():
    """Aggressor, victim and aggressor, coupled to their neighbours, in pi sections."""
    values = section_values()
    ports = {line: (f"{line}_in", f"{line}_out") for line in LINES}
    netlist = Netlist()

    # SERIES ARMS AND INDUCTIVE COUPLING
    for section in range(1, SECTIONS + 1):
        for line in LINES:
            start = node_name(line, section - 1, ports[line])
            end = node_name(line, section, ports[line])
            series_arm(netlist, line, section, start, end, values)
        netlist.add(f"Ka1_v_{section}", f"La1_{section}", f"Lv_{section}", K_L)
        netlist.add(f"Kv_a2_{section}", f"Lv_{section}", f"La2_{section}", K_L)
        netlist.add(f"Ka1_a2_{section}", f"La1_{section}", f"La2_{section}", K_L_OUTER)

    # SHUNT ARMS AND MUTUAL CAPACITANCE
    # The victim screens the aggressors from each other, so they share no capacitance. Dielectric
    # loss of the mutual capacitance is lumped into each line's own branches to ground.
    for index in range(SECTIONS + 1):
        weight = end_weight(index)
        total = values["c"] * weight
        mutual = K_C * total
        nodes = {line: node_name(line, index, ports[line]) for line in LINES}
        shunt_arm(netlist, "a1", nodes["a1"], total - mutual, total)
        shunt_arm(netlist, "v", nodes["v"], total - 2 * mutual, total)
        shunt_arm(netlist, "a2", nodes["a2"], total - mutual, total)
        netlist.add(f"Cm_a1_{index}", nodes["a1"], nodes["v"], mutual)
        netlist.add(f"Cm_a2_{index}", nodes["a2"], nodes["v"], mutual)
    return netlist


def clock_netlist():
    """Single line between grounded guards, in the same sections."""
    values = section_values()
    ports = ("in", "out")
    netlist = Netlist()
    for section in range(1, SECTIONS + 1):
        start = node_name("c", section - 1, ports)
        end = node_name("c", section, ports)
        series_arm(netlist, "c", section, start, end, values)
    for index in range(SECTIONS + 1):
        total = values["c"] * end_weight(index)
        shunt_arm(netlist, "c", node_name("c", index, ports), total, total)
    return netlist


def deck():
    data = data_netlist()
    clock = clock_netlist()
    lines = [
        f"* Generated by baffle/channel.py ({COMMAND}), do not edit.",
        f"* {LENGTH_MM:g} mm package trace, {SECTIONS} pi sections, "
        f"{data.count} elements in channel_data, {clock.count} in channel_clock.",
        "",
        ".subckt channel_data a1_in v_in a2_in a1_out v_out a2_out gnd",
        *data.lines,
        ".ends channel_data",
        "",
        ".subckt channel_clock in out gnd",
        *clock.lines,
        ".ends channel_clock",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the package channel ladder")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    args.output.write_text(deck())
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
