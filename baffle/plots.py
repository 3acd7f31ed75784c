import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from baffle import eye, fit, measure

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "baffle_link.limits.toml"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "baffle_link" / "spec"
SLICER_FIGURES = ("sample_even_ps", "margin_even_ps", "sample_odd_ps", "margin_odd_ps")
MARGIN_RATIOS = (1e-6, 1e-9, 1e-12)


class PlotError(RuntimeError):
    pass


def channel_plot(output=DOC / "channel_loss.png"):
    """Victim loss and far-end crosstalk of the package ladder, from its line constants."""
    channel = fit.ChannelFit.from_ladder()
    frequency = channel.frequency
    shown = (frequency >= 10e6) & (frequency <= 5e9)
    ghz = frequency[shown] / 1e9

    figure = Figure(figsize=(6.4, 3.8))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogx(ghz, 20 * np.log10(np.abs(channel.transfers["thru"][shown])), label="victim S21")
    axes.semilogx(ghz, 20 * np.log10(np.abs(channel.transfers["fext_left"][shown])), label="far-end crosstalk, left")
    axes.semilogx(ghz, 20 * np.log10(np.abs(channel.transfers["fext_right"][shown])), ":",
                  label="far-end crosstalk, right")
    axes.semilogx(ghz, 20 * np.log10(np.abs(channel.transfers["fext_second"][shown])), "--",
                  label="far-end crosstalk, two lines over")
    axes.axvline(1.0, color="0.6", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dB)")
    axes.set_xlim(ghz[0], ghz[-1])
    axes.set_ylim(-90, 2)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title("25 mm package trace between 50 ohm ports", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return output


def eye_plot(run=ROOT / "build" / "lane" / "typical", output=DOC / "fe_eye_typical.png"):
    """Front-end differential output of both lane runs, folded over two UI around the eye centre."""
    from baffle import lane

    # The eye is found by its lag from the clock's first edge, so the run's transmit latency is not needed.
    timing = lane.Timing(2e9, latency=0.0)
    ui = timing.ui
    start = timing.pad_start(lane.PREAMBLE_BITS)

    figure = Figure(figsize=(5.2, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    heights, widths = [], []
    for index, offset in enumerate(lane.SEGMENTS):
        waves = lane.read_waves(run / f"lane{index}")
        bits = lane.measure.prbs7(offset + lane.PREAMBLE_BITS + lane.SEGMENT_BITS)[offset:]
        height, width, centre, lag = lane.aligned_eye(waves, "v(fe_sig)", "v(fe_ref)",
                                                      bits[lane.PREAMBLE_BITS:], start, ui, -1, 24)
        heights.append(height)
        widths.append(width)
        first = start + lag * ui
        grid = np.arange(first, first + lane.SEGMENT_BITS * ui, 2e-12)
        value = np.interp(grid, waves["time"], waves["v(fe_sig)"] - waves["v(fe_ref)"]) * 1e3
        phase = ((grid - first) / ui - centre + 1.0) % 2.0 - 1.0
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for trace_phase, trace_value in zip(np.split(phase, breaks), np.split(value, breaks)):
            axes.plot(trace_phase, trace_value, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("signal minus dummy follower (mV)")
    axes.set_xlim(-1, 1)
    axes.grid(True, linewidth=0.3)
    bits = lane.SEGMENT_BITS * len(lane.SEGMENTS)
    axes.set_title(f"Front-end output, lane at typical, schematic with the extracted stage\n"
                   f"{bits} bits, eye {min(heights) * 1e3:.0f} mV, {min(widths):.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return output


def corner_settings(name):
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    corner = corners[name]
    return {"name": name, "process": corner["process"], "vdd": corner["vdd"], "vddtx": corner["params"]["vddtx"]}


def model_run(corner):
    """Run the model bench at one corner through signoff and return its run folder."""
    out = ROOT / "build" / "plots" / f"model_{corner}"
    subprocess.run(["signoff", "sim", "signoff/baffle_link.toml", "model", "--corner", corner, "--out", str(out)],
                   cwd=ROOT, check=True)
    return out / "spec" / "model" / corner


def model_plot(run=None, output=DOC / "model_eye_slow.png", corner="slow"):
    """Statistical eye of the worst bit at 1e-12 over the noise-free PRBS7 eye, from a model bench run."""
    from baffle import model

    built = model.Model.from_runs(corner_settings(corner), run or model_run(corner), clock=False)
    result = built.statistical_eye()
    ui = eye.UI
    centre = result["centre"]

    figure = Figure(figsize=(5.2, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    bits = measure.prbs7(127 + 20)
    time, value = eye.waveform(built.pulses, bits, {"a1": measure.prbs7(147, 0x15), "a2": measure.prbs7(147, 0x5A)})
    inside = (time > 10 * ui) & (time < 137 * ui)
    phase = ((time[inside] - centre) / ui + 1.0) % 2.0 - 1.0
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for trace_phase, trace_value in zip(np.split(phase, breaks), np.split(value[inside] * 1e3, breaks)):
        axes.plot(trace_phase, trace_value, color="0.7", linewidth=0.4)
    shown = (result["times"] - centre) / ui
    axes.plot(shown, result["ones"] * 1e3, color="tab:red", label="1e-12, ones")
    axes.plot(shown, result["zeros"] * 1e3, color="tab:blue", label="1e-12, zeros")
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("signal minus dummy follower (mV)")
    axes.set_xlim(-1, 1)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=7)
    axes.set_title(f"Model at {corner}, bit {result['bit']}, 1.5 mV rms pad noise, 6 ps rms jitter\n"
                   f"estimate at 1e-12: {result['height'] * 1e3:.0f} mV, {result['width']:.2f} UI; "
                   f"grey: noise-free PRBS7", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return output


def lane_figures(text, names=SLICER_FIGURES):
    """Figures that a lane run prints as `name = value` lines."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise PlotError(f"the lane run printed {name} as {value.strip()!r}") from None
        if not np.isfinite(found[name]):
            raise PlotError(f"the lane run printed {name} as {value.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"the lane run printed no {', '.join(missing)}")
    return found


def margin_plot(run=None, output=DOC / "margin_scan_slow.png", corner="slow", lane=None):
    """Eye height of the model's worst bit against the sampling phase, at three error ratios, with
    both slicers' trained sampling points from a lane run at the same corner.

    Both runs default to the last sign-off run's folders under build/.
    """
    from baffle import model

    lane = Path(lane or SIGNOFF_RUN / "lane" / corner / "command.log")
    if lane.is_dir():
        lane = lane / "command.log"
    if not lane.exists():
        raise PlotError(f"no lane run at {lane}; run the sign-off or pass --lane")
    points = lane_figures(lane.read_text())
    if run is None:
        run = SIGNOFF_RUN / "model" / corner
        if not (run / "dac.log").exists():
            run = model_run(corner)
    built = model.Model.from_runs(corner_settings(corner), run, clock=False)

    # The bit that sets the model's eye row, read at the bit_clock bench's residual
    read = built.sampled_eye()
    bit = read["bit"]
    centre = built.statistical_eye()["bits"][bit]["centre"]

    figure = Figure(figsize=(5.6, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    residual = read["residual_ps"]
    axes.axvspan(-residual, residual, color="0.9", label=f"bit_clock residual, {residual:.1f} ps")
    tallest = 0.0
    for ratio, style in zip(MARGIN_RATIOS, (":", "--", "-")):
        result = built.statistical_eye(ber=ratio)["bits"][bit]
        tallest = max(tallest, float(result["heights"].max()) * 1e3)
        axes.plot((result["times"] - centre) * 1e12, np.maximum(result["heights"], 0) * 1e3, style,
                  color="k", linewidth=1.0, label=f"{ratio:.0e}")
    heights = built.statistical_eye()["bits"][bit]
    for slicer, colour in (("even", "tab:blue"), ("odd", "tab:red")):
        phase = points[f"sample_{slicer}_ps"]
        height = np.interp(centre + phase * 1e-12, heights["times"], heights["heights"]) * 1e3
        axes.axvline(phase, color=colour, linewidth=1.2,
                     label=f"{slicer} slicer {phase:+.1f} ps, {height:.0f} mV, "
                           f"{points[f'margin_{slicer}_ps']:.0f} ps to the edge")
    axes.set_xlabel("sampling phase from the eye centre (ps)")
    axes.set_ylabel("eye height at the front-end output (mV)")
    axes.set_xlim(-250, 250)
    # headroom above the curves for the legend
    axes.set_ylim(0, 1.5 * tallest)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=6)
    axes.set_title(f"Model at {corner}, bit {bit}, 1.5 mV rms pad noise, 6 ps rms jitter\n"
                   f"sampling points trained in the lane at {corner} (schematic, extracted stage)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return output


PLOTS = {"channel": channel_plot, "eye": eye_plot, "model": model_plot, "margin": margin_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a figure for doc/")
    parser.add_argument("name", choices=sorted(PLOTS))
    parser.add_argument("--run", type=Path, help="lane or model run folder")
    parser.add_argument("--lane", type=Path, help="with margin, the lane run whose sampling points are marked")
    args = parser.parse_args(argv)
    options = {"run": args.run} if args.run else {}
    if args.name == "margin":
        options["lane"] = args.lane
    elif args.lane:
        parser.error("--lane goes with margin only")
    try:
        made = PLOTS[args.name](**options)
    except PlotError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {made}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
