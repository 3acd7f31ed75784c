import os
import sys
from pathlib import Path

import numpy as np

RELEASE = "release"
K1 = "xdemux.k1"
MASTER = "xdemux.r1_m"
SLAVE = "xdemux.r1"
SIGNALS = [RELEASE, K1, MASTER, SLAVE]


class SetupError(Exception):
    pass


def plain_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(text):
    """{signal: array} from ngspice's wrdata with one time column and the vector names on top."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SetupError("the waveform file holds fewer than two points")
    names = [plain_name(name) for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise SetupError("a row of the waveform file has the wrong number of values")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise SetupError("the waveform file holds a value that is not a number") from None
    if not np.all(np.isfinite(rows)):
        raise SetupError("the waveform file holds a value that is not finite")
    waves = dict(zip(names, rows.T))
    if "time" not in waves or np.any(np.diff(waves["time"]) <= 0):
        raise SetupError("the waveform file has no rising time column")
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise SetupError(f"the waveform file lacks {', '.join(missing)}")
    return waves


def read_supply(text):
    """The supply from a 'vdd VALUE' line."""
    words = text.split()
    if len(words) != 2 or words[0] != "vdd":
        raise SetupError(f"unreadable supply file: {text.strip()!r}")
    try:
        vdd = float(words[1])
    except ValueError:
        raise SetupError(f"unreadable supply file: {text.strip()!r}") from None
    if not 0 < vdd < 5:
        raise SetupError(f"implausible supply {vdd} V")
    return vdd


def rises(time, value, level):
    """Times where value rises through level, by linear interpolation."""
    index = np.nonzero((value[:-1] <= level) & (value[1:] > level))[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def measure(waves, vdd):
    """The first retimer's setup margin and the release's place in k1's period, in seconds.

    The release is the first rise of the bit's rstb, and the slave's first rise after it shows that the
    retimer took it. The edge that must take it is the first rising edge of k1 after the release. The
    margin runs from the master's last rise before the slave's to that edge, so a master that passes
    the release after the edge, or falls back and passes it a cycle later, reads as a negative margin.
    """
    time = waves["time"]
    half = vdd / 2

    released = rises(time, waves[RELEASE], half)
    if released.size == 0:
        raise SetupError("the release never rises")
    released = released[0]

    taken = rises(time, waves[SLAVE], half)
    taken = taken[taken > released]
    if taken.size == 0:
        raise SetupError("the retimer's slave never passes the release")
    taken = taken[0]

    passed = rises(time, waves[MASTER], half)
    passed = passed[(passed > released) & (passed <= taken)]
    if passed.size == 0:
        raise SetupError("the retimer's master never passes the release")

    edges = rises(time, waves[K1], half)
    before = edges[edges <= released]
    after = edges[edges > released]
    if before.size == 0 or after.size == 0:
        raise SetupError("no rising edge of k1 on one side of the release")
    return {
        "setup_margin_ps": (after[0] - passed[-1]) * 1e12,
        "release_after_k1_ps": (released - before[-1]) * 1e12,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = read_waves((folder / "waves.txt").read_text())
        vdd = read_supply((folder / "supply.txt").read_text())
        figures = measure(waves, vdd)
    except (OSError, UnicodeDecodeError, SetupError) as error:
        print(f"release_setup: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
