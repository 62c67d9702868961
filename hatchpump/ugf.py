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
# from the first clock edge inside it.
CONVERTER_TAIL = "\n".join([
    ".param iload=20u vctrl0={0.47-0.6*(vdd-2.2)} tmax=1n tsettle=30u tmeas=50u",
    ".control", "run",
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


def simulate(deck, folder, name):
    """Run one deck in batch and return its log; a failed or erroneous run raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", done.stdout + done.stderr):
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
        body = deck_body(ROOT / "benches/amp_ac.sp")
        control = "\n".join([f".param vtarget={loop['vctrl_v']} boost=0", ".control", "op", "ac dec 20 1m 1g",
                             "let mag = abs(v(vctrl)/v(vout))", "meas ac ugf_hz when mag=1 fall=1", ".endc"])
        log = simulate(compose("* Amplifier at the 20 uA VCTRL", header, netlist, body, control), folder, "amplifier")
        ugf = read_figures(log, ["ugf_hz"])["ugf_hz"]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drift_periods = {periods}")
    print(f"vout_drift_mv_per_us = {abs(slope) * 1e-3:.5f}")
    print(f"vout_drift_signed_mv_per_us = {slope * 1e-3:.5f}")
    print(f"fsw_20u_hz = {loop['fsw_hz']:.6g}")
    print(f"ugf_20u_hz = {ugf:.6g}")
    print(f"fsw_over_ugf = {loop['fsw_hz'] / ugf:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
