"""Logic bench: the RTL of two dies trained against each other in Icarus, around the model's numbers."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from baffle.rate import UI

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
NUMBERS = TB / "typical_numbers.json"
LANES = 16
WORD_PS = round(8 * UI * 1e12)  # word clock at the default rate
LOG = "{case}.log"

CHECK = re.compile(r"^check (\S+) (\S+) (pass|fail)\b(.*)$")
CODE = re.compile(r"^code 1 (\d+) (\d+) (\d+) (\d+) (\d+) ([01]) ([01])$")
CLOCK = re.compile(r"^clock 1 (\d+)$")
TRACE_CAL = re.compile(r"^trace cal (\d+) (\d+) (\d+) (\d+)$")
TRACE_SWEEP = re.compile(r"^trace sweep (\d+) (\d+) (\d+) ([01]) ([01])$")
FIGURE = re.compile(r"^(train_us|retrain_us|reset_unknowns|failures) = (-?[0-9]+(?:\.[0-9]+)?)$")
END = re.compile(r"^end (\S+)$")


class LogicError(RuntimeError):
    pass


# SOURCES

def sources(root=ROOT):
    package = root / "rtl" / "baffle_pkg.sv"
    rtl = sorted(path for path in (root / "rtl").glob("*.sv") if path != package)
    if not package.is_file() or not rtl:
        raise LogicError(f"no RTL under {root / 'rtl'}")
    return [package, *rtl, root / "tb" / "link_channel.sv", root / "tb" / "tb_link.sv"]


def compile_bench(folder, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_link.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources(root))],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise LogicError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


# STAND-IN NUMBERS

def check_numbers(numbers):
    for key in ("ui_ps", "dac_step_mv", "delay_step_ps", "eye_width_ui", "eye_height_pad_mv", "park_mv",
                "offsets_mv", "skews_even_ps", "skews_odd_ps"):
        if key not in numbers:
            raise LogicError(f"model numbers lack {key}")
    ui_ps = unit_interval_ps(numbers)
    for key in ("offsets_mv", "skews_even_ps", "skews_odd_ps"):
        if not isinstance(numbers[key], list) or len(numbers[key]) != LANES:
            raise LogicError(f"model numbers need 16 {key}")
        for value in numbers[key]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LogicError(f"{key} holds {value!r}, not a number")
    if not 0 < numbers["dac_step_mv"] < 10 or not 0 < numbers["delay_step_ps"] < 100:
        raise LogicError(f"implausible DAC or delay step: {numbers['dac_step_mv']} mV, {numbers['delay_step_ps']} ps")
    if not 0 <= numbers["eye_width_ui"] <= 1:
        raise LogicError(f"eye width {numbers['eye_width_ui']} UI is not a fraction of a UI")
    if not 1 <= numbers["eye_height_pad_mv"] <= 600:
        raise LogicError(f"implausible eye height at the pad: {numbers['eye_height_pad_mv']} mV")
    bounded_number(numbers, "park_mv", "the parked line's level against the data's threshold", 20, "mV")
    for lane, (even, odd) in enumerate(zip(numbers["skews_even_ps"], numbers["skews_odd_ps"])):
        if abs(odd - even) >= ui_ps / 2:
            raise LogicError(f"bit {lane}'s slicers are skewed {odd - even} ps apart, half a UI or more")


def unit_interval_ps(numbers):
    """The numbers' unit interval, from 200 ps (5 Gb/s) to 1000 ps (1 Gb/s)."""
    try:
        value = float(numbers["ui_ps"])
    except (KeyError, TypeError, ValueError):
        raise LogicError(f"the unit interval is missing or not a number: {numbers.get('ui_ps')!r}") from None
    if not 200 <= value <= 1000:
        raise LogicError(f"implausible unit interval: {value} ps")
    return value


def word_ps(numbers):
    """The word clock's period, eight bits, in whole ps."""
    return round(8 * unit_interval_ps(numbers))


def bounded_number(numbers, key, what, limit, unit):
    """A finite number within +-limit, or a LogicError that names it."""
    try:
        value = float(numbers[key])
    except (TypeError, ValueError):
        raise LogicError(f"{what} is not a number: {numbers[key]!r}") from None
    if not math.isfinite(value) or abs(value) > limit:
        raise LogicError(f"implausible {what}: {value} {unit}")
    return value


def stand_in(numbers, offsets_mv=None, extra_ui=None, eye_width_ui=None, odd_eye_width_ui=None):
    """Text of the stand-in file: DAC step (uV), delay step (fs), half the eye height at the pad (uV),
    the parked line's level against the data's threshold at the pad (uV) and the UI (fs), then per bit the offset
    (uV), the even and the odd slicer's skew at code 0 (fs), whole UI of extra lateness, and the even
    and the odd slicer's half eye width (fs). Both skews of a bit are brought into the first UI by the
    same whole UI, which keeps the slicers' eyes together."""
    check_numbers(numbers)
    ui_ps = unit_interval_ps(numbers)
    offsets_mv = offsets_mv or numbers["offsets_mv"]
    extra_ui = extra_ui or [0] * LANES
    eye_width_ui = eye_width_ui or [numbers["eye_width_ui"]] * LANES
    odd_eye_width_ui = odd_eye_width_ui or eye_width_ui
    lines = [f"{round(numbers['dac_step_mv'] * 1e3)} {round(numbers['delay_step_ps'] * 1e3)} "
             f"{round(numbers['eye_height_pad_mv'] / 2 * 1e3)} {round(numbers['park_mv'] * 1e3)} {round(ui_ps * 1e3)}"]
    for lane in range(LANES):
        even_ps, odd_ps = numbers["skews_even_ps"][lane], numbers["skews_odd_ps"][lane]
        wrap_ps = math.floor(even_ps / ui_ps) * ui_ps
        half_widths = [round(width[lane] * ui_ps / 2 * 1e3) for width in (eye_width_ui, odd_eye_width_ui)]
        lines.append(f"{round(offsets_mv[lane] * 1e3)} {round((even_ps - wrap_ps) * 1e3)} "
                     f"{round((odd_ps - wrap_ps) * 1e3)} {extra_ui[lane]} {half_widths[0]} {half_widths[1]}")
    return "\n".join(lines) + "\n"


# CASES

OUT_HIGH, OUT_LOW = 5, 12       # bits pushed past the DAC range
NO_PASS = 9                     # bit with a closed eye
ODD_CLOSED = 4                  # bit whose odd slicer alone has a closed eye
LATE = {3: 1, 7: 1, 12: 2}      # bits arriving whole UI late
ODD_APART = (3, -4, 4, -3)      # codes from each bit's even eye to its odd one, bit by bit in turn
WIDE_STEP_PS = 27.0             # the slow corner's largest delay step
CLIPPED_APART = (4, 5, 6)       # codes from each bit's even eye to its odd one in clipped_run


def open_codes(step_ps, skew_ps, half_width_ps, ui_ps):
    """Each code's eye, in whole UI from the slicer's own bit, and whether it samples inside it, as the
    stand-in reckons them."""
    codes = []
    for code in range(32):
        position = code * step_ps - skew_ps
        eye = math.floor(position / ui_ps + 0.5)
        codes.append((eye, abs(position - eye * ui_ps) < half_width_ps))
    return codes


def longest_run_eye(codes):
    """Eye of the first longest run of open codes, or None."""
    best, run, eye = 0, 0, None
    for code_eye, clean in codes:
        run = run + 1 if clean else 0
        if run > best:
            best, eye = run, code_eye
    return eye


def wide_step(numbers):
    """Numbers at a 27 ps step, where the 32 codes span 1.7 UI and each slicer sees two runs a UI
    apart. On even bits the odd eye sits a few codes before the even one, where its longest run lies
    a UI from the even slicer's, so that taking each slicer's own longest run would put the two
    slicers in different eyes. On odd bits it sits two or three codes after it."""
    ui_ps = unit_interval_ps(numbers)
    half_ps = numbers["eye_width_ui"] * ui_ps / 2
    found = None
    for quarter in range(4, 4 * 20):
        even_ps = quarter / 4 * WIDE_STEP_PS
        even_eye = longest_run_eye(open_codes(WIDE_STEP_PS, even_ps, half_ps, ui_ps))
        for earlier in range(2, 7):
            odd = open_codes(WIDE_STEP_PS, even_ps - earlier * WIDE_STEP_PS, half_ps, ui_ps)
            if even_eye is not None and longest_run_eye(odd) not in (None, even_eye) \
                    and any(clean and eye == even_eye for eye, clean in odd):
                found = (even_ps, earlier)
                break
        if found:
            break
    if not found:
        raise LogicError(f"at a {WIDE_STEP_PS} ps step no skews of a {numbers['eye_width_ui']} UI eye put the odd "
                         "slicer's longest run a UI from the even slicer's")
    even_ps, earlier = found
    even = [even_ps] * LANES
    odd = [even_ps + (-earlier if lane % 2 == 0 else 2 + lane % 4 // 2) * WIDE_STEP_PS for lane in range(LANES)]
    return dict(numbers, delay_step_ps=WIDE_STEP_PS, skews_even_ps=even, skews_odd_ps=odd)


def open_runs(codes):
    """Each run of open codes in one eye, as its first and last code and its eye."""
    runs = []
    for code, (eye, clean) in enumerate(codes):
        if clean and runs and runs[-1][1] == code - 1 and runs[-1][2] == eye:
            runs[-1] = (runs[-1][0], code, eye)
        elif clean:
            runs.append((code, code, eye))
    return runs


def clipped_odd_code(step_ps, even_ps, odd_ps, half_ps, ui_ps):
    """Where the even slicer's longest run is whole and the odd slicer's run that the sweep chooses
    (of its two longest, the one whose middle is nearer the even one's) lies in the same eye, shorter
    and cut off by an end of the range: that run's middle, the code that the even run's length gives
    from its inner end, and the odd eye's centre in codes. None otherwise."""
    middle = lambda run: run[0] + (run[1] - run[0]) // 2
    even = open_runs(open_codes(step_ps, even_ps, half_ps, ui_ps))
    odd = open_runs(open_codes(step_ps, odd_ps, half_ps, ui_ps))
    if not even or not odd:
        return None
    even_first, even_last, eye = max(even, key=lambda run: run[1] - run[0])
    longest = sorted(odd, key=lambda run: run[0] - run[1])[:2]
    odd_first, odd_last, odd_eye = min(longest, key=lambda run: abs(middle(run) - middle((even_first, even_last))))
    even_length, odd_length = even_last - even_first + 1, odd_last - odd_first + 1
    if odd_eye != eye or even_first == 0 or even_last == 31 or even_length <= odd_length:
        return None
    if odd_last == 31:
        placed = min(odd_first + (even_length - 1) // 2, 31)
    elif odd_first == 0:
        placed = max(odd_last - even_length // 2, 0)
    else:
        return None
    return odd_first + (odd_length - 1) // 2, placed, (odd_ps + eye * ui_ps) / step_ps


def clipped_run(numbers):
    """Numbers whose odd eyes sit a few codes above the even ones on even bits, so that the odd run is
    cut off at code 31, and below them on odd bits, cut off at code 0, while every even run is whole.
    Each bit takes the even eye whose cut-off odd run has its middle furthest from the code that the
    even run's length gives, which must lie within a code of the odd eye's centre. That is two codes
    or more on runs of about 8 codes and longer. A shorter run cannot lose that much and still hold
    its eye's centre, so the case then tests less."""
    ui_ps = unit_interval_ps(numbers)
    step_ps = numbers["delay_step_ps"]
    half_ps = numbers["eye_width_ui"] * ui_ps / 2
    even, odd = [], []
    for lane in range(LANES):
        apart = CLIPPED_APART[lane // 2 % len(CLIPPED_APART)] * (1 if lane % 2 == 0 else -1)
        best = (-1, None)
        for quarter in range(4 * 32):
            even_ps = quarter / 4 * step_ps
            found = clipped_odd_code(step_ps, even_ps, even_ps + apart * step_ps, half_ps, ui_ps)
            if found and abs(found[1] - found[2]) <= 1 and abs(found[1] - found[0]) > best[0]:
                best = (abs(found[1] - found[0]), even_ps)
        if best[1] is None:
            raise LogicError(f"at a {step_ps:.1f} ps step no skews of a {numbers['eye_width_ui']} UI eye cut off the "
                             f"odd run {apart:+d} codes from a whole even run")
        even.append(best[1])
        odd.append(best[1] + apart * step_ps)
    return dict(numbers, skews_even_ps=even, skews_odd_ps=odd)


def cases(numbers):
    """The bench's cases, each a setting of the two dies and the forward stand-in."""
    step = numbers["dac_step_mv"]
    offsets = list(numbers["offsets_mv"])
    # The parked search ends where the parked line meets the threshold, so the ends are reckoned
    # from the parked line's level.
    park = numbers["park_mv"]

    beyond = list(offsets)
    beyond[OUT_HIGH] = park + 64 * step + 10
    beyond[OUT_LOW] = park - 65 * step - 10
    inside = list(offsets)
    inside[OUT_HIGH] = park + 61 * step
    inside[OUT_LOW] = park - 62 * step
    closed = [numbers["eye_width_ui"]] * LANES
    closed[NO_PASS] = 0.0
    odd_closed = [numbers["eye_width_ui"]] * LANES
    odd_closed[ODD_CLOSED] = 0.0
    late = [LATE.get(lane, 0) for lane in range(LANES)]
    apart = [skew + ODD_APART[lane % 4] * numbers["delay_step_ps"]
             for lane, skew in enumerate(numbers["skews_even_ps"])]

    mask = lambda *lanes: f"{sum(1 << lane for lane in lanes):04x}"
    return {
        "nominal": (stand_in(numbers), {"readback": 1, "trace": 1}),
        "out_of_range": (stand_in(numbers, offsets_mv=beyond), {"expect_cal": mask(OUT_HIGH, OUT_LOW)}),
        "inside_range": (stand_in(numbers, offsets_mv=inside), {}),
        "reset_skew": (stand_in(numbers), {"reset0_ns": 100, "reset1_ns": 5100}),
        "no_clock": (stand_in(numbers), {"clock0": 0, "expect_clock_timeout": 1, "stop_us": 25}),
        "no_pass": (stand_in(numbers, eye_width_ui=closed), {"expect_deskew": mask(NO_PASS)}),
        "odd_closed": (stand_in(numbers, odd_eye_width_ui=odd_closed), {"expect_deskew": mask(ODD_CLOSED)}),
        "odd_apart": (stand_in(dict(numbers, skews_odd_ps=apart)), {}),
        "wide_step": (stand_in(wide_step(numbers)), {}),
        "clipped_run": (stand_in(clipped_run(numbers)), {}),
        "one_ui": (stand_in(numbers, extra_ui=late), {}),
        "prbs31": (stand_in(numbers), {"prbs31": 1}),
        "restart_start": (stand_in(numbers), {"restart_die": 1, "restart_by": "start", "stop_us": 70}),
        "restart_reset": (stand_in(numbers), {"restart_die": 0, "restart_by": "reset", "stop_us": 70}),
    }


# RUN AND PARSE

def parse(text, case):
    """Checks, codes, trace and figures of one case; any other line is an error."""
    result = {"checks": [], "codes": {}, "dac_clock": None, "cal": [], "sweep": [], "figures": {}, "ended": False}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if result["ended"]:
            raise LogicError(f"{case}: output after the end line: {line!r}")
        if match := CHECK.match(line):
            if match.group(1) != case:
                raise LogicError(f"{case}: check of another case: {line!r}")
            result["checks"].append((match.group(2), match.group(3) == "pass", match.group(4).strip()))
        elif match := CODE.match(line):
            lane, dac, even, odd, slip, cal, deskew = map(int, match.groups())
            if lane >= LANES or dac > 127 or even > 31 or odd > 31 or slip > 31 or lane in result["codes"]:
                raise LogicError(f"{case}: bad code line {line!r}")
            result["codes"][lane] = (dac, even, odd, slip, bool(cal), bool(deskew))
        elif match := CLOCK.match(line):
            code = int(match.group(1))
            if code > 127 or result["dac_clock"] is not None:
                raise LogicError(f"{case}: bad clock line {line!r}")
            result["dac_clock"] = code
        elif match := TRACE_CAL.match(line):
            result["cal"].append(tuple(map(int, match.groups())))
        elif match := TRACE_SWEEP.match(line):
            result["sweep"].append(tuple(map(int, match.groups())))
        elif match := FIGURE.match(line):
            if match.group(1) in result["figures"]:
                raise LogicError(f"{case}: {match.group(1)} printed twice")
            result["figures"][match.group(1)] = float(match.group(2))
        elif match := END.match(line):
            if match.group(1) != case:
                raise LogicError(f"{case}: end of another case: {line!r}")
            result["ended"] = True
        else:
            raise LogicError(f"{case}: unparsed line {line!r}")
    if not result["ended"]:
        raise LogicError(f"{case}: the simulation did not reach its end")
    for name in ("reset_unknowns", "failures"):
        if name not in result["figures"]:
            raise LogicError(f"{case}: no {name}")
    failed = sum(not passed for _, passed, _ in result["checks"])
    if failed != result["figures"]["failures"]:
        raise LogicError(f"{case}: {failed} failed checks but the bench counted {result['figures']['failures']:g}")
    if not result["checks"]:
        raise LogicError(f"{case}: no checks ran")
    return result


def run_case(image, folder, case, text, settings, word=WORD_PS):
    numbers_file = folder / f"{case}.numbers"
    numbers_file.write_text(text)
    arguments = [f"+case={case}", f"+forward={numbers_file}", f"+backward={folder / 'nominal_backward.numbers'}",
                 f"+word_ps={word}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / LOG.format(case=case)).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise LogicError(f"{case}: vvp failed ({result.returncode}):\n{result.stderr}")
    return parse(result.stdout, case)


def prepare(numbers, folder, root=ROOT):
    folder = Path(folder).resolve()
    image = compile_bench(folder, Path(root))
    (folder / "nominal_backward.numbers").write_text(stand_in(numbers))
    return folder, image


def train(numbers, folder):
    """Codes that the sequencer chose for the receiving die in the nominal two-die case."""
    folder, image = prepare(numbers, folder)
    result = run_case(image, folder, "train", stand_in(numbers), {}, word_ps(numbers))
    if sorted(result["codes"]) != list(range(LANES)) or result["dac_clock"] is None \
            or "train_us" not in result["figures"]:
        raise LogicError("train: the receiving die did not finish training")
    codes = [result["codes"][lane] for lane in range(LANES)]
    return {
        "dac_codes": [code[0] for code in codes],
        "delay_codes_even": [code[1] for code in codes],
        "delay_codes_odd": [code[2] for code in codes],
        "slips": [code[3] for code in codes],
        "cal_timeout": [code[4] for code in codes],
        "deskew_timeout": [code[5] for code in codes],
        "dac_clock": result["dac_clock"],
        "train_us": result["figures"]["train_us"],
        "failures": int(result["figures"]["failures"]),
    }


def summarise(results):
    """Figures of the whole bench from the parsed cases."""
    if set(results) != set(CASE_NAMES):
        raise LogicError(f"cases missing: {sorted(set(CASE_NAMES) - set(results))}")
    failures = sum(int(result["figures"]["failures"]) for result in results.values())
    train_us = []
    for name, result in results.items():
        if name in UNTIMED:
            continue
        if "train_us" not in result["figures"] or len(result["codes"]) != LANES or result["dac_clock"] is None:
            raise LogicError(f"{name}: no training time or codes")
        train_us.append(result["figures"]["train_us"])
    flagged = all(results["out_of_range"]["codes"][lane][4] for lane in (OUT_HIGH, OUT_LOW))
    restart = restart_codes(results)
    return {
        "failures": failures + restart["mismatches"],
        "train_us": max(train_us),
        "retrain_us": restart["retrain_us"],
        "restart_dac_diff": restart["dac_diff"],
        "restart_delay_diff": restart["delay_diff"],
        "cal_timeout_flagged": int(flagged),
        "reset_unknowns": int(sum(result["figures"]["reset_unknowns"] for result in results.values())),
    }


def restart_codes(results, names=None):
    """The restart cases' codes against the nominal case's on the receiving die.

    A DAC code may move by one step with the stand-in's noise, neither delay code at all.
    """
    nominal = results["nominal"]["codes"]
    dac_diff = delay_diff = mismatches = 0
    retrain_us = []
    for name in names or RESTARTS:
        result = results[name]
        if result["figures"].get("retrain_us", -1.0) < 0:
            raise LogicError(f"{name}: no retraining time")
        retrain_us.append(result["figures"]["retrain_us"])
        for lane in range(LANES):
            dac = abs(result["codes"][lane][0] - nominal[lane][0])
            delay = max(abs(result["codes"][lane][slicer] - nominal[lane][slicer]) for slicer in (1, 2))
            dac_diff, delay_diff = max(dac_diff, dac), max(delay_diff, delay)
            if dac > 1 or delay > 0:
                mismatches += 1
                print(f"# {name} bit {lane} codes {result['codes'][lane][:3]} against nominal {nominal[lane][:3]}",
                      file=sys.stderr)
    return {"dac_diff": dac_diff, "delay_diff": delay_diff, "mismatches": mismatches, "retrain_us": max(retrain_us)}


CASE_NAMES = ("nominal", "out_of_range", "inside_range", "reset_skew", "no_clock", "no_pass", "odd_closed",
              "odd_apart", "wide_step", "clipped_run", "one_ui", "prbs31", "restart_start", "restart_reset")
RESTARTS = ("restart_start", "restart_reset")
# No training to time without a clock
UNTIMED = ("no_clock",)


def bench(numbers, folder, workers=4):
    """Every case, each in its own Icarus process, a few at a time."""
    folder, image = prepare(numbers, folder)
    settings = cases(numbers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {case: pool.submit(run_case, image, folder, case, text, options, word_ps(numbers))
                   for case, (text, options) in settings.items()}
        results = {case: future.result() for case, future in futures.items()}
    for case, result in results.items():
        for name, passed, detail in result["checks"]:
            if not passed:
                print(f"# {case} {name} failed {detail}", file=sys.stderr)
    return summarise(results)


# SHORT BENCH
# Two cases on the typical model's numbers committed under tb/, with no transistor run, so that the
# logic's planted fault reruns in minutes. One die leaves reset while the far clock already runs,
# and both train again after a reset.

SHORT_CASES = ("reset_skew", "restart_reset")


def committed_numbers(path=NUMBERS):
    try:
        numbers = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"no committed model numbers in {path}: {error}") from None
    if not isinstance(numbers, dict) or not str(numbers.get("about", "")).strip():
        raise LogicError(f"{path} does not say where its numbers came from")
    check_numbers(numbers)
    return numbers


def keep_numbers(source, origin, target=NUMBERS):
    """Write the numbers of a logic bench run (its numbers.json) to target, saying where they came from."""
    numbers = json.loads(Path(source).read_text())
    check_numbers(numbers)
    if not origin.strip():
        raise LogicError("say which run the numbers came from")
    about = (f"Generated by python3 -m baffle.logic --keep, do not edit: baffle.model.numbers_of of {origin}, "
             "for the short logic bench.")
    kept = {"about": about, **{key: value for key, value in numbers.items() if key != "about"}}
    Path(target).write_text(json.dumps(kept, indent=1) + "\n")
    return kept


def short_bench(folder, numbers=None):
    """The short cases one after another, on one core."""
    numbers = numbers or committed_numbers()
    folder, image = prepare(numbers, folder)
    settings = cases(numbers)
    results = {case: run_case(image, folder, case, *settings[case], word_ps(numbers)) for case in SHORT_CASES}
    for case, result in results.items():
        for name, passed, detail in result["checks"]:
            if not passed:
                print(f"# {case} {name} failed {detail}", file=sys.stderr)
    return summarise_short(results)


def summarise_short(results):
    if set(results) != set(SHORT_CASES):
        raise LogicError(f"short cases missing: {sorted(set(SHORT_CASES) - set(results))}")
    for name, result in results.items():
        if "train_us" not in result["figures"] or len(result["codes"]) != LANES:
            raise LogicError(f"{name}: no training time or codes")
    if results["restart_reset"]["figures"].get("retrain_us", -1.0) < 0:
        raise LogicError("restart_reset: no retraining time")
    return {
        "failures": sum(int(result["figures"]["failures"]) for result in results.values()),
        "train_us": max(result["figures"]["train_us"] for result in results.values()),
        "retrain_us": results["restart_reset"]["figures"]["retrain_us"],
    }


# TRAINING TRACE PLOT

def plot(log, target, lanes=(0, 5, 10, 15)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = parse(Path(log).read_text(), "nominal")
    if not result["cal"] or not result["sweep"]:
        raise LogicError(f"{log} holds no training trace")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    for lane in lanes:
        steps = sorted((step, code) for step, bit, code, _ in result["cal"] if bit == lane)
        top.plot([step for step, _ in steps], [code for _, code in steps], marker="o", label=f"bit {lane}")
        sweep = sorted((code, errors) for code, bit, errors, _, _ in result["sweep"] if bit == lane)
        bottom.plot([code for code, _ in sweep], [errors for _, errors in sweep], marker=".", label=f"bit {lane}")
    top.set_xlabel("calibration step (7 is the final count)")
    top.set_ylabel("DAC code counted")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_xlabel("delay code")
    bottom.set_ylabel("checker errors in 64 words")
    bottom.grid(alpha=0.3)
    figure.suptitle("RTL training trace of the receiving die, logic bench nominal case on the model's numbers", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", metavar="LOG", nargs="?", const="build/logic/run/logic/nominal.log",
                        help="draw doc/training_trace.png from the nominal case's log of a bench run")
    parser.add_argument("--short", action="store_true",
                        help="the short bench on the committed numbers in tb/, with no transistor run")
    parser.add_argument("--keep", metavar="NUMBERS", type=Path,
                        help="write a logic bench run's numbers.json to the committed numbers in tb/")
    parser.add_argument("--origin", default="", help="with --keep, the run that made the numbers")
    args = parser.parse_args(argv)
    if args.plot:
        plot(args.plot, ROOT / "doc" / "training_trace.png")
        return 0
    if args.keep:
        keep_numbers(args.keep, args.origin)
        print(f"wrote {NUMBERS}")
        return 0

    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    if args.short:
        figures = short_bench(folder / "logic_short")
    else:
        from baffle.model import logic_numbers
        numbers = logic_numbers(environment, folder / "model")
        (folder / "numbers.json").write_text(json.dumps(numbers, indent=1, default=float) + "\n")
        figures = bench(numbers, folder / "logic")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
