import json
import shutil
import subprocess
from pathlib import Path

import pytest

from baffle import logic
from baffle.logic import LogicError

CASES = Path(__file__).parent / "cases"


def numbers():
    return json.loads((CASES / "logic_numbers.json").read_text())


def case_output(case="nominal", failures=0, train_us=35.2, cal=(0, 0), clock=64, extra="", codes=None, retrain_us=None):
    codes = codes or {}
    lines = [f"check {case} die1_done pass status d01"]
    lines += [f"check {case} die1_dac_codes fail lanes_off 1"] * failures
    if train_us is not None:
        lines += [f"train_us = {train_us}"]
    if retrain_us is not None:
        lines += [f"retrain_us = {retrain_us}"]
    for lane in range(16):
        flag = cal[0] if lane == logic.OUT_HIGH else cal[1] if lane == logic.OUT_LOW else 0
        dac, even, odd = codes.get(lane, (64 + lane, lane + 3, lane + 5))
        lines.append(f"code 1 {lane} {dac} {even} {odd} 0 {flag} 0")
    lines += [f"clock 1 {clock}", "trace cal 0 5 64 900", "trace sweep 3 5 17 1 0", "reset_unknowns = 0",
              f"failures = {failures}", extra, f"end {case}"]
    return "\n".join(lines) + "\n"


# STAND-IN FILE

def test_stand_in_units_and_wrap():
    values = numbers()
    values["skews_even_ps"][0] = 620.0
    values["skews_odd_ps"][0] = 617.5
    lines = logic.stand_in(values).splitlines()
    assert lines[0] == "1220 17000 45000 2300 500000"
    assert lines[1] == "7600 120000 117500 0 150000 150000"
    assert lines[2] == "9300 142900 144400 0 150000 150000"
    assert len(lines) == 17


# At 2.5 Gb/s the header carries a 400 ps UI, and skews and half widths are taken in that UI.
def test_stand_in_carries_the_unit_interval():
    values = dict(numbers(), ui_ps=400.0)
    values["skews_even_ps"][0] = 620.0
    values["skews_odd_ps"][0] = 617.5
    lines = logic.stand_in(values).splitlines()
    assert lines[0] == "1220 17000 45000 2300 400000"
    assert lines[1] == "7600 220000 217500 0 120000 120000"
    assert logic.word_ps(values) == 3200 and logic.word_ps(numbers()) == 4000 == logic.WORD_PS


# Both skews of a bit move by the same whole UI, even when the odd one lies across a UI boundary.
@pytest.mark.parametrize("even, odd, written", [
    (498.0, 503.0, "498000 503000"),
    (502.0, 497.0, "2000 -3000"),
    (-3.0, 4.0, "497000 504000"),
    (1004.0, 996.0, "4000 -4000"),
])
def test_stand_in_wraps_both_slicers_together(even, odd, written):
    values = numbers()
    values["skews_even_ps"][2] = even
    values["skews_odd_ps"][2] = odd
    assert logic.stand_in(values).splitlines()[3].split()[1:3] == written.split()


def test_stand_in_overrides_one_bit():
    values = numbers()
    offsets = list(values["offsets_mv"])
    offsets[3] = -90.0
    odd_widths = [0.6] * 16
    odd_widths[3] = 0.0
    lines = logic.stand_in(values, offsets_mv=offsets, extra_ui=[0, 0, 0, 2] + [0] * 12,
                           odd_eye_width_ui=odd_widths).splitlines()
    assert lines[4] == "-90000 61500 63000 2 150000 0"
    assert lines[5] == "12900 447300 448800 0 150000 150000"


@pytest.mark.parametrize("change", [
    lambda values: values.pop("skews_even_ps"),
    lambda values: values.pop("skews_odd_ps"),
    lambda values: values["skews_odd_ps"].pop(),
    lambda values: values.update(skews_even_ps=values["skews_even_ps"] + [1.0]),
    lambda values: values["skews_odd_ps"].__setitem__(4, "448 ps"),
    lambda values: values["skews_odd_ps"].__setitem__(4, None),
    lambda values: values["skews_even_ps"].__setitem__(4, float("nan")),
    lambda values: values["skews_odd_ps"].__setitem__(4, 447.3 + 250.5),
    lambda values: values["skews_odd_ps"].__setitem__(4, 447.3 - 260.0),
    lambda values: values.update(skews_odd_ps=17.0),
    lambda values: values["offsets_mv"].pop(),
    lambda values: values.update(dac_step_mv=1220.0),
    lambda values: values.update(eye_width_ui=300.0),
    lambda values: values.pop("ui_ps"),
    lambda values: values.update(ui_ps=None),
    lambda values: values.update(ui_ps="400 ps"),
    lambda values: values.update(ui_ps=float("nan")),
    lambda values: values.update(ui_ps=150.0),
    lambda values: values.update(ui_ps=0.0),
    lambda values: values.pop("eye_height_pad_mv"),
    lambda values: values.update(eye_height_pad_mv=0.0),
    lambda values: values.update(eye_height_pad_mv=900.0),
    lambda values: values.pop("park_mv"),
    lambda values: values.update(park_mv=None),
    lambda values: values.update(park_mv="2.3 mV"),
    lambda values: values.update(park_mv=float("nan")),
    lambda values: values.update(park_mv=-25.0),
])
def test_stand_in_rejects_bad_numbers(change):
    values = numbers()
    change(values)
    with pytest.raises(LogicError):
        logic.stand_in(values)


def test_cases_push_two_bits_past_the_range():
    values = numbers()
    text, settings = logic.cases(values)["out_of_range"]
    lines = text.splitlines()
    assert int(lines[1 + logic.OUT_HIGH].split()[0]) == round((2.3 + 64 * 1.22 + 10) * 1e3)
    assert int(lines[1 + logic.OUT_LOW].split()[0]) == round((2.3 - 65 * 1.22 - 10) * 1e3)
    assert settings["expect_cal"] == f"{(1 << logic.OUT_HIGH) | (1 << logic.OUT_LOW):04x}"
    inside = logic.cases(values)["inside_range"][0].splitlines()
    assert abs(int(inside[1 + logic.OUT_HIGH].split()[0]) - 2300) < 64 * 1220


@pytest.mark.parametrize("park", [-6.1, 3.4])
def test_range_cases_are_reckoned_from_the_parked_line(park):
    values = numbers()
    values["park_mv"] = park
    beyond = logic.cases(values)["out_of_range"][0].splitlines()
    inside = logic.cases(values)["inside_range"][0].splitlines()
    # the search's code, 64 + (offset - park) / step, past each end and just inside it
    code = lambda lines, lane: 64 + (int(lines[1 + lane].split()[0]) / 1e3 - park) / 1.22
    assert code(beyond, logic.OUT_HIGH) > 127 and code(beyond, logic.OUT_LOW) < 0
    assert 124 < code(inside, logic.OUT_HIGH) <= 125 and 1 <= code(inside, logic.OUT_LOW) < 3


@pytest.mark.parametrize("park", [-6.1, 0.0, 3.4])
def test_stand_in_writes_the_parked_line_before_the_unit_interval(park):
    values = numbers()
    values["park_mv"] = park
    header = logic.stand_in(values).splitlines()[0].split()
    assert len(header) == 5
    assert header[3] == str(round(park * 1e3)) and header[4] == "500000"


def test_no_pass_closes_both_slicers_and_odd_closed_the_odd_one_alone():
    values = numbers()
    nominal = logic.stand_in(values).splitlines()
    for case, bit, widths in (("no_pass", logic.NO_PASS, ["0", "0"]), ("odd_closed", logic.ODD_CLOSED, ["150000", "0"])):
        text, settings = logic.cases(values)[case]
        lines = text.splitlines()
        assert lines[1 + bit].split()[4:] == widths
        assert [line for lane, line in enumerate(lines) if lane != 1 + bit] == \
            [line for lane, line in enumerate(nominal) if lane != 1 + bit]
        assert settings == {"expect_deskew": f"{1 << bit:04x}"}


def test_odd_apart_moves_odd_eyes_both_ways_by_three_or_four_codes():
    values = numbers()
    lines = logic.cases(values)["odd_apart"][0].splitlines()
    apart = [(int(line.split()[2]) - int(line.split()[1])) / 17000 for line in lines[1:]]
    assert sorted(set(round(codes) for codes in apart)) == [-4, -3, 3, 4]
    assert all(abs(codes - round(codes)) < 1e-9 for codes in apart)
    assert [line.split()[1] for line in lines] == [line.split()[1] for line in logic.stand_in(values).splitlines()]


def odd_eye_of_even_choice(step_ps, even_ps, odd_ps, half_ps, ui_ps=500.0):
    """Eye of the even slicer's longest run, and of the odd slicer's own longest run."""
    even = logic.open_codes(step_ps, even_ps, half_ps, ui_ps)
    odd = logic.open_codes(step_ps, odd_ps, half_ps, ui_ps)
    return logic.longest_run_eye(even), logic.longest_run_eye(odd), odd


# On every even bit, taking each slicer's own longest run would put the slicers a UI apart, and the
# odd slicer still has a run in the even slicer's eye.
@pytest.mark.parametrize("width", [0.2, 0.45, 0.6, 0.735, 0.9])
def test_wide_step_needs_the_odd_run_in_the_even_eye(width):
    values = dict(numbers(), eye_width_ui=width)
    wide = logic.wide_step(values)
    assert wide["delay_step_ps"] == 27.0 and 31 * 27.0 > values["ui_ps"]
    half_ps = width * values["ui_ps"] / 2
    for lane in range(16):
        even_eye, odd_eye, odd = odd_eye_of_even_choice(27.0, wide["skews_even_ps"][lane], wide["skews_odd_ps"][lane],
                                                        half_ps)
        assert any(clean and eye == even_eye for eye, clean in odd)
        assert len({eye for eye, clean in odd if clean}) == 2
        if lane % 2 == 0:
            assert odd_eye != even_eye
    text, settings = logic.cases(values)["wide_step"]
    assert text == logic.stand_in(wide) and settings == {}


# Even bits cut the odd run off at code 31 and odd bits at code 0, with the even slicer's longest run
# whole. The cut-off run's middle lies two codes or more from where the even run's length places it,
# and that is within a code of the odd eye's centre.
@pytest.mark.parametrize("step, width", [(16.2, 0.735), (17.0, 0.6), (20.0, 0.45), (23.0, 0.6)])
def test_clipped_run_cuts_odd_runs_at_both_ends(step, width):
    values = dict(numbers(), delay_step_ps=step, eye_width_ui=width)
    clipped = logic.clipped_run(values)
    half_ps = width * values["ui_ps"] / 2
    for lane in range(16):
        even_ps, odd_ps = clipped["skews_even_ps"][lane], clipped["skews_odd_ps"][lane]
        upward = lane % 2 == 0
        assert (odd_ps - even_ps) / step == pytest.approx(logic.CLIPPED_APART[lane // 2 % 3] * (1 if upward else -1))
        even = "".join("1" if clean else "0" for _, clean in logic.open_codes(step, even_ps, half_ps, values["ui_ps"]))
        odd = [clean for _, clean in logic.open_codes(step, odd_ps, half_ps, values["ui_ps"])]
        longest = max(even.split("0"), key=len)
        assert not even.startswith(longest) and not even.endswith(longest) and odd[31 if upward else 0]
        middle, placed, centre = logic.clipped_odd_code(step, even_ps, odd_ps, half_ps, values["ui_ps"])
        assert abs(placed - middle) >= 2 and abs(placed - centre) <= 1
        assert (placed > middle) == upward
    text, settings = logic.cases(values)["clipped_run"]
    assert text == logic.stand_in(clipped) and settings == {}


def test_clipped_run_gives_up_where_no_even_run_is_whole():
    with pytest.raises(LogicError):
        logic.clipped_run(dict(numbers(), delay_step_ps=12.0, eye_width_ui=0.9))


def test_wide_step_gives_up_on_an_eye_that_never_opens():
    with pytest.raises(LogicError):
        logic.wide_step(dict(numbers(), eye_width_ui=0.0))


# OUTPUT PARSING

def test_parse_known_output():
    result = logic.parse(case_output(failures=1), "nominal")
    assert result["figures"] == {"train_us": 35.2, "reset_unknowns": 0, "failures": 1}
    assert result["codes"][7] == (71, 10, 12, 0, False, False)
    assert [passed for _, passed, _ in result["checks"]] == [True, False]
    assert result["cal"] == [(0, 5, 64, 900)]
    assert result["sweep"] == [(3, 5, 17, 1, 0)]
    assert result["dac_clock"] == 64


@pytest.mark.parametrize("text", [
    case_output(extra="VCD warning: something"),
    case_output(extra="train_us = 12.0"),
    case_output(extra="code 1 3 70 4 0 0 0 0"),
    case_output(extra="clock 1 61"),
    case_output().replace("code 1 3 67 6 8 0 0 0", "code 1 3 67 6 0 0 0"),
    case_output().replace("code 1 3 67 6 8 0 0 0", "code 1 3 67 6 32 0 0 0"),
    case_output().replace("code 1 3 67 6 8 0 0 0", "code 1 3 67 6 8 0 0 0 0"),
    case_output().replace("trace sweep 3 5 17 1 0", "trace sweep 3 5 17"),
    case_output().replace("trace sweep 3 5 17 1 0", "trace sweep 3 5 17 2 0"),
    case_output(extra="duty 1 60 0 0"),
    case_output(clock=128),
    case_output(clock="-3"),
    case_output().replace("end nominal", ""),
    case_output().replace("end nominal", "end prbs31"),
    case_output().replace("failures = 0", "failures = 2"),
    case_output().replace("reset_unknowns = 0\n", ""),
    case_output() + "check nominal late pass\n",
    "",
])
def test_parse_rejects_garbled_or_missing_output(text):
    with pytest.raises(LogicError):
        logic.parse(text, "nominal")


# BENCH FIGURES

def all_cases(train_us=None, cal=(1, 1), retrain_us=None, codes=None):
    train_us = train_us or {}
    retrain_us = retrain_us or {}
    codes = codes or {}
    results = {}
    for case in logic.CASE_NAMES:
        retrain = retrain_us.get(case, 40.0) if case in logic.RESTARTS else None
        text = case_output(case, train_us=train_us.get(case, 30.0), cal=cal if case == "out_of_range" else (0, 0),
                           retrain_us=retrain, codes=codes.get(case))
        if case == "no_clock":
            text = "check no_clock die1_clock_timeout pass\nreset_unknowns = 0\nfailures = 0\nend no_clock\n"
        results[case] = logic.parse(text, case)
    return results


def test_summary_takes_the_longest_training_in_either_order():
    assert logic.summarise(all_cases({"nominal": 35.0, "reset_skew": 41.5}))["train_us"] == 41.5
    assert logic.summarise(all_cases({"nominal": 41.5, "reset_skew": 35.0}))["train_us"] == 41.5


def test_summary_needs_both_out_of_range_bits_flagged():
    assert logic.summarise(all_cases(cal=(1, 1)))["cal_timeout_flagged"] == 1
    assert logic.summarise(all_cases(cal=(1, 0)))["cal_timeout_flagged"] == 0
    assert logic.summarise(all_cases(cal=(0, 1)))["cal_timeout_flagged"] == 0


def test_summary_fails_without_the_clock_code():
    results = all_cases()
    results["reset_skew"] = logic.parse(case_output("reset_skew").replace("clock 1 64\n", ""), "reset_skew")
    with pytest.raises(LogicError):
        logic.summarise(results)


@pytest.mark.parametrize("case", ["odd_closed", "wide_step", "nominal"])
def test_summary_fails_on_a_missing_case(case):
    results = all_cases()
    del results[case]
    with pytest.raises(LogicError):
        logic.summarise(results)


def test_summary_figures():
    assert logic.summarise(all_cases()) == {"failures": 0, "train_us": 30.0, "retrain_us": 40.0, "restart_dac_diff": 0,
                                            "restart_delay_diff": 0, "cal_timeout_flagged": 1, "reset_unknowns": 0}


def test_restart_codes_match_the_nominal_case():
    summary = logic.summarise(all_cases(codes={"restart_start": {3: (67, 6, 8)}, "restart_reset": {9: (73, 12, 14)}}))
    assert summary["failures"] == 0
    assert summary["restart_dac_diff"] == 0 and summary["restart_delay_diff"] == 0


@pytest.mark.parametrize("changed", [(66, 6, 8), (68, 6, 8)])
def test_restart_dac_may_move_one_step(changed):
    summary = logic.summarise(all_cases(codes={"restart_reset": {3: changed}}))
    assert summary["failures"] == 0
    assert (summary["restart_dac_diff"], summary["restart_delay_diff"]) == (1, 0)


@pytest.mark.parametrize("case", ["restart_start", "restart_reset"])
@pytest.mark.parametrize("changed", [(65, 6, 8), (69, 6, 8), (67, 5, 8), (67, 7, 8), (67, 6, 7), (67, 6, 9), (0, 6, 8)])
def test_restart_codes_off_the_nominal_fail(case, changed):
    summary = logic.summarise(all_cases(codes={case: {3: changed}}))
    assert summary["failures"] == 1
    assert summary["restart_dac_diff"] == abs(changed[0] - 67)
    assert summary["restart_delay_diff"] == max(abs(changed[1] - 6), abs(changed[2] - 8))


def test_restart_takes_the_longer_retraining_in_either_order():
    assert logic.summarise(all_cases(retrain_us={"restart_start": 45.6, "restart_reset": 47.1}))["retrain_us"] == 47.1
    assert logic.summarise(all_cases(retrain_us={"restart_start": 47.1, "restart_reset": 45.6}))["retrain_us"] == 47.1


@pytest.mark.parametrize("case", ["restart_start", "restart_reset"])
@pytest.mark.parametrize("retrain", [-1.0, None])
def test_restart_without_retraining_fails(case, retrain):
    results = all_cases()
    results[case] = logic.parse(case_output(case, retrain_us=retrain), case)
    with pytest.raises(LogicError):
        logic.summarise(results)


def test_plot_refuses_a_log_without_trace(tmp_path):
    log = tmp_path / "nominal.log"
    log.write_text(case_output().replace("trace cal 0 5 64 900\n", ""))
    with pytest.raises(LogicError):
        logic.plot(log, tmp_path / "trace.png")


# TRAINING ON THE RTL

def expected_codes(values, lane):
    """The even slicer's middle of its longest run, and the odd slicer's middle of its open codes in
    the even slicer's eye."""
    half_ps = values["eye_width_ui"] * values["ui_ps"] / 2
    even = logic.open_codes(values["delay_step_ps"], values["skews_even_ps"][lane], half_ps, values["ui_ps"])
    odd = logic.open_codes(values["delay_step_ps"], values["skews_odd_ps"][lane], half_ps, values["ui_ps"])
    best = (0, 0)
    run = 0
    for code, (_, clean) in enumerate(even):
        run = run + 1 if clean else 0
        if run > best[0]:
            best = (run, code - run + 1)
    even_code = best[1] + (best[0] - 1) // 2
    in_eye = [code for code, (eye, clean) in enumerate(odd) if clean and eye == even[even_code][0]]
    return even_code, in_eye[0] + (len(in_eye) - 1) // 2


def test_train_finds_every_code(tmp_path):
    values = numbers()
    result = logic.train(values, tmp_path)
    assert result["failures"] == 0
    assert not any(result["cal_timeout"]) and not any(result["deskew_timeout"])
    assert 20 < result["train_us"] < 50
    assert result["dac_clock"] == 64
    for lane in range(16):
        ideal = 64 + values["offsets_mv"][lane] / values["dac_step_mv"]
        assert ideal - 1.2 <= result["dac_codes"][lane] <= ideal + 0.2
        assert (result["delay_codes_even"][lane], result["delay_codes_odd"][lane]) == expected_codes(values, lane)


@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    return logic.prepare(numbers(), tmp_path_factory.mktemp("bench"))


GARBLED_HEADERS = [
    "1220 17000 45000",
    "1220 17000 45000 2300",
    "1220 17000 45000 2.3 500000",
    "1220 17000 45000x 2300 500000",
    "1220 17000 half 2300 500000",
    "1220 17000 45000 2300x 500000",
    "1220 17000 45000 2300 500000 7",
    "1220 17000 45000 2300 500 ps",
    "1220 17000 45000 2300 0.5e6",
    "1220 17000 45000 2300 0",
    "1220 17000 45000 2300 -500000",
    "1220 17000 45000 2300 5000000",
    "1220 17000 1500 110 45000 1500 2300",
    "1220 17000 0 2300 500000",
]
GARBLED_LANES = [
    "7600 404000 405500 0 150000",
    "7600 404000 0 150000 150000",
    "7600 404000 405500 0 150000 wide",
    "7600 404000 405500.5 0 150000 150000",
]


@pytest.mark.parametrize("line, replaced, message", [(line, 0, "bad header") for line in GARBLED_HEADERS]
                         + [(line, 1, "bad lane") for line in GARBLED_LANES])
def test_bench_refuses_a_missing_or_garbled_line(bench_image, line, replaced, message):
    folder, image = bench_image
    lines = logic.stand_in(numbers()).splitlines()
    lines[replaced] = line
    with pytest.raises(LogicError, match=message):
        logic.run_case(image, folder, "garbled", "\n".join(lines) + "\n", {})


# STAND-IN RECEIVE CLOCK AND RELEASE

@pytest.fixture(scope="module")
def channel_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    image = folder / "tb_link_channel.vvp"
    sources = [logic.RTL / "baffle_pkg.sv", logic.TB / "link_channel.sv", logic.TB / "tb_link_channel.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    (folder / "nominal.numbers").write_text(logic.stand_in(numbers()))
    return folder, image


def run_channel(channel_bench, mode, numbers_file="nominal.numbers", settings=()):
    folder, image = channel_bench
    result = subprocess.run(["vvp", "-n", str(image), f"+numbers={folder / numbers_file}", f"+mode={mode}", *settings],
                            capture_output=True, text=True, check=True)
    lines = {line.split()[0]: [float(field) for field in line.split()[1:]] for line in result.stdout.splitlines()}
    assert set(lines) == {"clock", "release", "arrival", "slicers"}, result.stdout
    return lines


# rx_clk250 runs only with the far clock and the die out of reset, and a word moves by the
# delay step for each even code away from 16 (17 ps in the numbers), after 250 ps of demux clock to
# output. The odd line (bit 7 at code 25) moves no word.
def test_stand_in_receive_clock_and_word_timing(channel_bench):
    lines = run_channel(channel_bench, "domain")
    held, stopped, running = lines["clock"]
    assert (held, stopped) == (0, 0) and 248 <= running <= 250
    releases, off_phase, late, before, after = lines["release"]
    assert (releases, off_phase, late, before) == (1, 0, 0, 0)
    assert after > 7000
    assert lines["arrival"] == [250, 250 + 4 * 17, 250 - 6 * 17, 250, 250]


def test_stand_in_garbles_a_bit_released_off_code_16(channel_bench):
    lines = run_channel(channel_bench, "code")
    assert lines["release"][:2] == [1, 1]
    assert lines["release"][2] > 400
    assert lines["arrival"] == [250, 318, 148, 250 + 17 + 1000, 250]


# The demux and the bits' release follow the even line alone.
def test_stand_in_releases_a_bit_whose_odd_line_is_off_code_16(channel_bench):
    lines = run_channel(channel_bench, "odd_code")
    assert lines["release"][:3] == [1, 0, 0]
    assert lines["arrival"] == [250, 318, 148, 250, 250]


def test_stand_in_garbles_every_bit_of_a_release_from_another_clock(channel_bench):
    lines = run_channel(channel_bench, "foreign")
    assert lines["release"][:2] == [1, 16]
    assert lines["release"][2] > 16 * 400
    assert lines["arrival"] == [1250, 1318, 1148, 1250, 1250]


# Bit 14 (skews 50.2 and 51.7 ps): the even slicer in its eye at code 3, the odd one at code 31 a UI
# late and in the next bit's eye, so each odd bit repeats the even bit after it in every word. At
# code 4 the odd slicer reads its own bit, which repeats its neighbour by chance, 1 word in 16, and
# at even code 16 the even slicer is outside its eye.
@pytest.mark.parametrize("codes, low, high", [((3, 31), 250, 250), ((3, 4), 1, 40), ((16, 31), 1, 40)])
def test_stand_in_decides_odd_bits_on_the_odd_slicer(channel_bench, codes, low, high):
    lines = run_channel(channel_bench, "slicers", settings=("+odd_lane=14", f"+even_code={codes[0]}",
                                                            f"+odd_code={codes[1]}"))
    words, repeats = lines["slicers"]
    assert words == 250 and low <= repeats <= high


# Bit 14 with wide eyes (half widths 237.5 ps at 500 ps, 190 ps at 400 ps): at odd code 16 the odd
# slicer samples 220.3 ps after its own bit's centre, inside that eye at a 500 ps UI but 179.7 ps
# before the next bit's centre at 400 ps, where each odd bit repeats the even bit after it.
@pytest.mark.parametrize("ui_ps, low, high", [(500.0, 1, 40), (400.0, 250, 250)])
def test_stand_in_reads_the_numbers_at_their_own_unit_interval(channel_bench, ui_ps, low, high):
    folder, _ = channel_bench
    name = f"ui{ui_ps:.0f}.numbers"
    (folder / name).write_text(logic.stand_in(dict(numbers(), ui_ps=ui_ps, eye_width_ui=0.95)))
    lines = run_channel(channel_bench, "slicers", numbers_file=name,
                        settings=("+odd_lane=14", "+even_code=3", "+odd_code=16"))
    words, repeats = lines["slicers"]
    assert words == 250 and low <= repeats <= high


def test_stand_in_bench_refuses_missing_numbers(channel_bench):
    folder, image = channel_bench
    result = subprocess.run(["vvp", "-n", str(image), f"+numbers={folder / 'absent.numbers'}"],
                            capture_output=True, text=True)
    assert "error cannot open" in result.stdout
    assert "release" not in result.stdout


# OLD RELEASE
# The plan before the fix held the reference divider, and with it rx_clk250, on demux_rstb: both
# dies must end in the clock time-out and the bench must count failures.

PATCH = CASES / "old_release.patch"


def test_old_release_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug:")


def test_bench_catches_the_old_release_deadlock(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("rtl", "tb"):
        shutil.copytree(logic.ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    assert (copy / "tb" / "link_channel.sv").read_text() != (logic.TB / "link_channel.sv").read_text()
    folder, image = logic.prepare(numbers(), tmp_path / "run", root=copy)
    result = logic.run_case(image, folder, "old_release", logic.stand_in(numbers()), {})
    checks = {name: (passed, detail) for name, passed, detail in result["checks"]}
    assert result["figures"]["failures"] > 0
    for die in (0, 1):
        passed, detail = checks[f"die{die}_no_step_timeout"]
        assert not passed and int(detail.split()[1], 16) & 0x8, detail
        assert not checks[f"die{die}_done"][0]
    assert checks["release_phase"] == (False, "releases 0 0 off_phase 0 0")


# SHORT BENCH

def test_committed_numbers_pass_the_checks_and_say_where_they_came_from():
    values = logic.committed_numbers()
    assert "numbers_of" in values["about"] and "4e20ac9" in values["about"]
    assert logic.stand_in(values).count("\n") == 17


@pytest.mark.parametrize("change", [
    lambda values: values.pop("about"),
    lambda values: values.update(about=" "),
    lambda values: values.pop("delay_step_ps"),
    lambda values: values.pop("skews_odd_ps"),
    lambda values: values.update(park_mv="2.3 mV"),
])
def test_committed_numbers_refuse_a_bad_file(tmp_path, change):
    values = dict(numbers(), about="from a run")
    change(values)
    path = tmp_path / "numbers.json"
    path.write_text(json.dumps(values))
    with pytest.raises(LogicError):
        logic.committed_numbers(path)


def test_committed_numbers_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(LogicError):
        logic.committed_numbers(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"ui_ps": 500.0,')
    with pytest.raises(LogicError):
        logic.committed_numbers(tmp_path / "garbled.json")


def test_kept_numbers_name_their_run(tmp_path):
    source = tmp_path / "numbers.json"
    source.write_text(json.dumps(numbers()))
    kept = logic.keep_numbers(source, "a run of the logic bench", tmp_path / "kept.json")
    assert kept["about"].endswith("numbers_of of a run of the logic bench, for the short logic bench.")
    assert logic.committed_numbers(tmp_path / "kept.json") == kept
    with pytest.raises(LogicError):
        logic.keep_numbers(source, " ", tmp_path / "kept.json")


def short_cases(failures=(0, 0), retrain_us=47.1):
    return {"reset_skew": logic.parse(case_output("reset_skew", failures=failures[0], train_us=41.2), "reset_skew"),
            "restart_reset": logic.parse(case_output("restart_reset", failures=failures[1], retrain_us=retrain_us),
                                         "restart_reset")}


def test_short_summary_adds_both_cases_failures():
    assert logic.summarise_short(short_cases()) == {"failures": 0, "train_us": 41.2, "retrain_us": 47.1}
    assert logic.summarise_short(short_cases(failures=(2, 0)))["failures"] == 2
    assert logic.summarise_short(short_cases(failures=(1, 3)))["failures"] == 4


def test_short_summary_needs_every_case_and_the_retraining():
    results = short_cases()
    del results["restart_reset"]
    with pytest.raises(LogicError):
        logic.summarise_short(results)
    for retrain in (-1.0, None):
        with pytest.raises(LogicError):
            logic.summarise_short(short_cases(retrain_us=retrain))


def test_short_cases_are_cases_of_the_logic_bench():
    assert set(logic.SHORT_CASES) <= set(logic.CASE_NAMES)
