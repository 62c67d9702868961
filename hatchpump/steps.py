"""Where the time steps of a transient run go."""

import argparse
import sys
from pathlib import Path

from .drift import rising_edges
from .measure import MeasureError, read_record


def step_census(times, clock, level, step_limit, near=5e-9):
    """Counts of the run's time steps: at the step limit, near a clock edge, and the rest.

    A step counts as at the limit within 1% of it, and as near an edge when it starts within
    near of a rising or falling crossing of level by the clock.
    """
    if step_limit <= 0:
        raise MeasureError("the step limit must be positive")
    edges = sorted(rising_edges(times, clock, level) + rising_edges(times, [-value for value in clock], -level))
    at_limit = by_edge = other = 0
    index = 0
    for t1, t2 in zip(times, times[1:]):
        while index < len(edges) and edges[index] < t1 - near:
            index += 1
        if t2 - t1 >= 0.99 * step_limit:
            at_limit += 1
        elif index < len(edges) and edges[index] <= t1 + near:
            by_edge += 1
        else:
            other += 1
    return {"steps": len(times) - 1, "at_limit": at_limit, "by_edge": by_edge, "other": other,
            "edges": len(edges), "span_s": times[-1] - times[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print where the time steps of a run went.")
    parser.add_argument("record", help="a wrdata record of the clock on the run's own time points")
    parser.add_argument("--level", type=float, required=True, help="the clock's switching level in volts")
    parser.add_argument("--limit", type=float, required=True, help="the run's step limit in seconds")
    args = parser.parse_args(argv)
    print(f"counting the time steps of {args.record}", file=sys.stderr)
    try:
        census = step_census(*read_record(Path(args.record)), args.level, args.limit)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in census.items():
        print(f"{name} = {value:.6g}")
    print(f"steps_per_edge = {census['by_edge'] / max(census['edges'], 1):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
