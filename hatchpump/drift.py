"""Drift of the output over a steady-state window."""

import argparse
import sys
from pathlib import Path

from .measure import MeasureError, read_figures, read_record


def rising_edges(times, values, level):
    """Times at which the signal rises through level, by linear interpolation."""
    edges = []
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v1 < level <= v2:
            edges.append(t1 + (level - v1) * (t2 - t1) / (v2 - v1))
    return edges


def interval_mean(times, values, start, end):
    """Mean over [start, end] by the trapezoid rule, the record's points taken as straight segments."""
    area = 0.0
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t1, start), min(t2, end)
        if high <= low:
            continue
        slope = (v2 - v1) / (t2 - t1)
        area += (2 * v1 + slope * (low - t1 + high - t1)) / 2 * (high - low)
    return area / (end - start)


def line_fit(xs, ys):
    """Least-squares slope and intercept of ys against xs."""
    count = len(xs)
    if count < 2 or count != len(ys):
        raise MeasureError("a straight-line fit needs two or more points")
    x_mean, y_mean = sum(xs) / count, sum(ys) / count
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread <= 0:
        raise MeasureError("the fit's points share one time")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def raw_slope(times, values, start, end):
    """Least-squares slope of the record's own points inside [start, end]."""
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    return line_fit([time for time, _ in inside], [value for _, value in inside])[0]


def drift(times, values, edges, start, end):
    """Slope of the output over the whole switching periods inside [start, end], in V/s.

    With two periods or more, each period, from one rising clock edge to the next, is reduced
    to its mean, so the packet ripple of a steady state leaves no trace, and the means are
    fitted by a straight line against the periods' mid times. One whole period is fitted on its
    own points. With none, the stage is not keeping pace with the load, and the whole window is
    fitted on its points. Returns (slope, periods).
    """
    if not start < end:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s is empty")
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"the record spans {times[0]:.4g} to {times[-1]:.4g} s, not {start:.4g} to {end:.4g} s")
    inside = [edge for edge in edges if start <= edge <= end]
    periods = max(len(inside) - 1, 0)
    if periods == 0:
        return raw_slope(times, values, start, end), 0
    if periods == 1:
        return raw_slope(times, values, inside[0], inside[1]), 1
    middles = [(a + b) / 2 for a, b in zip(inside, inside[1:])]
    means = [interval_mean(times, values, a, b) for a, b in zip(inside, inside[1:])]
    return line_fit(middles, means)[0], periods


def measure_folder(folder, log_name="run.log", output="vout.txt", clock="clk1.txt"):
    """Drift figures of one run folder: the window from its log, the records from its files."""
    folder = Path(folder)
    window = read_figures(folder / log_name, ["drift_from_s", "drift_to_s", "clock_level_v"])
    times, values = read_record(folder / output)
    clock_times, clock_values = read_record(folder / clock)
    edges = rising_edges(clock_times, clock_values, window["clock_level_v"])
    return drift(times, values, edges, window["drift_from_s"], window["drift_to_s"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the drift of VOUT over a bench run's window.")
    parser.add_argument("folder", help="the run folder holding run.log, vout.txt and clk1.txt")
    parser.add_argument("--log", default="run.log", help="the log that names the window")
    args = parser.parse_args(argv)
    print(f"measuring the drift of VOUT in {args.folder}", file=sys.stderr)
    try:
        slope, periods = measure_folder(args.folder, args.log)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if periods < 2:
        print(f"note: the window holds {periods} whole switching periods, so VOUT is fitted on its own points",
              file=sys.stderr)
    print(f"drift_periods = {periods}")
    print(f"vout_drift_mv_per_us = {abs(slope) * 1e-3:.4g}")
    print(f"vout_drift_signed_mv_per_us = {slope * 1e-3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
