import math
import os
import sys
from pathlib import Path

import numpy as np

# The timing budget at slow: half a UI less half the eye lost to ISI and crosstalk and half the
# slicer's aperture. A slicer passes at a code whose edge lies this close to its eye's centre.
HALF_WINDOW_PS = 250 - 112 - 20
CODES = 32
# The target sweep runs between these codes of the even line, and the split is read at mid-range.
LOW_CODE = 8
HIGH_CODE = 24
MID_CODE = 16
NEEDED = (0, LOW_CODE, MID_CODE, HIGH_CODE, CODES - 1)
# Measured codes are at least 7 apart, and a miscounted clock edge would move a delay by 1000 ps.
LARGEST_JUMP_PS = 500
EDGES = ("even", "single", "odd")


class ResidualError(Exception):
    pass


def read_edges(text):
    """Delays in ps at each measured code, as {edge: array over the codes}, the codes, and the deck's missing count.

    Lines are 'code C even D single D odd D' and one 'missing N'.
    """
    rows = {}
    missing = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "missing" and len(words) == 2 and missing is None:
            try:
                count = float(words[1])
            except ValueError:
                raise ResidualError(f"unreadable line: {line!r}") from None
            if count < 0 or count != int(count):
                raise ResidualError(f"unreadable line: {line!r}")
            missing = int(count)
            continue
        if words[0] != "code" or len(words) != 8 or tuple(words[2::2]) != EDGES:
            raise ResidualError(f"unreadable line: {line!r}")
        try:
            code = float(words[1])
            delays = [float(word) for word in words[3::2]]
        except ValueError:
            raise ResidualError(f"unreadable line: {line!r}") from None
        if code != int(code) or not 0 <= code < CODES or int(code) in rows:
            raise ResidualError(f"bad or repeated code in {line!r}")
        if not all(math.isfinite(delay) for delay in delays):
            raise ResidualError(f"a delay is not finite in {line!r}")
        rows[int(code)] = delays
    if missing is None:
        raise ResidualError("the deck gave no count of missing measures")
    lacking = [code for code in NEEDED if code not in rows]
    if lacking and missing == 0:
        raise ResidualError(f"no delays at codes {lacking}")
    codes = np.array(sorted(rows))
    table = np.array([rows[code] for code in codes]).reshape(-1, len(EDGES))
    return {edge: table[:, index] for index, edge in enumerate(EDGES)}, codes, missing


def check_delays(delays, codes):
    """Every delay must rise with the code by less than a clock edge's miscount."""
    for edge, values in delays.items():
        steps = np.diff(values)
        if np.any(steps <= 0) or np.any(steps > LARGEST_JUMP_PS):
            raise ResidualError(f"the {edge} delays do not rise steadily with the code: {values.tolist()}")


def chosen_run(passed):
    """The sweep's choice from a pass flag for each code, as the deskew sweep computes it, and the
    first and last code of the run that it came from (None with no run).

    Middle of the first longest run, the lower one on even lengths, lengths stopping at 31; 16 with no run.
    """
    length = best = 0
    middle, ends = 16, (None, None)
    for code, ok in enumerate(passed):
        if not ok:
            length = 0
            continue
        length_next = length if length == 31 else length + 1
        if length_next > best:
            best = length_next
            middle = (code - ((length + 1) >> 1)) % 32
            ends = (code - length, code)
        length = length_next
    return middle, ends


def chosen_code(passed):
    return chosen_run(passed)[0]


def train(curves, target):
    """One code for the slicers whose delay curves are given, passing only where every one passes.

    Returns each slicer's residual, its delay at the chosen code less the target, and whether the
    passing run reached an end of the range, where its middle leans away from that end.
    """
    passed = np.ones(CODES, dtype=bool)
    for curve in curves:
        passed &= np.abs(curve - target) <= HALF_WINDOW_PS
    code, (first, last) = chosen_run(passed)
    clipped = first is not None and (first == 0 or last == CODES - 1)
    return [curve[code] - target for curve in curves], clipped


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def measure(delays, codes):
    every = np.arange(CODES)
    even, single, odd = (np.interp(every, codes, delays[edge]) for edge in EDGES)
    targets = np.arange(even[LOW_CODE], even[HIGH_CODE] + 1e-9, 1.0)

    # The budget carries the bias of a run cut off at an end of the range on a line of its own, so
    # the residual is read over the targets where no slicer's run reaches an end, and over all.
    new_even, new_odd, old_even, old_odd, every_target = [], [], [], [], []
    for target in targets:
        # each slicer on its own line, trained on its own
        (even_residual,), even_clipped = train([even], target)
        (odd_residual,), odd_clipped = train([odd], target)
        every_target += [even_residual, odd_residual]
        if not (even_clipped or odd_clipped):
            new_even.append(even_residual)
            new_odd.append(odd_residual)
        # both slicers on one line, a code that suits both
        old, old_clipped = train([even, single], target)
        if not old_clipped:
            old_even.append(old[0])
            old_odd.append(old[1])
    if not new_even or not old_even:
        raise ResidualError("every target leaves a passing run at an end of the range")

    return {
        "residual_ps": max(abs(value) for value in new_even + new_odd),
        "residual_clipped_ps": max(abs(value) for value in every_target),
        "residual_even_ps": signed_worst(new_even),
        "residual_odd_ps": signed_worst(new_odd),
        "single_line_ps": max(abs(value) for value in old_even + old_odd),
        "single_even_ps": signed_worst(old_even),
        "single_odd_ps": signed_worst(old_odd),
        "split_ps": abs(single[MID_CODE] - even[MID_CODE]),
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        delays, codes, missing = read_edges((folder / "edges.txt").read_text())
        if missing:
            print(f"missing = {missing}")
            print(f"slicer_residual: {missing} measures failed", file=sys.stderr)
            return 1
        check_delays(delays, codes)
        figures = measure(delays, codes)
    except (OSError, UnicodeDecodeError, ResidualError) as error:
        print(f"slicer_residual: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
