"""Start-up settling, and the level at 1 mA at the calibrated code."""

import os
import re
import sys

from .drift import measure_folder
from .measure import MeasureError, parse_figures, read_record, settle_time
from .trim_check import bench_environment, calibration_code, link_controller
from .ugf import ROOT, inline, simulate

STARTUP_DECK = ROOT / "benches/startup.sp"
LEVEL_DECK = ROOT / "benches/startup_1m.sp"
PHASES = ("ramp", "calibration", "settling")
PLATES = ("bot1a", "bot1b", "bot2a", "bot2b")
CODE_FIGURES = ["b4", "b3", "b2", "b1", "b0", "fault_v"]
STARTUP_FIGURES = ["b4", "b3", "b2", "b1", "b0", "fault_v", "hold_fall_s", "vctrl_hold_v", "vout_max_v", "ipvin_peak", *PLATES, "t0_s", "tawake_s"]
USAGE = {"trantime": "Transient analysis time", "traniter": "Transient iterations",
         "tranpoints": "Transient timepoints", "accept": "Accepted timepoints", "rejected": "Rejected timepoints"}


def compose(path, header, netlist):
    """A bench deck with its includes read in, under the sign-off models and cells."""
    title, body = inline(path).split("\n", 1)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def set_param(text, name, value, deck):
    """A deck's text with one parameter, set on a line of its own, given a new value."""
    text, count = re.subn(rf"(?m)^\.param {name}=\S+[ \t]*$", f".param {name}={value}", text)
    if count != 1:
        raise MeasureError(f"{deck.name} sets {name} {count} times on a line of its own, not once")
    return text


def startup_deck(header, netlist, controller, deck=STARTUP_DECK, settle=True, tramp_us=None, tsettle_us=None):
    """A start-up deck, with the controller's simulation file at the path given.

    Without settle the run ends where HOLD falls, with the code read there. tramp_us and
    tsettle_us replace the VIN ramp's length and the run's length after reset.
    """
    text = compose(deck, header, netlist)
    text, count = re.subn(r'"\$ROOT/build/rtl/hatchpump_ctrl\.vvp"', f'"{controller}"', text)
    if count != 1:
        raise MeasureError(f"{deck.name} names the controller's simulation file {count} times, not once")
    if not settle:
        text = set_param(text, "settle", 0, deck)
    if tramp_us is not None:
        text = set_param(text, "tramp", f"{tramp_us:g}u", deck)
    if tsettle_us is not None:
        text = set_param(text, "tsettle", f"{tsettle_us:g}u", deck)
    return text


def level_deck(header, netlist, code):
    """The 1 mA deck at one trim code."""
    if not 0 <= code <= 31 or code != int(code):
        raise MeasureError(f"trim code {code} is not a whole number from 0 to 31")
    text = compose(LEVEL_DECK, header, netlist)
    text, count = re.subn(r"(?m)^\.param trim=\d+[ \t]*$", f".param trim={int(code)}", text)
    if count != 1:
        raise MeasureError(f"{LEVEL_DECK.name} sets trim {count} times on a line of its own, not once")
    return text


def phase_usage(text, source, phases=PHASES):
    """Accepted and rejected points, iterations and CPU seconds of each phase of a log.

    The deck prints "phase NAME" and then ngspice's running totals at the end of each phase.
    """
    totals = []
    for name, block in re.findall(r"(?ms)^phase (\w+)\s*$(.*?)(?=^phase |\Z)", text):
        found = {}
        for key, label in USAGE.items():
            match = re.search(rf"(?m)^{label}\s*=\s*(\S+)", block)
            if not match:
                raise MeasureError(f"{source}: phase {name} has no line '{label} = number'")
            found[key] = float(match[1])
        totals.append((name, found))
    if [name for name, _ in totals] != list(phases):
        raise MeasureError(f"{source}: phases {', '.join(name for name, _ in totals) or 'none'}, not {', '.join(phases)}")
    usage, before = {}, dict.fromkeys(USAGE, 0.0)
    for name, found in totals:
        usage[name] = {key: found[key] - before[key] for key in USAGE}
        before = found
    return usage


def main():
    try:
        folder, header, netlist, vlogic = bench_environment("SIGNOFF_VLOGIC")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A mismatch sample is judged only on the 1 mA level at its code, so its start-up ends where
    # HOLD falls; the settling figures come from the nominal runs
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    phases = PHASES[:2] if sample else PHASES
    figures = CODE_FIGURES if sample else STARTUP_FIGURES
    try:
        # Run the start-up up to its settling window's end, or to HOLD's fall
        print("start-up with the controller in d_cosim" + (", up to HOLD's fall" if sample else ""), flush=True)
        log = simulate(startup_deck(header, netlist, link_controller(folder), settle=not sample), folder, "startup")
        text = log.read_text(errors="replace")
        start = parse_figures(text, figures, log)
        usage = phase_usage(text, log, phases)
        code = calibration_code({f"cal_b{bit}": start[f"b{bit}"] for bit in range(5)}, vlogic)
        if not sample:
            seconds, final = settle_time(*read_record(folder / "vout.txt"), start["t0_s"], start["tawake_s"])
            start_bottom = min(start[name] for name in PLATES)

        # Run the converter at 1 mA at the calibrated code
        print(f"converter at 1 mA with trim code {code}", flush=True)
        log = simulate(level_deck(header, netlist, code), folder, "level")
        text = log.read_text(errors="replace")
        level = parse_figures(text, ["vout_1m_v", "vctrl_1m_v", "level_bottom_min_v"], log)
        slope, periods = measure_folder(folder, "level.log", "vout_1m.txt", "clk1_1m.txt")
        usage |= phase_usage(text, log, ["level"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"trim_fault = {int(start['fault_v'] > vlogic / 2)}")
    if not sample:
        print(f"hold_fall_us = {(start['hold_fall_s'] - start['t0_s']) * 1e6:.4f}")
        print(f"settle_us = {seconds * 1e6:.4f}")
        print(f"vout_100u_v = {final:.5f}")
        print(f"vctrl_hold_v = {start['vctrl_hold_v']:.5f}")
        print(f"vout_max_v = {start['vout_max_v']:.5f}")
        print(f"overshoot_mv = {(start['vout_max_v'] - final) * 1e3:.3f}")
        print(f"pvin_peak_ma = {-start['ipvin_peak'] * 1e3:.4f}")
        print(f"startup_bottom_min_v = {start_bottom:.5f}")
    print(f"level_bottom_min_v = {level['level_bottom_min_v']:.5f}")
    if not sample:
        print(f"bottom_min_v = {min(start_bottom, level['level_bottom_min_v']):.5f}")
    print(f"vout_1m_v = {level['vout_1m_v']:.5f}")
    print(f"vctrl_1m_v = {level['vctrl_1m_v']:.5f}")
    print(f"drift_periods = {periods}")
    print(f"vout_1m_drift_mv_per_us = {abs(slope) * 1e-3:.4g}")
    print(f"vout_1m_drift_signed_mv_per_us = {slope * 1e-3:.4g}")
    for name, found in usage.items():
        print(f"{name}_accepted = {found['accept']:.0f}")
        print(f"{name}_rejected = {found['rejected']:.0f}")
        print(f"{name}_cpu_s = {found['trantime']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
