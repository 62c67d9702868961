"""Load-step waveform plot for the datasheet."""

import argparse
import sys

from .measure import MeasureError, read_figures, read_record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot VOUT and VCTRL of one load_step bench run to a PNG.")
    parser.add_argument("folder", help="the run folder holding run.log, vout.txt and vctrl.txt")
    parser.add_argument("output", help="the PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        times, vout = read_record(f"{args.folder}/vout.txt")
        vctrl_times, vctrl = read_record(f"{args.folder}/vctrl.txt")
        marks = read_figures(f"{args.folder}/run.log", ["tawake_s", "tstep_s", "trel_s", "tdrop_s"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Draw VOUT with its band, and VCTRL below it
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot([time * 1e6 for time in times], vout, linewidth=0.8)
    for level in (0.875, 0.925):
        top.axhline(level, color="gray", linestyle="--", linewidth=0.6)
    bottom.plot([time * 1e6 for time in vctrl_times], vctrl, linewidth=0.8, color="tab:orange")
    for axes in (top, bottom):
        for mark in (marks["tawake_s"], marks["tstep_s"], marks["trel_s"], marks["tdrop_s"]):
            axes.axvline(mark * 1e6, color="gray", linestyle=":", linewidth=0.6)
        axes.grid(True, linewidth=0.3)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (us); dotted: AWAKE up, step to 1 mA, release, AWAKE down")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
