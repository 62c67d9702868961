"""Figures of one bench run, read from its log."""

import argparse
import sys
from pathlib import Path

from .measure import MeasureError, parse_figures


def pick_logs(out, bench, first_sample):
    """The run logs of a bench; with first_sample, only that of the first mismatch sample.

    A deck bench writes run.log in each run folder, and a command bench command.log.
    """
    logs = sorted(log for name in ("run.log", "command.log") for log in (out / "spec" / bench).glob(f"*/{name}"))
    if first_sample:
        logs = [log for log in logs if "_sample_" in log.parent.name][:1]
    return logs


def deck_errors(text):
    """The lines in which a deck says why it stopped, as 'error: ...'."""
    return [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error:")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the named figures of each run of a bench.")
    parser.add_argument("out", help="the folder given to signoff sim --out")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--first-sample", action="store_true", help="report only the first mismatch sample")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    out = Path(args.out)
    logs = pick_logs(out, args.bench, args.first_sample)
    if not logs:
        kind = "mismatch sample" if args.first_sample else "run"
        print(f"error: no {kind} of {args.bench} under {out}", file=sys.stderr)
        return 1

    # Print each run's figures, failing on any that is missing
    status = 0
    for log in logs:
        text = log.read_text(errors="replace")
        post = log.with_name("post.log")
        if post.is_file():
            text += post.read_text(errors="replace")
        try:
            figures = parse_figures(text, args.figures, log)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            for line in deck_errors(text):
                print(f"{log.parent.name}: {line}", file=sys.stderr)
            status = 1
            continue
        print(f"{log.parent.name} (schematic, with the error amplifier, ring VCO and trim DAC extracted):")
        for name in args.figures:
            print(f"  {name} = {figures[name]:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
