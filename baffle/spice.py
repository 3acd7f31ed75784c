"""Run ngspice decks outside signoff with the same header and leaf cells that signoff gives them."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "baffle_link.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SpiceError(f"PDK_ROOT does not hold {MODELS}")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


LEVELS = {"tx_bit", "tx_clock", "rx_bit", "rx_clock", "lane"}


def leaf_cells():
    """Schematic files of the leaf cells: every file under spice/ but the levels above them."""
    return sorted(path for path in (ROOT / "spice").glob("*.sp") if path.stem not in LEVELS)


def header(corner_name, seed=1):
    corner = corners()[corner_name]
    models = pdk_root() / MODELS
    process = corner["process"]
    lines = [
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/{name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_cells(path, cells=None):
    cells = leaf_cells() if cells is None else cells
    text = "".join(Path(cell).read_text() + "\n" for cell in cells)
    Path(path).write_text(text)


def corner_environment(corner_name, folder, seed=1):
    """The environment that signoff gives a command bench, for running one outside it."""
    corner = corners()[corner_name]
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_SEED": str(seed),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SPICE_USERINIT_DIR": str(folder),
    })
    for name, value in corner.get("params", {}).items():
        environment[f"SIGNOFF_{name.upper()}"] = str(value)
    (folder / "header.spice").write_text(header(corner_name, seed))
    write_cells(folder / "cells.spice")
    spiceinit(folder)
    return environment


def strip_leaf_includes(body):
    """Drop a deck's own copies of leaf cells, as signoff does."""
    leaves = {cell.name for cell in leaf_cells()}
    kept = []
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1].strip("'\"")).name in leaves:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def run_deck(deck, corner_name="typical", folder=None, seed=1, timeout=3600):
    """Run one deck at one corner and return its printed figures."""
    deck = Path(deck)
    folder = Path(folder) if folder else ROOT / "build" / "run" / deck.stem / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    environment = corner_environment(corner_name, folder, seed)
    title, _, body = deck.read_text().partition("\n")
    (folder / "run.sp").write_text(
        title + "\n" + header(corner_name, seed) + ".include cells.spice\n" + strip_leaf_includes(body))
    return figures(ngspice(folder, "run.sp", environment, timeout))


FAILED = re.compile(r"^\s*Error\b|fatal|aborted|Too many iterations|timestep too small", re.M | re.I)


def ngspice(folder, deck_name, environment, timeout):
    """Run ngspice in batch on a deck in its folder and return the log, failing on any error."""
    log_path = Path(folder) / (Path(deck_name).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    text = log_path.read_text()
    if result.returncode != 0 or FAILED.search(text):
        raise SpiceError(f"ngspice failed in {folder}, see {log_path.name}")
    return text


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run an ngspice deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        found = run_deck(args.deck, args.corner, seed=args.seed)
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
