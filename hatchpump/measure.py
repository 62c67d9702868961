"""Settling of the converter output after start-up."""

import argparse
import math
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    """A record or log that can't give the figure."""


def read_record(path):
    """Times and values of a two-column ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected 'time value', got {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        if times and time <= times[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, values


def read_figures(path, names):
    """The named figures that a deck printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    return parse_figures(path.read_text(errors="replace"), names, path)


def parse_figures(text, names, source):
    """The named figures in a log's text; source names the log in errors."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: {match[1]} is {match[2]!r}, not a number") from None
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{source}: no figure {', '.join(missing)}")
    return found


def mean(times, values, start, end):
    """Time-weighted mean over [start, end], by the trapezoid rule."""
    area = span = 0.0
    for (t1, v1), (t2, v2) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t1, start), min(t2, end)
        if high <= low:
            continue
        slope = (v2 - v1) / (t2 - t1)
        area += (v1 + slope * (low - t1) + v1 + slope * (high - t1)) / 2 * (high - low)
        span += high - low
    if span < 0.99 * (end - start):
        raise MeasureError(f"the record covers only {span:.3g} s of the {end - start:.3g} s window")
    return area / span


def settle_time(times, values, start, end, band=0.02, final_window=2e-6):
    """Time from start after which the output stays within band of its final mean, up to end.

    The final value is the mean over the last final_window before end. Returns (seconds, final).
    A record that is still outside the band at end settles at end.
    """
    if not start < end - final_window:
        raise MeasureError("the final window does not fit after the start")
    if times[0] > start or times[-1] < end:
        raise MeasureError(f"the record spans {times[0]:.3g} to {times[-1]:.3g} s, not {start:.3g} to {end:.3g} s")
    final = mean(times, values, end - final_window, end)
    limit = band * abs(final)
    last_out = start
    for time, value in zip(times, values):
        if start <= time <= end and abs(value - final) > limit:
            last_out = time
    return last_out - start, final


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the start-up settling time of a startup bench run.")
    parser.add_argument("folder", help="the run folder holding run.log and vout.txt")
    parser.add_argument("--band", type=float, default=0.02)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        times = read_figures(folder / "run.log", ["t0_s", "tawake_s"])
        record = read_record(folder / "vout.txt")
        seconds, final = settle_time(*record, times["t0_s"], times["tawake_s"], args.band)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {seconds * 1e6:.4f}")
    print(f"vout_100u_v = {final:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
