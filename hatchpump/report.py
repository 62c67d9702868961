"""Figures of one bench run, read from its log."""

import sys
from pathlib import Path

from .measure import MeasureError, parse_figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m hatchpump.report OUT BENCH FIGURE...", file=sys.stderr)
        return 2
    out, bench, names = Path(argv[0]), argv[1], argv[2:]
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if not logs:
        print(f"error: no run of {bench} under {out}", file=sys.stderr)
        return 1
    status = 0
    for log in logs:
        text = log.read_text(errors="replace")
        post = log.with_name("post.log")
        if post.is_file():
            text += post.read_text(errors="replace")
        try:
            figures = parse_figures(text, names, log)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{log.parent.name} (schematic):")
        for name in names:
            print(f"  {name} = {figures[name]:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
