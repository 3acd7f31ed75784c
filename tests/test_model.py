import math
import subprocess

import numpy as np
import pytest

from baffle import eye, fit, measure, model
from baffle.measure_channel import pulse_response, read_wrdata

UI = eye.UI
STEP = eye.STEP
SWING = 0.2
DELAY = 250e-12
Q12 = 7.034                     # standard normal quantile at 1e-12


def sharp(size=400, delay=DELAY, swing=SWING, settle=0.0):
    """Edge responses that jump at delay, to swing (1 - settle) for one UI and to swing after."""
    time = np.arange(size) * STEP
    response = np.where(time >= delay, swing, 0.0)
    response = np.where((time >= delay) & (time < delay + UI), swing * (1 - settle), response)
    return response


def quiet():
    return {(name, victim, edge): np.zeros(400) for name in ("a1", "a2") for victim in (0, 1) for edge in (0, 1)}


def responses(rise_settle=0.0, fall_settle=0.0, crosstalk=None, inverted=False):
    sign = -1 if inverted else 1
    low, high = (SWING / 2, -SWING / 2) if inverted else (-SWING / 2, SWING / 2)
    table = crosstalk or quiet()
    return eye.Responses(sign * sharp(settle=rise_settle), -sign * sharp(settle=fall_settle), low, high,
                         {key: sign * value for key, value in table.items()})


def bump(size=400, delay=DELAY + UI / 2, height=0.01, width=UI):
    """A crosstalk pulse of one UI that lands on the middle of the victim's eye."""
    time = np.arange(size) * STEP
    return np.where((time >= delay - width / 2) & (time < delay + width / 2), height, 0.0)


# HISTOGRAMS

def test_shift_splits_between_bins():
    histogram = np.zeros((1, 20))
    histogram[0, 5] = 1.0
    moved = eye.shifted(histogram, [2.5 * eye.VOLT_STEP])
    assert moved[0, 7] == pytest.approx(0.5)
    assert moved[0, 8] == pytest.approx(0.5)
    down = eye.shifted(histogram, [-2 * eye.VOLT_STEP])
    assert down[0, 3] == pytest.approx(1.0)


def test_gaussian_kernel_has_its_sigma():
    kernel = eye.gaussian_kernel(2e-3, eye.VOLT_STEP)
    values = (np.arange(kernel.size) - (kernel.size - 1) / 2) * eye.VOLT_STEP
    assert kernel.sum() == pytest.approx(1.0)
    assert math.sqrt(np.sum(kernel * values ** 2)) == pytest.approx(2e-3, rel=0.01)


def test_quantiles_of_a_gaussian():
    sigma = 2e-3
    kernel = eye.gaussian_kernel(sigma, eye.VOLT_STEP)[None, :]
    axis = eye.Axis(-(kernel.shape[1] - 1) / 2 * eye.VOLT_STEP, kernel.shape[1])
    low = eye.lower_quantile(axis, kernel, 1e-12)[0]
    high = eye.upper_quantile(axis, kernel, 1e-12)[0]
    assert low == pytest.approx(-Q12 * sigma, abs=2 * eye.VOLT_STEP)
    assert high == pytest.approx(Q12 * sigma, abs=2 * eye.VOLT_STEP)


@pytest.mark.parametrize("heights, length, middle", [
    ([1, 1, -1, 1, 1, 1, -1], 3, 4),
    ([1, 1, 1, -1, 1, 1, -1], 3, 1),
    ([-1, -1], 0, None),
])
def test_longest_open_run(heights, length, middle):
    assert measure.open_run(heights) == (length, middle)


# STATISTICAL EYE

def test_clean_channel_opens_fully():
    result = eye.statistical(responses(), [], 0.0, 0.0, 1e-12)
    assert result["height"] == pytest.approx(SWING, abs=2 * eye.VOLT_STEP)
    assert result["width"] == pytest.approx(1.0, abs=2 * STEP / UI)


# The same sharp edges at a 400 ps UI: the eye is a whole UI wide, and jitter closes it by a larger
# share of the UI.
def test_eye_at_a_shorter_unit_interval():
    ui = 400e-12
    short = eye.Responses(sharp(), -sharp(), -SWING / 2, SWING / 2, quiet(), ui)
    clean = eye.statistical(short, [], 0.0, 0.0, 1e-12)
    assert clean["width"] == pytest.approx(1.0, abs=2 * STEP / ui)
    jittered = eye.statistical(eye.Responses(sharp(), -sharp(), -SWING / 2, SWING / 2, quiet(), ui), [], 0.0,
                               6e-12, 1e-12)
    assert jittered["width"] == pytest.approx(1 - 2 * Q12 * 6e-12 / ui, abs=2 * STEP / ui)
    assert model.paired([10e-12], [390e-12], ui)[0] == pytest.approx(-10e-12)
    with pytest.raises(eye.EyeError):
        eye.Responses(sharp(), -sharp(), -SWING / 2, SWING / 2, quiet(), 20e-12)


def test_noise_closes_height_by_both_tails():
    sigma = 2e-3
    result = eye.statistical(responses(), [], sigma, 0.0, 1e-12)
    assert result["height"] == pytest.approx(SWING - 2 * Q12 * sigma, abs=3 * eye.VOLT_STEP)


def test_jitter_closes_width_by_both_edges():
    sigma = 6e-12
    result = eye.statistical(responses(), [], 0.0, sigma, 1e-12)
    assert result["width"] == pytest.approx(1 - 2 * Q12 * sigma / UI, abs=2 * STEP / UI)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.2), (0.2, 0.1)])
def test_slow_edges_close_the_eye_from_both_sides(rise, fall):
    # A lone one reaches (1 - rise) of the swing and a lone zero stays fall of the swing up.
    result = eye.statistical(responses(rise, fall), [], 0.0, 0.0, 1e-12)
    assert result["height"] == pytest.approx(SWING * (1 - rise - fall), abs=3 * eye.VOLT_STEP)


def test_inverted_output_reads_the_same_eye():
    upright = eye.statistical(responses(0.1, 0.2), [], 1e-3, 0.0, 1e-12)
    inverted = eye.statistical(responses(0.1, 0.2, inverted=True), [], 1e-3, 0.0, 1e-12)
    assert inverted["height"] == pytest.approx(upright["height"], abs=eye.VOLT_STEP)


@pytest.mark.parametrize("on_high, on_low", [(0.01, 0.004), (0.004, 0.01)])
def test_crosstalk_taken_at_the_victim_level(on_high, on_low):
    # A rising neighbour pushes up and a falling one pulls down. Ones lose the pull of the
    # victim-high response and zeros the push of the victim-low one.
    table = quiet()
    for victim, height in ((1, on_high), (0, on_low)):
        table[("a1", victim, 1)] = bump(height=height)
        table[("a1", victim, 0)] = -bump(height=height)
    result = eye.statistical(responses(crosstalk=table), [("a1", 0.0)], 0.0, 0.0, 1e-12)
    assert result["height"] == pytest.approx(SWING - on_high - on_low, abs=3 * eye.VOLT_STEP)


def test_skewed_neighbour_moves_its_closure():
    # A neighbour that closes the first fifth of the eye; arriving 60 ps later it closes 60 ps more.
    table = quiet()
    closing = bump(height=0.12, delay=DELAY + UI / 10, width=UI / 5)
    for victim in (0, 1):
        table[("a1", victim, 1)] = closing
        table[("a1", victim, 0)] = -closing
    aligned = eye.statistical(responses(crosstalk=table), [("a1", 0.0)], 0.0, 0.0, 1e-12)
    late = eye.statistical(responses(crosstalk=table), [("a1", 60e-12)], 0.0, 0.0, 1e-12)
    assert aligned["width"] == pytest.approx(0.8, abs=2 * STEP / UI)
    assert late["width"] == pytest.approx(0.8 - 60e-12 / UI, abs=2 * STEP / UI)


def test_statistical_eye_rejects_bad_settings():
    with pytest.raises(eye.EyeError):
        eye.statistical(responses(), [], 0.0, 0.0, 0.5)
    with pytest.raises(eye.EyeError):
        eye.statistical(responses(), [], -1e-3, 0.0, 1e-12)
    with pytest.raises(eye.EyeError):
        eye.statistical(responses(), [("a3", 0.0)], 0.0, 0.0, 1e-12)


@pytest.mark.parametrize("rising, low, high", [
    (np.full(400, np.nan), -0.1, 0.1),
    (np.ones(3), -0.1, 0.1),
    (sharp(), 0.1, 0.1),
    (-sharp(), -0.1, 0.1),
])
def test_garbled_responses_fail(rising, low, high):
    with pytest.raises(eye.EyeError):
        eye.Responses(rising, -sharp(), low, high, quiet())


# WAVEFORM EYE

def test_waveform_follows_the_bits():
    bits = [0, 1, 1, 0, 1, 0, 0, 0]
    time, value = eye.waveform(responses(), bits, {})
    for index, bit in enumerate(bits):
        middle = DELAY + (index + 0.5) * UI
        assert np.interp(middle, time, value) == pytest.approx(SWING / 2 if bit else -SWING / 2)


def test_noise_free_eye_of_slow_edges():
    bits = measure.prbs7(160)
    result = eye.deterministic(responses(0.1, 0.2, inverted=True), bits, {}, 10, 127)
    assert result["height"] == pytest.approx(SWING * 0.7, abs=1e-3)
    assert result["width"] == pytest.approx(1.0, abs=0.05)


def test_noise_free_eye_rejects_bad_bits():
    with pytest.raises(eye.EyeError):
        eye.deterministic(responses(), [0, 1, 2, 1], {}, 0, 3)
    with pytest.raises(eye.EyeError):
        eye.deterministic(responses(), measure.prbs7(40), {}, 30, 20)


# CHANNEL FIT

@pytest.fixture(scope="module")
def ladder():
    return fit.ChannelFit.from_ladder()


def test_ladder_meets_its_line_constants(ladder):
    assert -ladder.level_db("thru") == pytest.approx(4.0, abs=0.15)
    assert ladder.level_db("fext_left") == pytest.approx(-26.0, abs=1.0)
    assert ladder.level_db("fext_right") == pytest.approx(ladder.level_db("fext_left"), abs=0.01)
    assert ladder.level_db("fext_second") < ladder.level_db("fext_left") - 10


def test_ladder_is_reciprocal_and_passive(ladder):
    s = ladder.s[::50]
    assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-6)
    assert np.all(np.linalg.norm(s, ord=2, axis=(1, 2)) <= 1 + 1e-9)


def test_ladder_matches_the_generated_deck(ladder, tmp_path):
    deck = (model.ROOT / "benches" / "channel_pulse.sp").read_text()
    (tmp_path / "pulse.sp").write_text(deck.replace(".include benches/channel.sp", f".include {model.CHANNEL}"))
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    frequency, (voltage,) = read_wrdata(tmp_path / "channel_pulse_ac.dat", complex_columns=True)
    assert frequency == pytest.approx(ladder.frequency, abs=1.0)
    assert np.max(np.abs(2 * voltage - ladder.transfers["thru"])) < 1e-4


def test_ladder_dc_loss_is_its_resistance(ladder):
    resistance = fit.channel.R_DC_MM * fit.channel.LENGTH_MM
    assert abs(ladder.transfers["thru"][0]) == pytest.approx(2 * 50 / (100 + resistance), rel=1e-6)


def test_fit_pulse_matches_the_fft(ladder):
    check = ladder.check()
    assert check["fit_pulse_error_pct"] < 0.5
    assert 50e-12 < ladder.delay < 170e-12


def test_rational_fit_of_a_known_pole():
    frequency = np.arange(2001) * 10e6
    corner = 2e9
    delay = 100e-12
    transfer = 0.5 / (1 + 1j * frequency / corner) * np.exp(-2j * np.pi * frequency * delay)
    rational = fit.RationalFit(frequency[::5], transfer[::5], delay)
    time = np.array([delay - 10e-12, delay + 50e-12, delay + 200e-12, delay + 1e-9])
    tau = 1 / (2 * np.pi * corner)
    expected = np.where(time > delay, 0.5 * (1 - np.exp(-(time - delay) / tau)), 0.0)
    assert rational.step(time, edge=1e-15) == pytest.approx(expected, abs=2e-3)

    pulse_time, pulse = pulse_response(frequency, transfer, 500e-12, 30e-12, 100e-12, 1e-12)
    shown = pulse_time < 2e-9
    closed = rational.pulse(pulse_time[shown], 500e-12, 30e-12, 100e-12)
    assert np.max(np.abs(closed - pulse[shown])) < 5e-3


def test_second_neighbour_step_scales_with_swing(ladder):
    small = ladder.second_neighbour_step(0.3, STEP)
    large = ladder.second_neighbour_step(0.6, STEP)
    assert large == pytest.approx(2 * small)
    assert np.max(np.abs(small)) < 0.3 / 2 * 10 ** (ladder.level_db("fext_second") / 20) * 20


# TRANSISTOR RUN MEASUREMENTS

def test_crossing_either_direction():
    time = np.linspace(0, 1e-9, 101)
    ramp = time / 1e-9
    assert model.crossing(time, ramp, 0.25, 0) == pytest.approx(0.25e-9)
    assert model.crossing(time, 1 - ramp, 0.25, 0) == pytest.approx(0.75e-9)
    with pytest.raises(model.ModelError):
        model.crossing(time, ramp, 2.0, 0)


def test_event_response_starts_at_the_source_edge():
    time = np.arange(0, 4e-9, 1e-12)
    source = np.clip((time - 1e-9) / 20e-12 + 0.5, 0, 1)
    value = 0.3 + np.where(time > 1.2e-9, 0.1, 0.0)
    edge, response = model.event_response(time, value, source, 1e-9, 2e-9, 0.0, 1.0, step=1e-12)
    assert edge == pytest.approx(1e-9, abs=1e-13)
    assert response[150] == pytest.approx(0.0)
    assert response[250] == pytest.approx(0.1)


def clock_waves(phase, step, odd_late=0.0, ui=UI):
    time = np.arange(0, model.CLOCK_STOP, 1e-12)
    edges = 1e-9 + np.arange(16) * ui
    fe = np.where(((time - 1e-9) // ui) % 2 == 0, 0.08, -0.08)
    fe[time < 1e-9] = -0.08

    def clock(delay):
        return np.where(((time - 1e-9 - delay) // ui) % 2 == 0, 1.2, 0.0)

    first, last = clock(phase), clock(phase + 31 * step)
    # the complement rises half a period after the line's output falls, late by odd_late
    odd = 1.2 - clock(phase + odd_late)
    return {"time": time, "v(xrxc.fe_sig)": fe / 2, "v(xrxc.fe_ref)": -fe / 2, "v(cks0)": first,
            "v(ckbs0)": odd, "v(cks31)": last}, edges


@pytest.mark.parametrize("odd_late", [20e-12, -30e-12])
def test_clock_timing_of_a_known_path(odd_late):
    waves, _ = clock_waves(120e-12, 15e-12, odd_late)
    timing = model.clock_timing(waves, {"vdd": 1.2})
    assert timing["phase0"] == pytest.approx(120e-12, abs=2e-12)
    assert timing["phase0_odd"] == pytest.approx(120e-12 + odd_late, abs=2e-12)
    assert timing["step"] == pytest.approx(15e-12, rel=0.01)


# At 2.5 Gb/s the phases are taken modulo 400 ps: 470 ps of delay reads 70 ps.
def test_clock_timing_at_the_rate():
    waves, _ = clock_waves(470e-12, 15e-12, ui=400e-12)
    timing = model.clock_timing(waves, {"vdd": 1.2}, 400e-12)
    assert timing["phase0"] == pytest.approx(70e-12, abs=2e-12)
    assert timing["step"] == pytest.approx(15e-12, rel=0.01)


def test_clock_deck_at_the_rate():
    corner = {"name": "typical", "header": "h", "netlist": "n", "vdd": 1.2, "vddtx": 1.2}
    for rate, ui in ((2e9, 500e-12), (2.5e9, 400e-12)):
        deck = model.clock_deck(corner, rate)
        source = deck.split("Vtx_din tx_din_source 0 PWL(")[1].split(")")[0].split()
        times = [float(time) for time in source[0::2]]
        assert times[3] - times[1] == pytest.approx(ui, abs=1e-15)
    assert model.clock_deck(corner) == model.clock_deck(corner, 2e9)


def test_clock_timing_refuses_a_line_that_does_not_delay():
    waves, _ = clock_waves(120e-12, 0.0)
    with pytest.raises(model.ModelError):
        model.clock_timing(waves, {"vdd": 1.2})
    waves["v(cks31)"] = np.zeros_like(waves["time"])
    with pytest.raises(model.ModelError):
        model.clock_timing(waves, {"vdd": 1.2})


def offset_model(shift):
    """A front end with gain -1.6 about 0.40 V at the pad, its output moved by shift."""
    instance = model.Model.__new__(model.Model)
    pad = 0.40 + np.array([-0.06, -0.03, 0.0, 0.03, 0.06])
    instance.sweep = {"pad": pad, "fe": -1.6 * (pad - 0.40) + shift}
    instance.responses = {"high": -0.1 + shift, "low": 0.1 + shift}
    return instance


@pytest.mark.parametrize("shift, offset", [(0.005, 0.005 / 1.6), (-0.005, -0.005 / 1.6)])
def test_offset_is_the_threshold_against_the_data_midpoint(shift, offset):
    assert offset_model(shift).systematic_offset() == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("process, sigma_mv", [("tt", 3.15), ("ss", 3.10), ("ff", 3.92)])
def test_offset_spread_follows_the_offset_bench_at_the_corner(process, sigma_mv):
    instance = offset_model(0.0)
    instance.corner = {"process": process}
    random = instance.offsets() - instance.systematic_offset()
    draws = np.random.default_rng(model.SEED + 1).normal(0.0, 1.0, model.BITS)
    assert random == pytest.approx(draws * sigma_mv * 1e-3)


@pytest.mark.parametrize("corner", [{"process": "nokit"}, {}])
def test_offset_spread_of_an_unknown_process_fails(corner):
    instance = offset_model(0.0)
    instance.corner = corner
    with pytest.raises(model.ModelError):
        instance.offsets()


def test_offset_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        offset_model(0.2).systematic_offset()


def test_worst_bit_in_both_orders():
    narrow = {"width": 0.70, "height": 0.12}
    wide = {"width": 0.74, "height": 0.10}
    lower = {"width": 0.70, "height": 0.11}
    assert model.worst_bit([wide, narrow]) == 1
    assert model.worst_bit([narrow, wide]) == 0
    assert model.worst_bit([narrow, lower]) == 1
    assert model.worst_bit([lower, narrow]) == 0


def test_garbled_run_outputs_fail(tmp_path):
    (tmp_path / "steps.dat").write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "steps.dat")
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "missing.dat")
    with pytest.raises(model.ModelError):
        model.printed("pad_0 = 0.33\n", ["pad_0", "pad_127"])
    with pytest.raises(model.ModelError):
        model.corner_of({"SIGNOFF_CORNER": "slow"})


def ramp_source(time, edges, low, high, edge=30e-12):
    value = np.full(time.size, low)
    level = low
    for moment, bit in edges:
        target = high if bit else low
        fraction = np.clip((time - moment) / edge + 0.5, 0, 1)
        value = np.where(time >= moment - edge / 2, level + (target - level) * fraction, value)
        level = target
    return value


def step_waves(lag=300e-12, tau=80e-12, on_low=3e-3, on_high=5e-3):
    """Front-end output of a known first-order front end, with rectangular crosstalk pulses."""
    time = np.arange(0, model.STEP_STOP, 1e-12)
    low, high = 0.08, -0.08
    diff = np.full(time.size, low)
    level = low
    for moment, bit in model.VICTIM_EDGES:
        target = high if bit else low
        elapsed = np.clip(time - moment - lag, 0, None)
        diff = np.where(time > moment + lag, target + (level - target) * np.exp(-elapsed / tau), diff)
        level = target
    waves = {"time": time, "v(tx_pad)": ramp_source(time, model.VICTIM_EDGES, 0.3, 0.55),
             "v(rx_pad)": ramp_source(time, [(moment + lag, bit) for moment, bit in model.VICTIM_EDGES], 0.3, 0.55)}
    rise_again = model.VICTIM_EDGES[2][0]
    for name, edges in model.AGGRESSOR_EDGES.items():
        waves[f"v({name}_in)"] = ramp_source(time, edges, 0.0, 0.6)
        for moment, bit in edges:
            size = on_high if moment > rise_again else on_low
            inside = (time > moment + lag) & (time < moment + lag + 100e-12)
            diff = diff + np.where(inside, size if bit else -size, 0.0)
    waves["v(xrx.fe_sig)"] = diff / 2
    waves["v(xrx.fe_ref)"] = -diff / 2
    stage = np.interp(time - 60e-12, time, -np.clip(diff * 5, -0.2, 0.2))
    waves["v(xrx.la2p)"] = 0.35 + stage / 2
    waves["v(xrx.la2n)"] = 0.35 - stage / 2
    return waves


def test_step_responses_of_a_known_front_end():
    lag, tau = 300e-12, 80e-12
    found = model.step_responses(step_waves(lag, tau), {"vdd": 1.2})
    assert found["low"] == pytest.approx(0.08, abs=1e-4)
    assert found["high"] == pytest.approx(-0.08, abs=1e-4)
    assert found["rising"][-1] == pytest.approx(-0.16, abs=1e-3)
    assert found["falling"][-1] == pytest.approx(0.16, abs=1e-3)
    assert found["delay"] == pytest.approx(lag + tau * math.log(2), abs=3e-12)
    assert found["limiting"] == pytest.approx(60e-12, abs=3e-12)
    crosstalk = found["crosstalk"]
    assert crosstalk[("a1", 0, 1)].max() == pytest.approx(3e-3, abs=1e-5)
    assert crosstalk[("a1", 1, 1)].max() == pytest.approx(5e-3, abs=1e-5)
    assert crosstalk[("a2", 1, 0)].min() == pytest.approx(-5e-3, abs=1e-5)
    assert crosstalk[("a2", 0, 0)].min() == pytest.approx(-3e-3, abs=1e-5)


def test_step_responses_refuse_a_flat_pad():
    waves = step_waves()
    waves["v(rx_pad)"] = np.full(waves["time"].size, 0.4)
    with pytest.raises(model.ModelError):
        model.step_responses(waves, {"vdd": 1.2})


@pytest.mark.parametrize("rising, falling", [(0.9, -1.0), (1.0, -0.9), (1.05, -0.92)])
def test_settle_error_takes_the_worse_edge(rising, falling):
    instance = model.Model.__new__(model.Model)
    instance.responses = {"low": 0.1, "high": -0.1, "rising": np.array([0.0, -0.2 * rising]),
                          "falling": np.array([0.0, -0.2 * falling])}
    expected = max(abs(rising - 1), abs(falling + 1))
    assert instance.settle_error() == pytest.approx(expected)


def test_unsettled_front_end_is_refused():
    sweep = {"pad": np.array([0.34, 0.37, 0.40, 0.43, 0.46]), "fe": np.array([0.1, 0.05, 0.0, -0.05, -0.1])}
    responses = {"low": 0.1, "high": -0.1, "pad_low": 0.3, "pad_high": 0.5, "rising": -0.2 * np.ones(400) * 0.95,
                 "falling": 0.2 * np.ones(400), "crosstalk": quiet()}
    with pytest.raises(model.ModelError):
        model.Model({"vddtx": 0.6}, responses, None, sweep, None)
    responses["rising"] = -0.2 * np.ones(400)
    assert model.Model({"vddtx": 0.6}, responses, None, sweep, None).settle_error() == pytest.approx(0.0)


# EYE AT THE TRAINED SAMPLING POINT

def triangle_eye(centre, half_width=200e-12, peak=0.1):
    """A bit's eye whose height falls linearly from peak at its centre to zero half_width away."""
    times = centre + np.arange(-500, 501) * 1e-12
    heights = np.clip(peak * (1 - np.abs(times - centre) / half_width), -peak, peak)
    return {"times": times, "heights": heights, "centre": centre, "width": 2 * half_width / UI, "height": peak}


@pytest.mark.parametrize("residual, height", [(20e-12, 0.09), (40e-12, 0.08), (0.0, 0.1)])
def test_off_centre_reads_the_eye_a_residual_away(residual, height):
    found = model.off_centre(triangle_eye(300e-12), residual)
    assert found["height"] == pytest.approx(height, abs=1e-4)
    assert found["width"] == pytest.approx((400e-12 - 2 * residual) / UI)


def test_off_centre_takes_the_lower_side():
    lopsided = triangle_eye(300e-12)
    lopsided["heights"] = np.where(lopsided["times"] > 300e-12, lopsided["heights"] / 2, lopsided["heights"])
    assert model.off_centre(lopsided, 40e-12)["height"] == pytest.approx(0.04, abs=1e-4)


def test_off_centre_refuses_a_residual_past_the_grid():
    with pytest.raises(model.ModelError):
        model.off_centre(triangle_eye(300e-12), 600e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sampled_eye_takes_the_worse_bit(order):
    instance = model.Model.__new__(model.Model)
    instance.corner = {"process": "ss"}
    instance.ui = UI
    bits = [triangle_eye(300e-12), triangle_eye(300e-12, half_width=150e-12)]
    bits = [bits[index] for index in order]
    instance._statistical = {}
    instance.statistical_eye = lambda: {"bits": bits}
    found = instance.sampled_eye(30e-12)
    assert found["bit"] == order.index(1)
    assert found["width_ui"] == pytest.approx((300e-12 - 60e-12) / UI)
    assert found["residual_ps"] == pytest.approx(30.0)
    with pytest.raises(model.ModelError):
        instance.sampled_eye(-1e-12)
    instance.corner = {"process": "xx"}
    with pytest.raises(model.ModelError):
        instance.sampled_eye()


@pytest.mark.parametrize("even, odd, expected", [(490e-12, 10e-12, 510e-12), (10e-12, 490e-12, -10e-12),
                                                 (200e-12, 230e-12, 230e-12), (230e-12, 200e-12, 200e-12)])
def test_paired_takes_the_odd_eye_nearest_the_even_one(even, odd, expected):
    assert model.paired([even], [odd])[0] == pytest.approx(expected)
