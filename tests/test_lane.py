import os
import numpy as np
import pytest

from baffle import lane, measure


def square(time, period, delay, vdd=1.2, edge=30e-12):
    phase = ((time - delay) % period) / period
    ramp = np.clip(phase * period / edge, 0, 1) - np.clip((phase - 0.5) * period / edge, 0, 1)
    return vdd * ramp


# CLOCK EDGES AND DELAY

def test_rising_edges_of_known_clock():
    time = np.arange(0, 10e-9, 1e-12)
    waves = {"time": time, "v(ck)": square(time, 1e-9, 0.2e-9)}
    edges = lane.rising_edges(waves, "v(ck)", 0.6, 1e-9)
    assert np.allclose(np.diff(edges), 1e-9, atol=1e-13)
    assert edges[0] == pytest.approx(1.2e-9 + 15e-12, abs=1e-12)


def test_rising_edges_needs_a_clock():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(lane.LaneError):
        lane.rising_edges({"time": time, "v(ck)": np.zeros_like(time)}, "v(ck)", 0.6, 0)


def test_circular_mean_wraps():
    wrapped = lane.circular_mean([0.95, 0.05])
    assert min(wrapped, 1 - wrapped) == pytest.approx(0.0, abs=1e-9)
    assert lane.circular_mean([0.9, 0.96]) == pytest.approx(0.93)
    assert lane.circular_mean([0.2, 0.3]) == pytest.approx(0.25)


# EYE AGAINST THE SENT BITS

def nrz_waves(bits, ui, delay, polarity):
    time = np.arange(0, (len(bits) + 20) * ui, 2e-12)
    index = np.clip(((time - delay) // ui).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[index] == 1, 0.1, -0.1) * polarity
    kernel = np.ones(15) / 15
    smooth = np.convolve(level, kernel, mode="same")
    return {"time": time, "v(p)": smooth + 0.5, "v(n)": np.full(time.size, 0.5)}


@pytest.mark.parametrize("lag", [0, 3])
def test_aligned_eye_finds_lag(lag):
    ui = 500e-12
    bits = measure.prbs7(200)
    waves = nrz_waves(bits, ui, 2e-9 + lag * ui + 200e-12, 1)
    height, width, centre, found = lane.aligned_eye(waves, "v(p)", "v(n)", bits[:127], 2e-9, ui, 1, 6)
    assert found in (lag - 1, lag)
    assert centre == pytest.approx(0.9, abs=0.04)
    assert height == pytest.approx(0.2, rel=0.05)
    assert width > 0.9


@pytest.mark.parametrize("delay", [0.05, 0.5, 0.95])
def test_aligned_eye_reads_whole_width_at_any_delay(delay):
    ui = 500e-12
    bits = measure.prbs7(200)
    waves = nrz_waves(bits, ui, 2e-9 + delay * ui, 1)
    height, width, centre, _ = lane.aligned_eye(waves, "v(p)", "v(n)", bits[:127], 2e-9, ui, 1, 6)
    assert width > 0.9
    assert height == pytest.approx(0.2, rel=0.05)
    assert abs(((centre - delay - 0.5) + 0.5) % 1.0 - 0.5) < 0.04


@pytest.mark.parametrize("even_ps, odd_ps", [(-40.0, 60.0), (60.0, -40.0)])
def test_sampling_points_against_the_eye_centre(even_ps, odd_ps):
    ui = 500e-12
    bits = measure.prbs7(200)
    waves = nrz_waves(bits, ui, 2e-9 + 0.2 * ui, 1)
    waves = {"time": waves["time"], "v(xrx_bit.la2p)": waves["v(p)"], "v(xrx_bit.la2n)": waves["v(n)"]}
    # eye centre at phase 0.7; each clock's 50 % crossing lands offset from it, the odd one a UI later
    centre = 2e-9 + 0.7 * ui
    for slicer, offset in (("even", even_ps), ("odd", odd_ps)):
        launch = centre + (ui if slicer == "odd" else 0.0) + offset * 1e-12 - 15e-12
        waves[lane.SLICER_CLOCKS[slicer]] = square(waves["time"], 2 * ui, launch)
    found = lane.sampling_points(waves, bits[:127], 2e-9, ui, 0.6)
    half = found["eye_width"] / 2
    assert 0.9 * ui < found["eye_width"] <= ui
    for slicer, offset in (("even", even_ps), ("odd", odd_ps)):
        assert found[slicer]["offset"] == pytest.approx(offset * 1e-12, abs=3e-12)
        assert found[slicer]["margin"] == pytest.approx(half - abs(offset) * 1e-12, abs=3e-12)


def test_sampling_points_need_both_clocks():
    ui = 500e-12
    bits = measure.prbs7(200)
    waves = nrz_waves(bits, ui, 2e-9, 1)
    waves = {"time": waves["time"], "v(xrx_bit.la2p)": waves["v(p)"], "v(xrx_bit.la2n)": waves["v(n)"],
             lane.SLICER_CLOCKS["even"]: square(waves["time"], 2 * ui, 2e-9)}
    with pytest.raises(KeyError):
        lane.sampling_points(waves, bits[:127], 2e-9, ui, 0.6)
    waves[lane.SLICER_CLOCKS["odd"]] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError):
        lane.sampling_points(waves, bits[:127], 2e-9, ui, 0.6)


def pulses(time, period, delay, high, vdd=1.2, edge=30e-12):
    phase = (time - delay) % period
    return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))


def window_waves(even_high, odd_high, k1_delay=40e-12):
    """Slicer clocks 1 ns apart with their own high times, the odd one half a period after the even
    one, and k1 at 50 % rising k1_delay after the even sample."""
    time = np.arange(0, 12e-9, 1e-12)
    return {"time": time,
            lane.SLICER_CLOCKS["even"]: pulses(time, 1e-9, 2e-9, even_high),
            lane.SLICER_CLOCKS["odd"]: pulses(time, 1e-9, 2.5e-9, odd_high),
            lane.DEMUX_CLOCK: pulses(time, 1e-9, 2e-9 + k1_delay, 0.5e-9)}


@pytest.mark.parametrize("even_high, odd_high, even, odd", [(0.70e-9, 0.85e-9, 0.70e-9, 0.79e-9),
                                                            (0.85e-9, 0.70e-9, 0.79e-9, 0.70e-9)])
def test_slicer_windows_end_at_reset_or_capture(even_high, odd_high, even, odd):
    found = lane.slicer_windows(window_waves(even_high, odd_high), 1.9e-9, 9e-9, 500e-12, 0.6)
    assert found["even"] == pytest.approx(even, abs=1e-12)
    assert found["odd"] == pytest.approx(odd, abs=1e-12)


def test_slicer_windows_skip_the_edge_just_after_the_sample():
    # k1 rises 60 ps ahead of the even sample, so the capture is the edge 940 ps after it
    found = lane.slicer_windows(window_waves(0.8e-9, 0.8e-9, k1_delay=-60e-12), 1.9e-9, 9e-9, 500e-12, 0.6)
    assert found["even"] == pytest.approx(0.69e-9, abs=1e-12)
    assert found["odd"] == pytest.approx(0.69e-9, abs=1e-12)


def test_slicer_windows_need_the_demux_clock():
    waves = window_waves(0.8e-9, 0.8e-9)
    waves[lane.DEMUX_CLOCK] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError):
        lane.slicer_windows(waves, 1.9e-9, 9e-9, 500e-12, 0.6)
    del waves[lane.DEMUX_CLOCK]
    with pytest.raises(KeyError):
        lane.slicer_windows(waves, 1.9e-9, 9e-9, 500e-12, 0.6)


def test_aligned_eye_needs_right_polarity():
    ui = 500e-12
    bits = measure.prbs7(200)
    waves = nrz_waves(bits, ui, 2e-9, -1)
    height, _, _, _ = lane.aligned_eye(waves, "v(p)", "v(n)", bits[:127], 2e-9, ui, 1, 4)
    assert height < 0
    height, _, _, _ = lane.aligned_eye(waves, "v(p)", "v(n)", bits[:127], 2e-9, ui, -1, 4)
    assert height == pytest.approx(0.2, rel=0.05)


# DEMUX WORDS

def word_waves(words, vdd=1.2, start=2e-9, period=4e-9):
    time = np.arange(0, start + (len(words) + 1) * period, 5e-12)
    strobe = square(time, period, start, vdd)
    waves = {"time": time, "v(ck250_rx)": strobe}
    index = np.clip(((time - start) // period).astype(int), 0, len(words) - 1)
    for bit in range(8):
        waves[f"v(q{bit})"] = vdd * np.asarray(words)[index, bit]
    return waves


def test_received_bits_in_time_order():
    bits = measure.prbs7(64)
    words = bits.reshape(-1, 8)
    received = lane.received_bits(word_waves(words), 1.2, 1e-9)
    assert np.array_equal(received[:64], bits)


def test_received_bits_after_start_only():
    bits = measure.prbs7(64)
    received = lane.received_bits(word_waves(bits.reshape(-1, 8)), 1.2, 10e-9)
    assert np.array_equal(received[:48], bits[16:])


def test_received_bits_none_fails():
    waves = word_waves(np.zeros((2, 8)))
    with pytest.raises(lane.LaneError):
        lane.received_bits(waves, 1.2, 1e-6)


# DECK

def test_gray_code_steps_one_bit():
    codes = [lane.gray(code) for code in range(32)]
    assert len(set(codes)) == 32
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


CORNER = {"name": "typical", "vdd": 1.2, "vddtx": 0.6, "header": "h", "netlist": "n"}


def held_levels(text, name, count):
    levels = []
    for bit in range(count):
        line = next(line for line in text.splitlines() if line.startswith(f"V{name}{bit} "))
        levels.append(float(line.split()[-1]))
    return levels


def test_deck_sets_codes_and_supplies():
    codes = {"delay_even": 5, "delay_odd": 9, "dac_bit": 0x51, "dac_clock": 0x2E}
    text = lane.deck(CORNER, measure.prbs7(64), codes, 20e-9, ["v(fe_sig)"], 2e9, latency=5e-9)
    for name, code in (("ge", 5), ("go", 9)):
        gray = lane.gray(code)
        assert held_levels(text, name, 5) == [1.2 if (gray >> bit) & 1 else 0 for bit in range(5)]
    assert held_levels(text, "dac_bit", 7) == [1.2, 0, 0, 0, 1.2, 0, 1.2]
    assert held_levels(text, "dac_clock", 7) == [0, 1.2, 1.2, 1.2, 0, 1.2, 0]
    for name in lane.SUPPLIES:
        assert f"V{name} {name} 0" in text
    assert "tran" in text and "set num_threads=1" in text


def test_lane_level_ties_no_code():
    text = (lane.ROOT / "spice" / "lane.sp").read_text()
    for name, count in (("ge", 5), ("go", 5), ("dac_bit", 7), ("dac_clock", 7)):
        for bit in range(count):
            assert f" {name}{bit} " in text.replace("\n", " \n")


def test_probe_deck_holds_aggressors():
    codes = {"delay_even": 0, "delay_odd": 0, "dac_bit": 64, "dac_clock": 64}
    quiet = lane.deck(CORNER, measure.prbs7(64), codes, 20e-9, ["v(fe_sig)"], 2e9)
    assert "Vaggressor1 aggressor1_source 0 0.3\n" in quiet and "PWL" not in quiet.split("Vaggressor1")[1][:40]
    driven = lane.deck(CORNER, measure.prbs7(64), codes, 20e-9, ["v(fe_sig)"], 2e9, latency=5e-9)
    assert "Vaggressor1 aggressor1_source 0 PWL(" in driven


def test_timing_needs_the_latency():
    timing = lane.Timing(2e9)
    with pytest.raises(lane.LaneError):
        timing.pad_start(0)
    assert timing.pad_start(2, 5e-9) == pytest.approx(timing.first + 5e-9 + 0.75e-9)
    assert lane.Timing(2e9, 4e-9).pad_start(0) == pytest.approx(timing.first + 3.75e-9)


# At 2.5 Gb/s the local clock runs at 1.25 GHz, words change every 3.2 ns, 0.8 ns after the clock
# edge, and the aggressors' bits last 400 ps.
def test_timing_and_deck_at_the_rate():
    timing = lane.Timing(2.5e9, 4e-9)
    assert timing.period == pytest.approx(800e-12) and timing.first == pytest.approx(0.5e-9 + 2.4e-9)
    bits = [0] * 8 + [1] * 8 + [0] * 8 + [1] * 8
    times, levels = next(timing.words(bits, 1.2))
    assert times[1::2] == [pytest.approx(timing.first + word * 3.2e-9 + 0.8e-9) for word in (1, 2, 3)]
    assert levels[:3] == [0.0, 0.0, 1.2]
    assert timing.pad_start(1) == pytest.approx(timing.first + 4e-9 + 0.2e-9)
    text = lane.deck(CORNER, bits, {"delay_even": 3, "delay_odd": 4, "dac_bit": 64, "dac_clock": 64}, 30e-9,
                     ["v(fe_sig)"], 2.5e9, latency=4e-9)
    clock = text.split("Vckin ckin_source 0 PWL(")[1].split(")")[0].split()
    rises = [float(time) for time, level in zip(clock[0::2], clock[1::2]) if float(level) > 0][::2]
    assert np.diff(rises)[1:4] == pytest.approx([800e-12] * 3, abs=1e-15)


@pytest.mark.parametrize("argv", [["--rate", "0"], ["--rate", "25e9"], ["--rate", "fast"]])
def test_arguments_refuse_a_bad_rate(argv):
    with pytest.raises(SystemExit):
        lane.arguments(argv)


def test_arguments_take_the_rate():
    assert lane.arguments([]).rate == 2e9
    assert lane.arguments(["--rate", "2.5e9"]).rate == 2.5e9


@pytest.mark.parametrize("argv", [["--dac-bit", "128"], ["--dac-clock", "-1"], ["--delay-even", "32"],
                                  ["--delay-odd", "-1"], ["--dac-bit", "x"]])
def test_codes_out_of_range_are_refused(argv):
    with pytest.raises(SystemExit):
        lane.arguments(argv)


def test_codes_default_to_the_logic():
    args = lane.arguments([])
    assert (args.dac_bit, args.dac_clock, args.delay_even, args.delay_odd) == (None, None, None, None)
    args = lane.arguments(["--dac-bit", "70", "--dac-clock", "0x3f", "--delay-even", "31", "--delay-odd", "2"])
    assert (args.dac_bit, args.dac_clock, args.delay_even, args.delay_odd) == (70, 63, 31, 2)


# CODES FROM THE LOGIC

def model_numbers():
    return {"ui_ps": 500.0, "dac_step_mv": 1.2, "delay_step_ps": 14.0, "eye_width_ui": 0.7,
            "offsets_mv": [float(bit) for bit in range(16)], "skews_even_ps": [100.0 + bit for bit in range(16)],
            "skews_odd_ps": [200.0 + bit for bit in range(16)]}


def test_victim_numbers_replace_one_bit_only():
    numbers = model_numbers()
    changed = lane.victim_numbers(numbers, -7.5, 321.0, 45.0)
    assert changed["offsets_mv"][lane.VICTIM] == -7.5
    assert changed["skews_even_ps"][lane.VICTIM] == 321.0 and changed["skews_odd_ps"][lane.VICTIM] == 45.0
    for bit in set(range(16)) - {lane.VICTIM}:
        assert changed["offsets_mv"][bit] == bit and changed["skews_even_ps"][bit] == 100.0 + bit
        assert changed["skews_odd_ps"][bit] == 200.0 + bit
    assert numbers["offsets_mv"][lane.VICTIM] == lane.VICTIM


@pytest.mark.parametrize("key", ["skews_even_ps", "skews_odd_ps"])
def test_victim_numbers_need_sixteen_bits(key):
    numbers = dict(model_numbers(), **{key: [0.0] * 15})
    with pytest.raises(lane.LaneError):
        lane.victim_numbers(numbers, 0.0, 0.0, 0.0)


def trained(**changes):
    result = {"dac_codes": [64] * 16, "delay_codes_even": [10] * 16, "delay_codes_odd": [11] * 16,
              "cal_timeout": [False] * 16, "deskew_timeout": [False] * 16, "train_us": 38.0}
    result["dac_codes"][lane.VICTIM] = 71
    result["delay_codes_even"][lane.VICTIM] = 23
    result["delay_codes_odd"][lane.VICTIM] = 19
    for key, (bit, value) in changes.items():
        result[key][bit] = value
    return result


def test_victim_codes_are_the_victims():
    assert lane.victim_codes(trained()) == (71, 23, 19)
    assert lane.victim_codes(trained(cal_timeout=(lane.VICTIM + 1, True))) == (71, 23, 19)


@pytest.mark.parametrize("change", [{"cal_timeout": (lane.VICTIM, True)}, {"deskew_timeout": (lane.VICTIM, True)},
                                    {"delay_codes_even": (lane.VICTIM, 32)}, {"delay_codes_odd": (lane.VICTIM, -1)},
                                    {"dac_codes": (lane.VICTIM, -1)}])
def test_victim_codes_refuse_flags_and_ranges(change):
    with pytest.raises(lane.LaneError):
        lane.victim_codes(trained(**change))


def test_victim_codes_need_every_bit():
    result = trained()
    result["dac_codes"] = result["dac_codes"][:15]
    with pytest.raises(lane.LaneError):
        lane.victim_codes(result)


def test_model_error_both_ways():
    assert lane.model_error(0.100, 0.120) == pytest.approx(20.0)
    assert lane.model_error(0.120, 0.100) == pytest.approx(100 * 0.02 / 0.12)
    assert lane.model_error(0.100, 0.050) == pytest.approx(50.0)
    with pytest.raises(lane.LaneError):
        lane.model_error(-0.01, 0.05)


def test_lane_needs_the_signoff_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lane.LaneError):
        lane.corner_setup()


def test_segments_cover_both_slicers():
    first, second = lane.SEGMENTS
    assert (second - first) % 127 % 2 == 1
    assert lane.SEGMENT_BITS * len(lane.SEGMENTS) >= 254


# ENERGY BY BLOCK

POWERS_MW = {"vdd_txd": 4, "vddtx_txd": 2, "vdd_rxd_fe": 6, "vddtx_rxd_fe": 1, "vdd_rxd_la": 3,
             "vdd_rxd_slicer": 2, "vdd_delay": 1, "vdd_txc": 6, "vddtx_txc": 2, "vdd_rxc_fe": 4,
             "vddtx_rxc_fe": 4, "vdd_rxc_la": 8, "vdd_rxc_spine": 8, "vdd_aux": 50}


def test_block_energies_of_known_powers():
    powers = {name: milliwatts * 1e-3 for name, milliwatts in POWERS_MW.items()}
    blocks, parts = lane.block_energies(powers, 2e9)
    picojoules = {name: joules * 1e12 for name, (_, joules) in blocks.items()}
    assert picojoules == pytest.approx({"transmit": 3.0, "front_end": 3.5, "limiting": 1.5, "slicers": 1.0,
                                        "delay": 0.5, "clock": 1.0})
    assert blocks["clock"][0] == pytest.approx(2e-3)
    assert {name: joules * 1e12 for name, (_, joules) in parts.items()} == pytest.approx(
        {"tx": 0.25, "front_end": 0.25, "limiting": 0.25, "spine": 0.25})


def test_blocks_add_up_to_the_lane_energy():
    powers = {name: milliwatts * 1.7e-3 for name, milliwatts in POWERS_MW.items()}
    blocks, parts = lane.block_energies(powers, 2.5e9)
    total = measure.energy_per_bit([powers[name] for name in lane.BIT_SUPPLIES], 2.5e9,
                                   [powers[name] for name in lane.CLOCK_SUPPLIES], lane.CLOCK_SHARE)
    assert sum(joules for _, joules in blocks.values()) == pytest.approx(total, rel=1e-12)
    assert sum(joules for _, joules in parts.values()) == pytest.approx(blocks["clock"][1], rel=1e-12)


def test_every_lane_supply_but_the_aggressor_pads_is_in_one_block():
    charged = lane.BIT_SUPPLIES + lane.CLOCK_SUPPLIES
    assert len(charged) == len(set(charged))
    assert set(charged) == set(lane.SUPPLIES) - {"vdd_aux"}


@pytest.mark.parametrize("name", ["vdd_rxd_slicer", "vdd_rxc_spine"])
def test_block_energies_need_every_supply(name):
    powers = {supply: milliwatts * 1e-3 for supply, milliwatts in POWERS_MW.items() if supply != name}
    with pytest.raises(lane.LaneError):
        lane.block_energies(powers, 2e9)


def test_block_energies_refuse_a_negative_power():
    powers = {name: milliwatts * 1e-3 for name, milliwatts in POWERS_MW.items()}
    powers["vdd_rxd_la"] = -3e-3
    with pytest.raises(measure.MeasureError):
        lane.block_energies(powers, 2e9)


def ports(level, cell):
    text = (lane.ROOT / "spice" / f"{level}.sp").read_text().replace("\n+", " ")
    return next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(f".subckt {cell} "))


def instance_nodes(cell):
    text = (lane.ROOT / "spice" / "lane.sp").read_text().replace("\n+", " ")
    return next(line.split()[1:-1] for line in text.splitlines() if line.split() and line.split()[-1] == cell)


@pytest.mark.parametrize("cell", ["rx_bit", "rx_clock", "tx_bit", "tx_clock"])
def test_lane_level_fills_every_port(cell):
    assert len(instance_nodes(cell)) == len(ports(cell, cell))


def test_reference_currents_come_from_their_bias_supplies():
    codes = {"delay_even": 0, "delay_odd": 0, "dac_bit": 64, "dac_clock": 64}
    text = lane.deck(CORNER, measure.prbs7(64), codes, 20e-9, ["v(fe_sig)"], 2e9)
    assert "Iref_bit vdd_rxd_la iref_bit 50u" in text
    assert "Iref_clock vdd_rxc_la iref_clock 50u" in text
    nodes = dict(zip(ports("rx_bit", "rx_bit"), instance_nodes("rx_bit")))
    assert nodes["iref"] == "iref_bit" and nodes["vdd_la"] == "vdd_rxd_la"
    nodes = dict(zip(ports("rx_clock", "rx_clock"), instance_nodes("rx_clock")))
    assert nodes["iref"] == "iref_clock" and nodes["vdd_la"] == "vdd_rxc_la"


# TRANSISTORS ONLY

def test_transistor_check_passes_the_cells():
    lane.check_transistors(sorted((lane.ROOT / "spice").glob("*.sp")) + [lane.CHANNEL])


@pytest.mark.parametrize("line", ["Bgain out 0 V = 2 * v(in)", "E1 out 0 in 0 10", "S1 a b c d sw",
                                  "aand [a b] y gate"])
def test_transistor_check_finds_ideal_elements(tmp_path, line):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".subckt x a b\n{line}\n.ends x\n")
    with pytest.raises(lane.LaneError):
        lane.check_transistors([cells])


# SIGN-OFF NETLIST

def test_unique_subcircuits_keeps_first(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text("* cells\n.subckt a x\nR1 x 0 1k\n.ends a\n.subckt b y\nXa y a\n.ends b\n"
                      ".subckt a x\nR1 x 0 1k\n.ends a\n")
    target = tmp_path / "unique.spice"
    lane.unique_subcircuits(source, target)
    text = target.read_text()
    assert text.count(".subckt a x") == 1 and ".subckt b y" in text and "* cells" in text


def test_unique_subcircuits_refuses_a_different_repeat(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt a x\nR1 x 0 1k\n.ends a\n.subckt a x\nR1 x 0 2k\n.ends a\n")
    with pytest.raises(lane.LaneError):
        lane.unique_subcircuits(source, tmp_path / "unique.spice")


def test_unique_subcircuits_refuses_an_open_cell(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt a x\nR1 x 0 1k\n")
    with pytest.raises(lane.LaneError):
        lane.unique_subcircuits(source, tmp_path / "unique.spice")


FAKE_NGSPICE = """#!/usr/bin/env python3
# A stand-in for ngspice in these tests: it reads the deck's shunt and writes what the case asks.
import sys
deck = open(sys.argv[2]).read()
mode = open("mode").read().strip()
if mode == "op" and "rshunt=1e12" in deck or mode == "op2" and "rshunt=1e14" not in deck or mode == "always":
    print("Error: Transient op failed, timestep too small")
    sys.exit(1)
if mode == "other":
    print("Error: no such vector v(fe_sig)")
    sys.exit(1)
with open("lane.dat", "w") as out:
    out.write("time v(fe_sig)\\n")
    for step in range(20):
        out.write(f"{step * 1e-11} {0.1 * step}\\n")
"""


def fake_run(tmp_path, mode):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "mode").write_text(mode)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    codes = {"delay_even": 0, "delay_odd": 0, "dac_bit": 64, "dac_clock": 64}
    text = lane.deck(CORNER, measure.prbs7(64), codes, 20e-9, ["v(fe_sig)"], 2e9)
    return folder, lambda: lane.run(folder, text, environment, 60)


def test_a_failed_first_operating_point_runs_again_with_larger_shunts(tmp_path):
    folder, go = fake_run(tmp_path, "op")
    waves = go()
    assert len(waves["v(fe_sig)"]) == 20
    assert "rshunt=1e13" in (folder / "lane.sp").read_text()
    assert "Transient op failed" in (folder / "lane_op_1e12.log").read_text()
    assert not (folder / "lane_op_1e13.log").exists()


def test_a_second_failed_operating_point_runs_with_the_largest_shunt(tmp_path):
    folder, go = fake_run(tmp_path, "op2")
    waves = go()
    assert len(waves["v(fe_sig)"]) == 20
    assert "rshunt=1e14" in (folder / "lane.sp").read_text()
    assert (folder / "lane_op_1e12.log").exists() and (folder / "lane_op_1e13.log").exists()


@pytest.mark.parametrize("mode", ["other", "always"])
def test_other_failures_and_a_second_one_stand(tmp_path, mode):
    folder, go = fake_run(tmp_path, mode)
    with pytest.raises(lane.spice.SpiceError):
        go()


def test_a_deck_that_runs_is_run_once(tmp_path):
    folder, go = fake_run(tmp_path, "fine")
    go()
    assert "rshunt=1e12" in (folder / "lane.sp").read_text()
    assert not (folder / "lane_op_1e12.log").exists()
