import math
import os
import sys
from pathlib import Path

STAGES = ("xla1", "xla2")
CELL = "rx_la_stage"
BIASED_NETS = ("tail", "tbst", "tpk1", "tpk2")
MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
PEAKING_FARADS = 96e-15  # XC1, which the peaking pair's half circuit sees twice


class MarginError(Exception):
    pass


def read_cell(text, cell=CELL):
    """Devices of the cell as {name: (drain, gate, source, bulk, model)}, names in lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0] == ".ends" and inside:
            return devices
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5] in MODELS:
            devices[words[0]] = tuple(words[1:6])
    raise MarginError(f"no complete subcircuit {cell}")


def read_table(text):
    """ngspice 'show' output as {device: {parameter: text}}."""
    table = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            names = None
        elif words[0] == "device":
            names = [name.lower() for name in words[1:]]
            for name in names:
                table.setdefault(name, {})
        elif names is not None:
            if len(words) != len(names) + 1:
                raise MarginError(f"row {words[0]} has {len(words) - 1} values for {len(names)} devices")
            for name, value in zip(names, words[1:]):
                table[name][words[0]] = value
    return table


def lookup(table, name):
    # ngspice cuts the names in the table to 21 characters
    for key in (name, name[:21]):
        if key in table:
            return table[key]
    raise MarginError(f"{name} is not in the device table")


def number(row, parameter, name):
    try:
        return abs(float(row[parameter]))
    except (KeyError, ValueError):
        raise MarginError(f"{name} has no {parameter}") from None


def margins(cell_text, table_text, stages=STAGES):
    """{device: vds - vdss} for every device with drain or source on a biased net, in every stage.

    PSP gives PMOS vds and vdss as magnitudes, also where the layout swapped drain and source.
    """
    devices = read_cell(cell_text)
    table = read_table(table_text)
    found = {}
    for stage in stages:
        for net in BIASED_NETS:
            picked = [name for name, (drain, _, source, _, _) in devices.items() if net in (drain, source)]
            if not picked:
                raise MarginError(f"no device on {net} in {CELL}")
            for name in picked:
                model = devices[name][4]
                full = f"n.{stage}.{name}.n{model}"
                row = lookup(table, full)
                found[f"{stage}.{name}"] = number(row, "vds", full) - number(row, "vdss", full)
    return found


def read_outputs(text):
    """The deck's operating-point levels, one 'name value' a line."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MarginError(f"unreadable level line: {line!r}")
        try:
            levels[words[0]] = float(words[1])
        except ValueError:
            raise MarginError(f"{words[0]} is not a number") from None
    return levels


def loop_gains(cell_text, table_text, levels, stages=STAGES):
    """{stage: (loop gain, gm of the peaking pair)}, the larger of the outp and outn sides.

    On each side the loop gain is gm times RL of the boost and peaking devices that drive that output, where
    RL is the output's level over the current of every device on it, so it is the load resistor alone. The
    extracted layout need not be symmetric, so both sides are read.
    """
    devices = read_cell(cell_text)
    table = read_table(table_text)
    found = {}
    for stage in stages:
        loops = []
        for out, other, peak in (("outp", "outn", "tpk1"), ("outn", "outp", "tpk2")):
            key = f"{stage}.{out}"
            if key not in levels:
                raise MarginError(f"no level of {key}")
            current = boost = peaking = 0.0
            for name, (drain, gate, source, _, model) in devices.items():
                ends = {drain, source}
                if out not in ends:
                    continue
                full = f"n.{stage}.{name}.n{model}"
                row = lookup(table, full)
                current += number(row, "ids", full)
                if gate == other and "tbst" in ends:
                    boost += number(row, "gm", full)
                elif gate == other and peak in ends:
                    peaking += number(row, "gm", full)
            if current <= 0 or boost <= 0 or peaking <= 0:
                raise MarginError(f"{key} has no current, or no boost or peaking device")
            loops.append(((boost + peaking) * levels[key] / current, peaking))
        found[stage] = (max(loop for loop, _ in loops), max(gm for _, gm in loops))
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        cell_text = (folder / "cells.spice").read_text()
        table_text = (folder / "devices.txt").read_text()
        levels = read_outputs((folder / "levels.txt").read_text())
        found = margins(cell_text, table_text)
        loops = loop_gains(cell_text, table_text, levels)
        if levels.get("bandwidth_ghz", 0) <= 0:
            raise MarginError("no bandwidth")
    except (OSError, UnicodeDecodeError, MarginError) as error:
        print(f"la_margin: {error}", file=sys.stderr)
        return 1

    worst = min(found, key=found.get)
    print(f"smallest margin at {worst}, {len(found)} devices")
    print(f"la_vds_margin_v = {found[worst]:.6g}")

    for stage, (loop, _) in loops.items():
        print(f"{stage[1:]}_loop_gain = {loop:.6g}")
    print(f"la_loop_gain = {max(loop for loop, _ in loops.values()):.6g}")
    zero = max(peaking for _, peaking in loops.values()) / (2 * math.pi * 2 * PEAKING_FARADS) / 1e9
    print(f"la_zero_ghz = {zero:.6g}")
    print(f"la_zero_over_bw = {zero / levels['bandwidth_ghz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
