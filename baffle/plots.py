import argparse
import sys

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


PLOTS = {"channel": channel_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a figure for doc/")
    parser.add_argument("name", choices=sorted(PLOTS))
    args = parser.parse_args(argv)
    print(f"wrote {PLOTS[args.name]()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
