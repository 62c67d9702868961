"""Start-up judged against the level that VOUT settles to at 100 uA."""

import sys

from .measure import MeasureError, mean, parse_figures, read_record, settle_time
from .startup import startup_deck
from .trim_check import bench_environment, link_controller
from .ugf import simulate

# The run goes on 42 us past reset, and its level is the mean of the last 5 us
RUN_US = 42.0
LEVEL_US = 5.0


def figures(times, values, t0, tend):
    """Settling time from t0 against the mean of the last LEVEL_US, and that mean."""
    seconds, level = settle_time(times, values, t0, tend, final_window=LEVEL_US * 1e-6)
    early = mean(times, values, tend - LEVEL_US * 1e-6, tend - LEVEL_US * 0.5e-6)
    late = mean(times, values, tend - LEVEL_US * 0.5e-6, tend)
    return {"settle_us": seconds * 1e6, "vout_end_v": level, "vout_end_change_mv": (late - early) * 1e3}


def main():
    try:
        folder, header, netlist, tramp_us = bench_environment("SIGNOFF_TRAMP_US")

        # Run the ramp, the calibration and the soft start, then hold 100 uA
        print(f"start-up with a {tramp_us:g} us VIN ramp, {RUN_US:g} us past reset", flush=True)
        deck = startup_deck(header, netlist, link_controller(folder), tramp_us=tramp_us, tsettle_us=RUN_US)
        log = simulate(deck, folder, "startup_settled")
        start = parse_figures(log.read_text(errors="replace"), ["t0_s", "tawake_s", "hold_fall_s"], log)

        # Judge the record against its own last 5 us
        found = figures(*read_record(folder / "vout.txt"), start["t0_s"], start["tawake_s"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"hold_fall_us = {(start['hold_fall_s'] - start['t0_s']) * 1e6:.4f}")
    print(f"settle_us = {found['settle_us']:.4f}")
    print(f"vout_end_v = {found['vout_end_v']:.5f}")
    print(f"vout_end_change_mv = {found['vout_end_change_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
