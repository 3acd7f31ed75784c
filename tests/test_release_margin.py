import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("release_margin", ROOT / "benches" / "release_margin.py")
release_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(release_margin)

NS = 1e-9
VDD = 1.2
STEP = 5e-12
EDGE = 40e-12
STOP = 36 * NS
WINDOWS = {"code16": (10 * NS, 18 * NS), "code0": (18 * NS, 26 * NS), "code31": (26 * NS, 34 * NS)}


def wave(time, changes, start=0.0):
    """A logic level that toggles at each time in changes, with 40 ps ramps centred on them."""
    value = np.full(time.size, start * VDD)
    level = start
    for change in sorted(changes):
        level = 1 - level
        ramp = np.clip((time - change) / EDGE + 0.5, 0, 1)
        value = np.where(time >= change - EDGE / 2, (1 - level) * VDD + (2 * level - 1) * VDD * ramp, value)
    return value


def clock(period, first, stop=STOP):
    """Changes of a square wave that rises at first and every period after."""
    rises = np.arange(first, stop, period)
    return sorted(list(rises) + list(rises + period / 2))


class Bench:
    """A run with the reference divider rising at 3.3 ns, rx_clk250 30 ps behind it, the bit's word 300 ps
    after each falling edge of rx_clk250, demux_rstb at 6.5 ns, taken at 10 ns, the launch window open
    from 12.7 to 13.5 ns and every 4 ns, the launch flop at 13.4 ns and the release at 9.8 ns, with the
    1 GHz clocks rising at 0.25 ns and every nanosecond after.

    Each word bit toggles every word, so each window holds one rise and one fall of each.
    """

    def __init__(self):
        self.time = np.arange(0, STOP + STEP / 2, STEP)
        self.reference_first = 3.3 * NS
        self.rx_clk250_lag = 30e-12
        self.bit_phase = 12e-12
        self.word_delay = {bit: 0.3 * NS for bit in release_margin.WORD}
        self.demux_rstb = 6.5 * NS
        self.release = 9.8 * NS
        self.k1_first = 0.25 * NS
        self.taken = 10.0 * NS
        self.window = [(8.7 * NS, 9.5 * NS), (12.7 * NS, 13.5 * NS), (16.7 * NS, 17.5 * NS)]
        self.held = 13.4 * NS
        self.flat = set()

    def write(self, folder, windows=WINDOWS):
        time = self.time
        reference = clock(4 * NS, self.reference_first)
        falls = np.arange(self.reference_first, STOP, 4 * NS) + self.rx_clk250_lag
        columns = {
            "time": time,
            "v(rx_clk250)": wave(time, [change + self.rx_clk250_lag for change in reference], start=1),
            "v(xref.ck250)": wave(time, reference),
            "v(ck250)": wave(time, clock(4 * NS, self.reference_first + self.bit_phase)),
            "v(demux_rstb)": wave(time, [self.demux_rstb]),
            "v(xref.xrelease.clock)": wave(time, [change + self.rx_clk250_lag for change in reference], start=1),
            "v(release)": wave(time, [self.release]),
            "v(xdemux.k1)": wave(time, clock(1 * NS, self.k1_first)),
            "v(xref.xrelease.taken)": wave(time, [self.taken]),
            "v(xref.xrelease.window)": wave(time, [change for pulse in self.window for change in pulse]),
            "v(xref.xrelease.held)": wave(time, [self.held]),
            "v(xref.xrelease.k1)": wave(time, clock(1 * NS, self.k1_first)),
        }
        for bit in release_margin.WORD:
            delay = self.word_delay[bit]
            changes = [] if bit in self.flat else [fall + delay for fall in falls if fall + delay < STOP - NS]
            columns[f"v({bit})"] = wave(time, changes)
        names = list(columns)
        rows = np.stack([columns[name] for name in names]).T
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (folder / "waves.txt").write_text("\n".join(lines) + "\n")
        settings = [f"vdd {VDD}"] + [f"{name} {start:.6e} {stop:.6e}" for name, (start, stop) in windows.items()]
        (folder / "windows.txt").write_text("\n".join(settings) + "\n")


def run(folder, capsys):
    code = release_margin.main(["release_margin.py", str(folder)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures


# KNOWN ANSWERS
# A word bit 300 ps after the falling edge sits 0.3 + 0.372 ns after the earliest change and
# 1.055 - 0.3 ns before the latest, so its margin is 672 ps.

def test_word_in_the_window(tmp_path, capsys):
    Bench().write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    for name in WINDOWS:
        assert figures[f"margin_{name}_ps"] == pytest.approx(672, abs=1)
    assert figures["release_phase_ps"] == pytest.approx(12, abs=1)
    assert figures["missing"] == 0


def test_release_timing(tmp_path, capsys):
    # rx_clk250 rises at 5.33 ns and 9.33 ns around demux_rstb, and k1 at 9.25 and 10.25 ns around the release
    Bench().write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["demux_rstb_hold_ps"] == pytest.approx(1170, abs=1)
    assert figures["demux_rstb_setup_ps"] == pytest.approx(2830, abs=1)
    assert figures["retime_hold_ps"] == pytest.approx(550, abs=1)
    assert figures["retime_setup_ps"] == pytest.approx(450, abs=1)


def test_launch_timing(tmp_path, capsys):
    # the window holds the 1 GHz edge at 13.25 ns, 550 ps after it opens and 250 ps before it shuts
    Bench().write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["launch_setup_ps"] == pytest.approx(550, abs=1)
    assert figures["launch_hold_ps"] == pytest.approx(250, abs=1)


def test_late_taken_sets_the_launch_setup(tmp_path, capsys):
    bench = Bench()
    bench.taken = 13.0 * NS
    bench.write(tmp_path)
    _, figures = run(tmp_path, capsys)
    assert figures["launch_setup_ps"] == pytest.approx(250, abs=1)


def test_launch_outside_the_window_counts_as_missing(tmp_path, capsys):
    bench = Bench()
    bench.window = [(8.7 * NS, 9.5 * NS), (12.3 * NS, 13.2 * NS), (16.3 * NS, 17.2 * NS)]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert "launch_setup_ps" not in figures
    assert figures["missing"] == 1


# UNEQUAL MARGINS
# q5 at 0.9 ns leaves 155 ps to the latest change, q2 at -0.3 ns leaves 72 ps after the earliest.

def test_late_bit_sets_the_margin(tmp_path, capsys):
    bench = Bench()
    bench.word_delay["q5"] = 0.9 * NS
    bench.write(tmp_path)
    _, figures = run(tmp_path, capsys)
    assert figures["margin_code0_ps"] == pytest.approx(155, abs=1)


def test_early_bit_sets_the_margin(tmp_path, capsys):
    bench = Bench()
    bench.word_delay["q2"] = -0.3 * NS
    bench.write(tmp_path)
    _, figures = run(tmp_path, capsys)
    assert figures["margin_code31_ps"] == pytest.approx(72, abs=1)


@pytest.mark.parametrize("early, late", [("q1", "q6"), ("q6", "q1")])
def test_smaller_side_wins_in_either_order(tmp_path, capsys, early, late):
    bench = Bench()
    bench.word_delay[early] = -0.25 * NS
    bench.word_delay[late] = 0.95 * NS
    bench.write(tmp_path)
    _, figures = run(tmp_path, capsys)
    assert figures["margin_code16_ps"] == pytest.approx(105, abs=1)


def test_divider_a_nanosecond_late_fails(tmp_path, capsys):
    # a bit's divider that leaves reset on the next 1 GHz edge puts its word 1 ns later
    bench = Bench()
    bench.word_delay = {bit: 1.3 * NS for bit in release_margin.WORD}
    bench.bit_phase = 1 * NS
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["margin_code16_ps"] == pytest.approx(-245, abs=1)
    assert figures["release_phase_ps"] == pytest.approx(1000, abs=1)


def test_word_after_the_rising_edge_fails(tmp_path, capsys):
    # the word 300 ps after a rising edge of rx_clk250 is 1.7 ns ahead of the falling one
    bench = Bench()
    bench.rx_clk250_lag = 2 * NS + 30e-12
    bench.word_delay = {bit: -1.7 * NS for bit in release_margin.WORD}
    bench.write(tmp_path)
    _, figures = run(tmp_path, capsys)
    assert figures["margin_code16_ps"] < -1000


# MISSING MEASUREMENTS

def test_quiet_bit_counts_as_missing(tmp_path, capsys):
    bench = Bench()
    bench.flat.add("q3")
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["missing"] == 2 * len(WINDOWS)
    assert figures["margin_code16_ps"] == pytest.approx(672, abs=1)


def test_silent_word_has_no_margin(tmp_path, capsys):
    bench = Bench()
    bench.flat.update(release_margin.WORD)
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert "margin_code16_ps" not in figures
    assert figures["missing"] == 16 * len(WINDOWS)


def test_window_past_the_run_fails(tmp_path, capsys):
    Bench().write(tmp_path, {**WINDOWS, "code31": (30 * NS, 40 * NS)})
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


# BAD INPUTS

@pytest.mark.parametrize("name", ["waves.txt", "windows.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    Bench().write(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_missing_signal_fails(tmp_path, capsys):
    Bench().write(tmp_path)
    text = (tmp_path / "waves.txt").read_text()
    (tmp_path / "waves.txt").write_text(text.replace("v(xdemux.k1)", "v(xdemux.k2)", 1))
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_cut_waveform_fails(tmp_path, capsys):
    Bench().write(tmp_path)
    text = (tmp_path / "waves.txt").read_text()
    (tmp_path / "waves.txt").write_text(text[: len(text) // 2])
    code, figures = run(tmp_path, capsys)
    assert code != 0


def test_garbled_value_fails(tmp_path, capsys):
    Bench().write(tmp_path)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "?", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_settings_without_code_16_fail(tmp_path, capsys):
    Bench().write(tmp_path, {"code0": WINDOWS["code0"]})
    code, figures = run(tmp_path, capsys)
    assert code != 0


def test_binary_settings_fail(tmp_path, capsys):
    Bench().write(tmp_path)
    (tmp_path / "windows.txt").write_bytes(bytes(range(256)))
    code, figures = run(tmp_path, capsys)
    assert code != 0


def test_deck_writes_what_the_script_reads():
    deck = (ROOT / "benches" / "rx_demux_ref.sp").read_text().splitlines()
    written = [line.split()[2:] for line in deck if line.startswith("wrdata waves.txt")]
    assert len(written) == 1
    names = {release_margin.plain_name(name) for name in written[0]}
    assert set(release_margin.SIGNALS) <= names

    settings = [line.split('"')[1] for line in deck if line.startswith('echo "code')]
    vdd, windows = release_margin.read_settings("\n".join(["vdd 1.2"] + settings))
    assert list(windows) == ["code16", "code0", "code31"]
    assert all(stop - start >= 7.5e-9 for start, stop in windows.values())
