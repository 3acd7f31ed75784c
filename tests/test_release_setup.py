import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "release_setup"

spec = importlib.util.spec_from_file_location("release_setup", ROOT / "benches" / "release_setup.py")
release_setup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(release_setup)

NS = 1e-9
VDD = 1.2
STEP = 5e-12
EDGE = 40e-12
STOP = 13 * NS


def wave(time, changes, start=0, vdd=VDD):
    """A logic level that toggles at each time in changes, with 40 ps ramps centred on them."""
    value = np.full(time.size, start * vdd)
    level = start
    for change in sorted(changes):
        level = 1 - level
        ramp = np.clip((time - change) / EDGE + 0.5, 0, 1)
        value = np.where(time >= change - EDGE / 2, (1 - level) * vdd + (2 * level - 1) * vdd * ramp, value)
    return value


class Bench:
    """k1 rising at 0.25 ns and every nanosecond after, high for half of it. The release reaches the bit
    at 10.60 ns, 350 ps after the edge at 10.25 ns, the master passes it at 10.85 ns and the slave at
    11.35 ns, after the edge at 11.25 ns that takes it.
    """

    def __init__(self):
        self.time = np.arange(0, STOP + STEP / 2, STEP)
        self.k1 = [change for rise in np.arange(0.25 * NS, STOP, NS) for change in (rise, rise + 0.5 * NS)]
        self.release = [10.60 * NS]
        self.master = [10.85 * NS]
        self.slave = [11.35 * NS]
        self.vdd = VDD

    def write(self, folder):
        time = self.time
        columns = {
            "time": time,
            "v(release)": wave(time, self.release, vdd=self.vdd),
            "v(xdemux.k1)": wave(time, self.k1, vdd=self.vdd),
            "v(xdemux.r1_m)": wave(time, self.master, vdd=self.vdd),
            "v(xdemux.r1)": wave(time, self.slave, vdd=self.vdd),
        }
        names = list(columns)
        rows = np.stack([columns[name] for name in names]).T
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (folder / "waves.txt").write_text("\n".join(lines) + "\n")
        (folder / "supply.txt").write_text(f"vdd {self.vdd}\n")


def run(folder, capsys):
    code = release_setup.main(["release_setup.py", str(folder)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures


# KNOWN ANSWERS

def test_master_ahead_of_the_edge(tmp_path, capsys):
    Bench().write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["setup_margin_ps"] == pytest.approx(400, abs=1)
    assert figures["release_after_k1_ps"] == pytest.approx(350, abs=1)


def test_master_after_the_edge_is_negative(tmp_path, capsys):
    bench = Bench()
    bench.master = [11.28 * NS]
    bench.slave = [11.40 * NS]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["setup_margin_ps"] == pytest.approx(-30, abs=1)


def test_release_taken_a_cycle_late(tmp_path, capsys):
    # the master passes the release only in the next low half, and the slave on the edge after
    bench = Bench()
    bench.release = [11.05 * NS]
    bench.master = [11.95 * NS]
    bench.slave = [12.35 * NS]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["setup_margin_ps"] == pytest.approx(-700, abs=1)
    assert figures["release_after_k1_ps"] == pytest.approx(800, abs=1)


def test_mid_rail_follows_the_supply(tmp_path, capsys):
    bench = Bench()
    bench.vdd = 1.14
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["setup_margin_ps"] == pytest.approx(400, abs=1)

    # at twice the supply no signal reaches mid-rail
    (tmp_path / "supply.txt").write_text("vdd 2.28\n")
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


# WORST OF SEVERAL RISES
# The master passes the release once ahead of the edge and once after it, in either order. The last
# rise before the slave's is the one that the edge takes.

@pytest.mark.parametrize("master, margin", [
    ([10.85 * NS, 11.00 * NS, 11.28 * NS], -30),
    ([10.70 * NS, 10.80 * NS, 11.15 * NS], 100),
])
def test_last_rise_sets_the_margin(tmp_path, capsys, master, margin):
    bench = Bench()
    bench.master = master
    bench.slave = [11.40 * NS]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["setup_margin_ps"] == pytest.approx(margin, abs=1)


def test_rises_before_the_release_are_ignored(tmp_path, capsys):
    # latch states left from the start of the run, cleared by the reset
    bench = Bench()
    bench.master = [1.2 * NS, 2.1 * NS, 10.85 * NS]
    bench.slave = [1.3 * NS, 2.6 * NS, 11.35 * NS]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["setup_margin_ps"] == pytest.approx(400, abs=1)


# MISSING CROSSINGS AND EDGES

@pytest.mark.parametrize("signal", ["release", "master", "slave", "k1"])
def test_missing_crossing_fails(tmp_path, capsys, signal):
    bench = Bench()
    setattr(bench, signal, [])
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_run_cut_before_the_edge_fails(tmp_path, capsys):
    bench = Bench()
    bench.k1 = [change for change in bench.k1 if change < 10.5 * NS]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_master_before_the_release_only_fails(tmp_path, capsys):
    bench = Bench()
    bench.master = [10.40 * NS]
    bench.write(tmp_path)
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


# BAD INPUTS

@pytest.mark.parametrize("name", ["waves.txt", "supply.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    Bench().write(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("case", ["garbled_waves.txt", "short_row_waves.txt", "no_master_waves.txt"])
def test_bad_waveform_fails(tmp_path, capsys, case):
    Bench().write(tmp_path)
    (tmp_path / "waves.txt").write_text((CASES / case).read_text())
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("text", ["", "vdd\n", "vdd 1.2 1.2\n", "vdd one\n", "vdd 0\n", "vss 1.2\n"])
def test_bad_supply_fails(tmp_path, capsys, text):
    Bench().write(tmp_path)
    (tmp_path / "supply.txt").write_text(text)
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_binary_waveform_fails(tmp_path, capsys):
    Bench().write(tmp_path)
    (tmp_path / "waves.txt").write_bytes(bytes(range(256)))
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_cut_waveform_fails(tmp_path, capsys):
    Bench().write(tmp_path)
    text = (tmp_path / "waves.txt").read_text()
    (tmp_path / "waves.txt").write_text(text[: len(text) // 2])
    code, figures = run(tmp_path, capsys)
    assert code != 0
    assert not figures


def test_deck_writes_what_the_script_reads():
    deck = (ROOT / "benches" / "release_path.sp").read_text().splitlines()
    written = [line.split()[2:] for line in deck if line.startswith("wrdata waves.txt")]
    assert len(written) == 1
    names = {release_setup.plain_name(name) for name in written[0]}
    assert set(release_setup.SIGNALS) <= names
    assert any(line.startswith('echo "vdd $&vsupply" > supply.txt') for line in deck)
