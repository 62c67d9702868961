"""Switching frequency over amplifier unity-gain frequency at 20 uA."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .drift import measure_folder
from .measure import MeasureError, read_figures

ROOT = Path(__file__).resolve().parent.parent

# The window holds three periods or more at the lowest fsw of the 20 uA plan (80 kHz), counted
# from the first clock edge inside it, and ends on the record's 1.5 ns grid.
# The 20 uA run takes Gear at its own 1.5 ns limit, where the 5 uA deck takes 3 ns: by Gear at
# 2 ns it stopped at tt and by trapezoids at 1.5 ns at ss, and by Gear at 1.5 ns it ran at every
# corner with the figures of trapezoids at 1 ns (design notes, "Light-load runs by Gear"). The
# last .option line sets the method.
CONVERTER_TAIL = "\n".join([
    ".param iload=20u vctrl0={0.47-(vdd-2.2)*(0.675+0.125*(vdd-2.2))} tmax=1.5n tsettle=30u tmeas=49.5u",
    ".option method=gear",
    ".control", "run",
    "wrdata converter_steps.txt v(xdut.CLK1)",
    "linearize v(VOUT) v(xdut.CLK1) v(xdut.VCTRL)",
    "wrdata converter_vout.txt v(VOUT)",
    "wrdata converter_clk1.txt v(xdut.CLK1)",
    "wrdata converter_vctrl.txt v(xdut.VCTRL)",
    "rusage trantime traniter tranpoints accept rejected",
    "quit", ".endc"])


def inline(path):
    """A file's text with its relative .include lines replaced by the files they name."""
    path = Path(path)

    def expand(match):
        name = match[1].strip("'\"")
        return match[0] if Path(name).is_absolute() else inline(path.parent / name)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", expand, path.read_text())


def deck_body(path):
    """A bench deck's netlist without its title, .control block or .end, with its includes read in."""
    text = inline(path).split("\n", 1)[1]
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return re.sub(r"(?im)^\.end\s*$", "", text)


def compose(title, header, netlist, body, tail):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, tail, ".end", ""])


def amplifier_deck(header, netlist, target):
    """The amplifier open loop at VCTRL = target, from its short-circuit gain and output admittance.

    The adaptive bias folds the amplifier's DC transfer, so a sweep of the input jumps over part
    of the VCTRL range at low bias and an operating point found with VCTRL free can land on
    another branch. VCTRL is held by a source instead, the input that nulls the source's
    current is found by a DC sweep, and the open-loop gain is the ratio of the source's current
    with the input driven to its current with VCTRL driven.
    """
    lines = [
        "* Amplifier at the 20 uA VCTRL",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Supplies and reference",
        "VAVIN AVIN 0 {vdd}",
        "VREFS REFS 0 {vref}",
        "RREF REFS VREF 10k",
        "",
        "* Controls through the shifter output resistance, AWAKE low, trim code 10000",
        "RBOOST BOOST_H 0 10k",
        "RCAL CAL_H 0 10k",
        "RSOFT SOFT_H 0 10k",
        "RT4 AVIN T4_H 10k",
        "RT3 T3_H 0 10k",
        "RT2 T2_H 0 10k",
        "RT1 T1_H 0 10k",
        "RT0 T0_H 0 10k",
        "",
        "* Input about VREF, VCTRL held, and the gate loads on VCTRL",
        "VIN IN REFS dc 0 ac 1",
        "RIN IN VOUT 1k",
        f"VHOLD VCTRL 0 dc {target:.6g} ac 0",
        "XLOAD VCTRL 0 cparasitic c=0.3p",
        "",
        "XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp",
        "XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac",
        "",
        ".control",
        "* Find the input that nulls the output current, coarse then fine",
        "dc VIN -30m 30m 0.1m",
        "meas dc coarse when i(VHOLD)=0 cross=1",
        "let low = coarse - 0.3m",
        "let high = coarse + 0.3m",
        "dc VIN $&low $&high 2u",
        "meas dc fine when i(VHOLD)=0 cross=1",
        "let fine_mv = fine*1000",
        "set fine_v = \"$&fine\"",
        "set fine_mv = \"$&fine_mv\"",
        "alter VIN dc = $fine_v",
        "",
        "* Check the operating point",
        "op",
        "let op_vctrl_v = v(vctrl)",
        "let op_current_na = abs(i(VHOLD))*1e9",
        "let op_supply_ua = -i(VAVIN)*1e6",
        "print op_vctrl_v op_current_na op_supply_ua",
        "echo op_input_mv = $fine_mv",
        "",
        "* Drive the input, then VCTRL",
        "ac dec 20 1m 1g",
        "let drive_in = i(VHOLD)",
        "set input_plot = $curplot",
        "alter VIN acmag = 0",
        "alter VHOLD acmag = 1",
        "ac dec 20 1m 1g",
        "let mag = abs({$input_plot}.drive_in/i(VHOLD))",
        "meas ac ugf_hz when mag=1 fall=1",
        "let dc_gain_db = db(mag[0])",
        "print dc_gain_db",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(deck, folder, name):
    """Run one deck in batch and return its log; a failed or erroneous run raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"

    # Write the log as the run goes, so a run stopped at the bench limit leaves its record
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", text):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    return log


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"error: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 1
    try:
        # Run the converter at 20 uA
        print("converter at 20 uA", flush=True)
        body = deck_body(ROOT / "benches/light_load.sp")
        log = simulate(compose("* Converter at 20 uA", header, netlist, body, CONVERTER_TAIL), folder, "converter")
        loop = read_figures(log, ["fsw_hz", "vctrl_v"])
        slope, periods = measure_folder(folder, "converter.log", "converter_vout.txt", "converter_clk1.txt")

        # Open the amplifier at that VCTRL, AWAKE low
        print(f"amplifier open loop at VCTRL = {loop['vctrl_v']:.4f} V", flush=True)
        log = simulate(amplifier_deck(header, netlist, loop["vctrl_v"]), folder, "amplifier")
        amplifier = read_figures(log, ["ugf_hz", "op_vctrl_v", "op_current_na", "op_input_mv"])
        ugf = amplifier["ugf_hz"]
        error_mv = abs(amplifier["op_vctrl_v"] - loop["vctrl_v"]) * 1e3
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drift_periods = {periods}")
    print(f"vout_drift_mv_per_us = {abs(slope) * 1e-3:.4g}")
    print(f"vout_drift_signed_mv_per_us = {slope * 1e-3:.4g}")
    print(f"op_error_mv = {error_mv:.4f}")
    print(f"op_current_na = {amplifier['op_current_na']:.4g}")
    print(f"fsw_20u_hz = {loop['fsw_hz']:.6g}")
    print(f"ugf_20u_hz = {ugf:.6g}")
    print(f"fsw_over_ugf = {loop['fsw_hz'] / ugf:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
