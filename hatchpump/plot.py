"""Start-up waveform plot for the datasheet."""

import argparse
import sys

from .measure import MeasureError, read_figures, read_record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot VOUT of one startup bench run to a PNG.")
    parser.add_argument("folder", help="the run folder holding run.log and vout.txt")
    parser.add_argument("output", help="the PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        times, values = read_record(f"{args.folder}/vout.txt")
        marks = read_figures(f"{args.folder}/run.log", ["t0_s", "tawake_s"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Draw VOUT against time from the reset release
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3), dpi=100)
    axes.plot([(time - marks["t0_s"]) * 1e6 for time in times], values, linewidth=0.8)
    axes.axvline((marks["tawake_s"] - marks["t0_s"]) * 1e6, color="gray", linestyle=":", linewidth=0.8)
    axes.axhline(0.9, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from VIN = 2.0 V (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
