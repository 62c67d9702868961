"""Start-up into a 1 mA load, and the level after READY."""

import sys

from .measure import MeasureError, parse_figures
from .startup import startup_deck
from .trim_check import bench_environment, link_controller
from .ugf import ROOT, simulate

DECK = ROOT / "benches/startup_load.sp"
FIGURES = ["hold_fall_us", "ready_us", "vout_mean_v", "vout_low_v", "vctrl_mean_v", "vctrl_max_v",
           "pvin_peak_ma", "bottom_min_v"]


def main():
    try:
        folder, header, netlist = bench_environment()

        # Run the ramp, the calibration and the soft start into the load
        print("start-up into 900 ohm with the controller in d_cosim", flush=True)
        log = simulate(startup_deck(header, netlist, link_controller(folder), DECK), folder, "startup_load")
        figures = parse_figures(log.read_text(errors="replace"), FIGURES, log)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
