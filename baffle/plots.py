import argparse
import sys
from pathlib import Path

import numpy as np

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from baffle.measure_channel import read_wrdata
from baffle.spice import ROOT, run_deck

DOC = ROOT / "doc"


def channel_plot(output=DOC / "channel_loss.png"):
    folder = ROOT / "build" / "run" / "channel_ac" / "typical"
    run_deck(ROOT / "benches" / "channel_ac.sp", "typical", folder=folder)
    frequency, (loss, left, right, clock) = read_wrdata(folder / "channel_ac.dat")
    shown = (frequency >= 10e6) & (frequency <= 5e9)
    ghz = frequency[shown] / 1e9

    figure = Figure(figsize=(6.4, 3.8))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogx(ghz, -loss[shown], label="victim S21")
    axes.semilogx(ghz, -clock[shown], "--", label="clock S21")
    axes.semilogx(ghz, left[shown], label="far-end crosstalk, left")
    axes.semilogx(ghz, right[shown], ":", label="far-end crosstalk, right")
    axes.axvline(1.0, color="0.6", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dB)")
    axes.set_xlim(ghz[0], ghz[-1])
    axes.set_ylim(-70, 2)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title("25 mm package trace between 50 ohm ports", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return output


def eye_plot(run=ROOT / "build" / "lane" / "typical", output=DOC / "fe_eye_typical.png"):
    """Front-end differential output of both lane runs, folded over two UI around the eye centre."""
    from baffle import lane

    timing = lane.Timing(2e9, "typical")
    ui = timing.ui
    start = timing.pad_start(lane.PREAMBLE_BITS)
    stop = start + lane.SEGMENT_BITS * ui

    figure = Figure(figsize=(5.2, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    heights, widths = [], []
    for index, offset in enumerate(lane.SEGMENTS):
        waves = lane.read_waves(run / f"lane{index}")
        bits = lane.measure.prbs7(offset + lane.PREAMBLE_BITS + lane.SEGMENT_BITS)[offset:]
        height, width, centre, _ = lane.aligned_eye(waves, "v(fe_sig)", "v(fe_ref)",
                                                    bits[lane.PREAMBLE_BITS:], start, ui, -1, 8)
        heights.append(height)
        widths.append(width)
        grid = np.arange(start, stop, 2e-12)
        value = np.interp(grid, waves["time"], waves["v(fe_sig)"] - waves["v(fe_ref)"]) * 1e3
        phase = ((grid - start) / ui - centre + 1.0) % 2.0 - 1.0
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for trace_phase, trace_value in zip(np.split(phase, breaks), np.split(value, breaks)):
            axes.plot(trace_phase, trace_value, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("signal minus dummy follower (mV)")
    axes.set_xlim(-1, 1)
    axes.grid(True, linewidth=0.3)
    bits = lane.SEGMENT_BITS * len(lane.SEGMENTS)
    axes.set_title(f"Front-end output, lane bench of signoff run at typical, schematic, {bits} bits\n"
                   f"eye {min(heights) * 1e3:.0f} mV, {min(widths):.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return output


PLOTS = {"channel": channel_plot, "eye": eye_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a figure for doc/")
    parser.add_argument("name", choices=sorted(PLOTS))
    parser.add_argument("--run", type=Path, help="lane run folder for the eye")
    args = parser.parse_args(argv)
    made = PLOTS[args.name](args.run) if args.run else PLOTS[args.name]()
    print(f"wrote {made}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
