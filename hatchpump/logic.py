"""Logic bench of the start-up controller in Icarus."""

import os
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl/hatchpump_ctrl.sv"
MODEL = ROOT / "model/hatchpump_model.sv"

# Each bench: its sources, then the one figure that it must print
BENCHES = (
    ("logic_reset", (ROOT / "benches/logic_reset_tb.sv", CONTROLLER), "unknown_outputs"),
    ("logic", (ROOT / "benches/logic_tb.sv", MODEL, CONTROLLER), "failures"),
)

# A whole bench takes seconds; this only stops a simulation that never reaches its $finish.
TIMEOUT_SECONDS = 600


def figure(text, name, source):
    """The one count that a bench printed as 'name = N'."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 1 and words[0] == name:
            if len(words) != 3 or words[1] != "=":
                raise MeasureError(f"{source}: garbled line {line.strip()!r}")
            try:
                values.append(int(words[2]))
            except ValueError:
                raise MeasureError(f"{source}: {name} is {words[2]!r}, not a count") from None
    if not values:
        raise MeasureError(f"{source}: no figure {name}")
    if len(values) > 1:
        raise MeasureError(f"{source}: {name} printed {len(values)} times")
    if values[0] < 0:
        raise MeasureError(f"{source}: {name} is negative")
    return values[0]


def run(command, log):
    """Run one tool with its output in log, failing on a non-zero exit or a time-out."""
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {TIMEOUT_SECONDS} s (log {log})") from None
    except OSError as error:
        raise MeasureError(f"{command[0]} can't run: {error}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        raise MeasureError(f"{command[0]} exited with {done.returncode} (log {log})")
    return done.stdout


def bench(folder, name, sources, figure_name):
    """Compile and simulate one bench, echo its progress and return its figure."""
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source.relative_to(ROOT)} is missing")
    image = folder / f"{name}.vvp"
    print(f"compiling {name}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], folder / f"{name}_build.log")
    print(f"simulating {name}", flush=True)
    log = folder / f"{name}.log"
    text = run(["vvp", "-n", str(image)], log)
    count = figure(text, figure_name, log)
    for line in text.splitlines():
        if not line.startswith(f"{figure_name} "):
            print(f"  {line}", flush=True)
    return count


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set; run this as a signoff command bench", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts = {figure_name: bench(folder, name, sources, figure_name)
                  for name, sources, figure_name in BENCHES}
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
