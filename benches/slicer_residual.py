import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 32
STAGES = 16
PERIOD_PS = 1000
UI_PS = 500
# The timing budget at slow: half a UI less half the eye lost to ISI and crosstalk and half the
# slicer's aperture. A slicer passes at a code whose sampling instant lies this close to its eye's centre.
HALF_WINDOW_PS = 250 - 112 - 20
# The demux's capture latch must see a decision this long before its clock edge (latch_setup bench,
# held there by the row cell_latch_setup).
SETUP_PS = 250
# A clock edge's step from one node of the line to the next, or through the splitter, a slicer's
# reset pulse or the demux's clock and capture delay, is shorter than this, and the same edge a
# period on is later.
STAGE_LIMIT_PS = 800
SETTLE_PS = 2000        # code 0 is read on a pair launched after the operating point has settled
# Eye centres between these codes of the even line, which hold the codes that training picks in the
# lane at every corner with several codes to spare.
LOW_CODE = 8
HIGH_CODE = 24


class ResidualError(Exception):
    pass


# READING

def plain_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def gate_nodes(unit):
    """The unit's NMOS and PMOS switch gates inside the line, named as the deck saves them."""
    if unit == 16:
        return "g4", "xline.g4b"
    return f"xline.t{unit}", f"xline.t{unit}b"


SIGNALS = (["ck", "cko", "ckob", "xeven.ckb", "xodd.ckb", "k1"] + [f"xline.n{node}" for node in range(STAGES + 1)]
           + [gate for unit in range(1, CODES) for gate in gate_nodes(unit)])


def read_waves(text):
    """{signal: array} in seconds and volts from ngspice's wrdata with one time column and names on top."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ResidualError("the waveform file holds fewer than two points")
    names = [plain_name(name) for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise ResidualError("a row of the waveform file has the wrong number of values")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ResidualError("the waveform file holds a value that is not a number") from None
    if not np.all(np.isfinite(rows)):
        raise ResidualError("the waveform file holds a value that is not finite")
    waves = dict(zip(names, rows.T))
    if "time" not in waves or np.any(np.diff(waves["time"]) <= 0):
        raise ResidualError("the waveform file has no rising time column")
    lacking = [name for name in SIGNALS if name not in waves]
    if lacking:
        raise ResidualError(f"the waveform file lacks {', '.join(lacking[:4])}")
    return waves


def read_supply(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "vdd":
            try:
                value = float(words[1])
            except ValueError:
                break
            if value > 0:
                return value
    raise ResidualError("the settings file gives no supply")


# EDGES

def crossings(time, value, level, rising):
    """Times in ps where a signal crosses a level in one direction, interpolated."""
    above = value > level
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    return 1e12 * (time[index] + (level - value[index]) * (time[index + 1] - time[index])
                   / (value[index + 1] - value[index]))


def next_after(times, moment, limit=STAGE_LIMIT_PS):
    """The first of the times after a moment, within the limit of one step; None where there is none."""
    later = times[times > moment]
    if later.size == 0 or later[0] - moment > limit:
        return None
    return float(later[0])


def last_before(times, moment, limit=STAGE_LIMIT_PS):
    """The last of the times before a moment, within the limit of one step; None where there is none."""
    earlier = times[times < moment]
    if earlier.size == 0 or moment - earlier[-1] > limit:
        return None
    return float(earlier[-1])


class Edges:
    """Crossing times of every saved signal, rising and falling, in ps."""

    def __init__(self, waves, vdd):
        half = vdd / 2
        self.time = waves["time"]
        self.rise = {name: crossings(self.time, waves[name], half, True) for name in SIGNALS}
        self.fall = {name: crossings(self.time, waves[name], half, False) for name in SIGNALS}

    def follow(self, start, rising):
        """One clock edge from the spine output through the line's nodes to its outputs.

        The input stage inverts, so the edge that leaves ck rising passes odd nodes rising and even
        nodes falling. Returns the edge's time at every node, cko and ckob, or None where it is lost.
        """
        passage = []
        moment = start
        for node in range(STAGES + 1):
            node_rises = (node % 2 == 1) == rising
            moment = next_after((self.rise if node_rises else self.fall)[f"xline.n{node}"], moment)
            if moment is None:
                return None
            passage.append(moment)
        # n16 is even: cko follows the launching edge's sense, ckob the other
        cko = next_after((self.rise if rising else self.fall)["cko"], passage[-1])
        ckob = next_after((self.fall if rising else self.rise)["ckob"], passage[-1])
        if cko is None or ckob is None:
            return None
        return passage, cko, ckob


def switch_times(edges):
    """Each unit's first gate move: the earlier and the later of its NMOS and PMOS gate crossings."""
    times = {}
    for unit in range(1, CODES):
        nmos, pmos = gate_nodes(unit)
        first_n = edges.rise[nmos]
        first_p = edges.fall[pmos]
        if first_n.size == 0 or first_p.size == 0:
            raise ResidualError(f"unit {unit} never switched")
        times[unit] = (min(first_n[0], first_p[0]), max(first_n[0], first_p[0]))
    return times


def unit_nodes(unit):
    """The two nodes that carry the unit's halves: n(2m-1) and n(2m)."""
    pair = ((unit - 1) % STAGES) // 2 + 1
    return 2 * pair - 1, 2 * pair


def code_pairs(edges):
    """For each code, the first clock cycle whose two edges ran the whole line under that code.

    A cycle is a rising spine edge and the falling one after it. It is clean for code c when its
    rising edge reaches unit c's first node after the unit's gates moved and its falling edge has
    left unit c+1's second node before that unit's gates moved. Returns {code: (rise, fall, rising
    passage, falling passage, cko, ckob rising, ckob falling)} and the codes with no clean cycle.
    """
    switched = switch_times(edges)
    cycles = []
    for rise in edges.rise["ck"]:
        fall = next_after(edges.fall["ck"], rise, PERIOD_PS)
        if fall is None:
            continue
        rising = edges.follow(rise, True)
        falling = edges.follow(fall, False)
        if rising is None or falling is None:
            continue
        cycles.append((rise, fall, rising, falling))
    found, missing = {}, []
    for code in range(CODES):
        for rise, fall, (up, cko, ckob_down), (down, cko_down, ckob_up) in cycles:
            if code == 0 and rise < SETTLE_PS:
                continue
            if code > 0:
                first, _ = unit_nodes(code)
                if up[first] <= switched[code][1]:
                    continue
            if code < CODES - 1:
                _, second = unit_nodes(code + 1)
                if down[second] >= switched[code + 1][0]:
                    if code == 0:
                        break
                    continue
            found[code] = (rise, fall, up, down, cko, ckob_up, ckob_down)
            if code > 0:
                break
        if code not in found:
            missing.append(code)
    return found, missing


def code_table(edges, found):
    """Per code, in ps from the launching spine edge: each slicer's sampling instant and the start of
    the reset just before it, the demux's capture edges, and the spine's half period.

    Each slicer's clock from the line rises with the line's output and falls earlier, at a tap inside
    the line, so each slicer's reset (its internal ckb high) ends at its sample. The even slicer and
    the rising k1 edge follow the cycle's rising edge, the odd slicer and the falling k1 edge its
    falling one.
    """
    table = {}
    lost = 0
    for code, (rise, fall, up, down, cko, ckob_up, ckob_down) in found.items():
        cko_down = next_after(edges.fall["cko"], down[-1])
        even_sample = next_after(edges.fall["xeven.ckb"], ckob_down)
        odd_sample = None if cko_down is None else next_after(edges.fall["xodd.ckb"], cko_down)
        even_start = None if even_sample is None else last_before(edges.rise["xeven.ckb"], even_sample)
        odd_start = None if odd_sample is None else last_before(edges.rise["xodd.ckb"], odd_sample)
        capture_even = next_after(edges.rise["k1"], ckob_down)
        capture_odd = next_after(edges.fall["k1"], ckob_up)
        values = (even_start, even_sample, odd_start, odd_sample, capture_even, capture_odd)
        if any(value is None for value in values):
            lost += 1
            continue
        table[code] = {
            "even_reset": even_sample - even_start, "even": even_sample - rise,
            "odd_reset": odd_sample - odd_start, "odd": odd_sample - fall,
            "capture_even": capture_even - rise, "capture_odd": capture_odd - fall,
            "half": fall - rise,
        }
    return table, lost


# TRAINING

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


def passing(curve, target):
    """Codes whose sampling instant lies inside the eye around the target.

    The self-synchronising checker also passes a slicer that samples the next bit, so the eye repeats
    every UI, and where the range spans more than a UI a slicer can see two runs. Returns the pass
    flags and each code's distance to the nearest eye centre.
    """
    offset = (curve - target + UI_PS / 2) % UI_PS - UI_PS / 2
    return np.abs(offset) <= HALF_WINDOW_PS, offset


def odd_choice(passed, even_code):
    """The odd slicer's code as the deskew sweep chooses it: its two longest runs are kept, and the
    one whose middle is nearer the even slicer's code wins, so that both slicers sample the same
    bit. Returns the code and the first and last code of its run (None with no run)."""
    run = 0
    first = second = None           # (length, middle, start) of the longest run and of the next
    in_first = in_second = False
    for code, ok in enumerate(passed):
        if not ok:
            run, in_first, in_second = 0, False, False
            continue
        centre = (code - ((run + 1) >> 1)) % 32
        run = run if run == 31 else run + 1
        entry = (run, centre, code - run + 1)
        if in_first:
            first = entry
        elif first is None or run > first[0]:
            second, first = first, entry
            in_first, in_second = True, False
        elif in_second or second is None or run > second[0]:
            second, in_second = entry, True
    if first is None:
        return 16, (None, None)
    chosen = first
    if second is not None and abs(second[1] - even_code) < abs(first[1] - even_code):
        chosen = second
    start = chosen[2]
    return chosen[1], (start, start + chosen[0] - 1)


def run_length(ends):
    """Codes in a run, held at 31 as the sweep holds them; 0 with no run."""
    first, last = ends
    return 0 if first is None else min(last - first + 1, 31)


def touches_end(ends):
    first, last = ends
    return first is not None and (first == 0 or last == CODES - 1)


def placed(ends, other_length):
    """Code of a run cut off by an end of the range, taken from its inner end as if it were as long
    as the other slicer's run, held to the range."""
    first, last = ends
    if last == CODES - 1:
        return min(first + ((other_length - 1) >> 1), CODES - 1)
    return max(last - (other_length >> 1), 0)


def placed_codes(even_code, even_ends, odd_code, odd_ends):
    """Both codes after the sweep's last step. A slicer whose chosen run touches an end is placed by
    the other slicer's run where that run touches neither end and is longer. Where both touch an
    end, or neither, the middles stand."""
    even_length, odd_length = run_length(even_ends), run_length(odd_ends)
    even_clipped, odd_clipped = touches_end(even_ends), touches_end(odd_ends)
    if even_clipped and not odd_clipped and odd_length > even_length:
        even_code = placed(even_ends, odd_length)
    elif odd_clipped and not even_clipped and even_length > odd_length:
        odd_code = placed(odd_ends, even_length)
    return even_code, odd_code


def train(even, odd, even_target, odd_target):
    """Both slicers' codes for one eye, each slicer on its own curve, with each code's distance to
    its eye's centre and whether its run was found and whether it reached an end of the range, where
    the sweep places it from its inner end."""
    even_passed, even_offset = passing(even, even_target)
    odd_passed, odd_offset = passing(odd, odd_target)
    even_code, even_ends = chosen_run(even_passed)
    odd_code, odd_ends = odd_choice(odd_passed, even_code)
    even_code, odd_code = placed_codes(even_code, even_ends, odd_code, odd_ends)
    result = []
    for code, offset, (first, last) in ((even_code, even_offset, even_ends), (odd_code, odd_offset, odd_ends)):
        found = first is not None
        result.append((code, float(offset[code]), found, found and (first == 0 or last == CODES - 1)))
    return result


def decide_times(table, even_code, odd_code):
    """Each slicer's time to decide, from its sampling instant to the earlier of the demux edge that
    takes its decision (less the latch's setup) and its own next reset, which ends its regeneration.

    The even decision is taken on k1 rising a period after the even sample's edge, and the odd one
    on k1 falling, which the even line makes, a period after the odd sample's edge. Each reset
    starts its own length ahead of the next sample.
    """
    even, odd = table[even_code], table[odd_code]
    even_time = min(PERIOD_PS + even["capture_even"] - even["even"] - SETUP_PS, PERIOD_PS - even["even_reset"])
    odd_time = min(PERIOD_PS + even["capture_odd"] - odd["odd"] - SETUP_PS, PERIOD_PS - odd["odd_reset"])
    return even_time, odd_time


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def measure(table):
    if sorted(table) != list(range(CODES)):
        raise ResidualError(f"delays at {len(table)} of {CODES} codes")
    even = np.array([table[code]["even"] for code in range(CODES)])
    odd = np.array([table[code]["odd"] for code in range(CODES)])
    for name, curve in (("even", even), ("odd", odd)):
        if np.any(np.diff(curve) <= 0):
            raise ResidualError(f"the {name} sampling instants do not rise with the code: {curve.round(1).tolist()}")
    half = float(np.mean([table[code]["half"] for code in range(CODES)]))

    # Every eye centre between the even slicer's codes 8 and 24, a picosecond apart. The odd eye
    # follows one UI later, and the odd slicer's instants are read from the spine's
    # falling edge, half a spine period after the rising one.
    residuals, clipped_residuals, decide, spreads = [], [], [], []
    for target in np.arange(even[LOW_CODE], even[HIGH_CODE] + 1e-9, 1.0):
        odd_target = target + UI_PS - half
        (even_code, even_residual, even_found, even_clipped), (odd_code, odd_residual, odd_found, odd_clipped) = \
            train(even, odd, target, odd_target)
        if not (even_found and odd_found):
            raise ResidualError(f"a slicer finds no passing run for the eye at {target:.0f} ps")
        pair = (even_residual, odd_residual)
        clipped_residuals.append(pair)
        decide.append(decide_times(table, even_code, odd_code))
        spreads.append(odd_code - even_code)
        if not (even_clipped or odd_clipped):
            residuals.append(pair)
    if not residuals:
        raise ResidualError("every target leaves a passing run at an end of the range")

    return {
        "residual_ps": max(abs(value) for pair in residuals for value in pair),
        "residual_clipped_ps": max(abs(value) for pair in clipped_residuals for value in pair),
        "residual_even_ps": signed_worst([pair[0] for pair in residuals]),
        "residual_odd_ps": signed_worst([pair[1] for pair in residuals]),
        "decide_ps": min(min(pair) for pair in decide),
        "decide_even_ps": min(pair[0] for pair in decide),
        "decide_odd_ps": min(pair[1] for pair in decide),
        "code_spread_low": min(spreads),
        "code_spread_high": max(spreads),
        "capture_after_even_ps": max(table[code]["capture_even"] - table[code]["even"] for code in range(CODES)),
        "capture_after_odd_ps": max(table[code]["capture_odd"] - table[code]["odd"] for code in range(CODES)),
        "reset_ps": max(max(table[code]["even_reset"], table[code]["odd_reset"]) for code in range(CODES)),
        "reset_shortest_ps": min(min(table[code]["even_reset"], table[code]["odd_reset"]) for code in range(CODES)),
        "step_max_ps": float(max(np.max(np.diff(even)), np.max(np.diff(odd)))),
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = read_supply((folder / "settings.txt").read_text())
        edges = Edges(read_waves((folder / "waves.txt").read_text()), vdd)
        found, lacking = code_pairs(edges)
        table, lost = code_table(edges, found)
        missing = len(lacking) + lost
        if missing:
            print(f"missing = {missing}")
            print(f"slicer_residual: no clean cycle or lost edges at codes {lacking} ({lost} lost)", file=sys.stderr)
            return 1
        figures = measure(table)
    except (OSError, UnicodeDecodeError, ResidualError) as error:
        print(f"slicer_residual: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("missing = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
