"""Trim code of the calibration search against the best code at the RUN bias."""

import os
import sys
from pathlib import Path

from .measure import MeasureError, parse_figures, read_record
from .ugf import ROOT, simulate

VVP = ROOT / "build/rtl/hatchpump_ctrl.vvp"
CODES = range(32)
# A code moves the offset by about 1.1 mV, so the best code lies within 0.6 mV of zero and a
# sweep of +/-10 mV finds it; codes whose offset lies outside the sweep have none
SWEEP_MV = 10
# The crossing is interpolated on a current close to linear within a step, so 0.5 mV steps find
# every code's offset within 0.0004 mV of 0.25 mV steps, in half the DC points
STEP_MV = 0.5
SWEEP_STEPS = round(2 * SWEEP_MV / STEP_MV)


# Controller timing at the 8 MHz bench clock, as in the parameters of hatchpump_ctrl
CLOCK_PERIOD = 125e-9
WAIT_CYCLES = 40
PRECHARGE_CYCLES = 3
STEP_CYCLES = (6, 6, 7, 7, 7)

# Latch of the last bit, counted from the first clock edge after reset
SEARCH_END_CYCLES = 1 + WAIT_CYCLES + sum(STEP_CYCLES)


def bench_environment(*numbers):
    """The run folder, header and netlist that signoff gives a command bench, then the named numbers.

    A missing setting, or a missing simulation file of the controller, raises.
    """
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        values = [float(os.environ[name]) for name in numbers]
    except (KeyError, ValueError) as missing:
        raise MeasureError(f"{missing} is not set as expected; run this as a signoff command bench") from None
    if not VVP.is_file():
        raise MeasureError(f"{VVP} is missing; run make rtl")
    return (Path(folder), header, netlist, *values)


def link_controller(folder):
    """Link the controller into the run folder and return the link's name.

    ngspice lowers the case of a path in sim_args, so the deck names a link beside it.
    """
    link = Path(folder) / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    return "./ctrl.vvp"


def run_vctrl(vdd):
    """VCTRL at 1 mA, the same level that the converter bench starts from."""
    return 0.688 - (vdd - 2.2) * (0.7235 - 0.2825 * (vdd - 2.2))


def cal_vctrl(vdd):
    """VCTRL 50 mV above the floor, where BOOST alone sets the bias as in calibration.

    Below the floor the floor's follower feeds the holding source and no code crosses zero.
    """
    return 0.42 - 0.585 * (vdd - 2.2)


def deck(header, netlist, vdd, vlogic, vref, part, controller="./ctrl.vvp"):
    """One of the trim check's two decks: "search" runs the calibration with the controller in
    d_cosim, and "codes" searches every code in DC with static drivers and no co-simulation.

    Both decks hold the same subcircuit instances in the same order, so that one seed draws the
    same mismatch in both. The controller and its bridges draw nothing. The search deck names
    the controller's simulation file by the path given, relative to the run folder.
    """
    search = part == "search"
    ramp = 2e-6
    release = ramp * 2.0 / vdd
    search_end = release + SEARCH_END_CYCLES * CLOCK_PERIOD
    end = search_end + 2 * CLOCK_PERIOD
    vctrl = run_vctrl(vdd)
    lines = [
        "* Trim check",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Supplies and reference, ramped in the transient and fixed in DC",
        f"VAIN AVIN 0 dc {vdd} pwl(0 0 {ramp} {vdd})",
        f"VDDL VDDL 0 dc {vlogic} pwl(0 0 {ramp} {vlogic})",
        f"VREFS REFS 0 dc {vref} pwl(0 0 {ramp} {vref})",
        "RREF REFS VREF 10k",
        "XWR VREF 0 cparasitic c=20f",
        "",
        "* Output node, swept about VREF in DC through the tank's wiring",
        "* Even codes sweep up and odd codes down, so that every DC point starts from its neighbour.",
        "* A sweep from its low end after each code's high end stopped with \"timestep too small\".",
        f"VX X 0 dc {SWEEP_STEPS // 2}",
        f"BSW SWP REFS v=(1-2*(v(CODE)-2*floor((v(CODE)+0.25)/2)))*({STEP_MV}m*v(X)-{SWEEP_MV}m)",
        "RSW SWP VOUT 1k",
        "",
        "* Clock, reset and AWAKE through their drivers",
        f"VCK CKS 0 pulse(0 {vlogic} 20n 1n 1n 61.5n 125n)",
        f"VRST RSTS 0 pwl(0 0 {release} 0 {release + 1e-9} {vlogic})",
        "RCK CKS CK 1k",
        "RRST RSTS RSTN 1k",
        "RAW AW 0 1k",
        "CCK CK 0 5f",
        "CRST RSTN 0 5f",
        "",
    ]
    if search:
        lines += [
        "* Controller in Icarus",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{controller}"]',
        "* Read each input at one threshold, since Verilog takes 0 to X and X to 1 as two edges",
        f".model tolog adc_bridge in_low={0.5 * vlogic} in_high={0.5 * vlogic} rise_delay=50p fall_delay=50p",
        f".model toana dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n",
        "ABRIN [CK RSTN AW SENSEB] [DCK DRSTN DAW DSENSE] tolog",
        "CSENSE SENSE 0 5f",
        "RSENSE SENSE SENSEB 1",
        "ACTRL [DCK DRSTN DAW DSENSE] [DT4 DT3 DT2 DT1 DT0 DHOLD DCAL DBOOST DSOFT DPRE DREADY DFAULT] ctrl",
        "ABROUT [DT4 DT3 DT2 DT1 DT0 DHOLD DCAL DBOOST DSOFT DPRE DREADY DFAULT] "
        "[LT4 LT3 LT2 LT1 LT0 LHOLD LCAL LBOOST LSOFT LPRE READY FAULT] toana",
        "CREADY READY 0 5f",
        "CFAULT FAULT 0 5f",
        "RLHOLD LHOLD HOLD 200",
        ]
    else:
        lines += [
            "* Sense loaded as in the search, and HOLD low as in RUN",
            "CSENSE SENSE 0 5f",
            "VLHOLD HOLD 0 dc 0",
        ]
    # Each net has a driver from the controller in the search and a static driver in the DC deck
    static = "1e12" if search else "200"
    lines += ["", "* Logic nets from the controller or from static drivers"]
    for net, logic in (("TRIM4", "LT4"), ("TRIM3", "LT3"), ("TRIM2", "LT2"), ("TRIM1", "LT1"), ("TRIM0", "LT0"),
                       ("CAL", "LCAL"), ("BOOST", "LBOOST"), ("SOFT", "LSOFT"), ("PRE", "LPRE")):
        if search:
            lines += [f"RL{net} {logic} {net} 200"]
        lines += [f"RS{net} S{net} {net} {static}"]
        if not net.startswith("TRIM"):
            lines.append(f"VS{net} S{net} 0 dc 0")
    lines += [
        "",
        "* Static trim drivers, decoding one code source so that one nested DC sweep covers every code",
        "VCODE CODE 0 dc 0",
    ]
    for bit in range(5):
        lines.append(f"BSTRIM{bit} STRIM{bit} 0 v={vlogic}*(floor((v(CODE)+0.25)/{2 ** bit})"
                     f"-2*floor((v(CODE)+0.25)/{2 ** (bit + 1)}))")
    lines += [
        "",
        "* Shift the controls to VIN",
        "XST4 AVIN VDDL 0 TRIM4 T4_H bit_shifter",
        "XST3 AVIN VDDL 0 TRIM3 T3_H bit_shifter",
        "XST2 AVIN VDDL 0 TRIM2 T2_H bit_shifter",
        "XST1 AVIN VDDL 0 TRIM1 T1_H bit_shifter",
        "XST0 AVIN VDDL 0 TRIM0 T0_H bit_shifter",
        "XSCAL AVIN VDDL 0 CAL CAL_H bit_shifter",
        "XSBOOST AVIN VDDL 0 BOOST BOOST_H bit_shifter",
        "XSSOFT AVIN VDDL 0 SOFT SOFT_H bit_shifter",
        "XSPRE AVIN VDDL 0 PRE PRE_H bit_shifter",
        "XSHOLD AVIN VDDL 0 HOLD HOLD_H bit_shifter",
        "",
        "* Amplifier, trim and sense",
        "XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp",
        "XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac",
        "XSENSE VDDL 0 VCTRL HOLD_H PRE_H SENSE sense_shifter",
        "",
        "* Loads on VCTRL and CAL_H from the stopped ring and both clock shifters",
        "* Estimated as the junctions of their three cut switches and the CAL inverters' gates.",
        "XWV VCTRL 0 cparasitic c=26f",
        "XWCAL CAL_H 0 cparasitic c=40f",
        "",
        "* VCTRL held at its 1 mA level in DC only",
        f"VHOLD VH 0 dc {vctrl}",
        f"RHOLD VH VCTRL {1e12 if search else 1}",
        "",
        ".option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11",
        ".control",
    ]
    if not search:
        lines.append("* Search all codes in DC at the RUN bias, then with BOOST high and the adaptive device off")
        for name, boost, held in (("code", 0, vctrl), ("boost", vlogic, cal_vctrl(vdd))):
            lines += [f"alter VSBOOST dc = {boost}", f"alter VHOLD dc = {held}",
                      f"dc VX 0 {SWEEP_STEPS} 1 VCODE 0 {len(CODES) - 1} 1",
                      f"wrdata {name}.txt i(VHOLD)"]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        "* Run the calibration search",
        f"tran 1n {end:.6g}",
        "rusage trantime traniter tranpoints",
        "wrdata search.txt v(VCTRL) v(SENSE) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(PRE) v(CAL)",
    ]
    for bit in range(5):
        lines.append(f"meas tran cal_b{bit} find v(TRIM{bit}) at={search_end + CLOCK_PERIOD:.6g}")
    lines += [
        f"meas tran cal_fault find v(FAULT) at={end - 1e-9:.6g}",
        f"meas tran trip_v find v(VCTRL) when v(PRE)={vlogic / 2} fall=1",
    ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(sweep, current):
    """The sweep value at which the current first changes sign, by linear interpolation."""
    for (x1, y1), (x2, y2) in zip(zip(sweep, current), zip(sweep[1:], current[1:])):
        if y1 == 0:
            return x1
        if (y1 < 0) != (y2 < 0) and y2 != 0:
            return x1 + y1 * (x2 - x1) / (y1 - y2)
        if y2 == 0:
            return x2
    return None


def read_pairs(path, columns):
    """The (first, second) number pairs of a two-column record; columns names them in errors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            first, second = (float(word) for word in line.split())
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected '{columns}', got {line.strip()!r}") from None
        pairs.append((first, second))
    return pairs


def read_sweeps(path):
    """The inner sweeps of a nested DC record, split where the swept value starts again."""
    sweeps = []
    for value, current in read_pairs(path, "sweep current"):
        if not sweeps or value <= sweeps[-1][0][-1]:
            sweeps.append(([], []))
        sweeps[-1][0].append(value)
        sweeps[-1][1].append(current)
    return sweeps


def sweep_volts(code, steps):
    """The output's offset from VREF at each step of a code's sweep, up for even codes and down for odd."""
    sign = -1 if code % 2 else 1
    return [sign * (step * STEP_MV - SWEEP_MV) * 1e-3 for step in steps]


def offsets(folder, name="code"):
    """Input-referred offset of every code in volts, None where the sweep finds none."""
    sweeps = read_sweeps(Path(folder) / f"{name}.txt")
    if len(sweeps) != len(CODES):
        raise MeasureError(f"{name}.txt holds {len(sweeps)} sweeps, not {len(CODES)}")
    found = {}
    for code in CODES:
        steps, current = sweeps[code]
        if round(steps[0]) != 0 or round(steps[-1]) != SWEEP_STEPS:
            raise MeasureError(f"{name}.txt: the sweep of code {code} runs from step {steps[0]:g} to {steps[-1]:g}")
        volts = sweep_volts(code, steps)
        if code % 2:
            volts, current = volts[::-1], current[::-1]
        found[code] = crossing(volts, current)
    if all(value is None for value in found.values()):
        raise MeasureError(f"no code crosses zero within +/-{SWEEP_MV} mV")
    return found


def best_code(found):
    """The code of the smallest offset magnitude, the lower code on a tie."""
    candidates = [(abs(value), code) for code, value in found.items() if value is not None]
    return min(candidates)[1]


def calibration_code(figures, vlogic):
    """The code that the controller latched, from its five trim nets."""
    code = 0
    for bit in range(5):
        level = figures[f"cal_b{bit}"]
        if 0.2 * vlogic < level < 0.8 * vlogic:
            raise MeasureError(f"trim bit {bit} sits at {level:.3f} V, neither low nor high")
        code |= (level > vlogic / 2) << bit
    return code


def main():
    try:
        folder, header, netlist, vdd, vlogic, vref = bench_environment("SIGNOFF_VDD", "SIGNOFF_VLOGIC", "SIGNOFF_VREF")

        # Run the search with the controller in d_cosim
        # The DC sweeps run in a second ngspice without the co-simulation: in one process each
        # analysis after the transient started Icarus again, and some runs then never exited.
        print("calibration search with the controller in d_cosim", flush=True)
        log = simulate(deck(header, netlist, vdd, vlogic, vref, "search", link_controller(folder)), folder, "trim")
        text = log.read_text(errors="replace")
        print("all 32 codes in DC at the RUN bias and with BOOST high", flush=True)
        simulate(deck(header, netlist, vdd, vlogic, vref, "codes"), folder, "codes")
        figures = parse_figures(text, [f"cal_b{bit}" for bit in range(5)] + ["cal_fault"], log)
        calibrated = calibration_code(figures, vlogic)
        found = offsets(folder)
        best = best_code(found)
        boosted = best_code(offsets(folder, "boost"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    at_calibrated = found[calibrated]
    print(f"cal_code = {calibrated}")
    print(f"best_code = {best}")
    print(f"boost_best_code = {boosted}")
    print(f"trim_fault = {int(figures['cal_fault'] > vlogic / 2)}")
    print(f"best_offset_mv = {found[best] * 1e3:.4f}")
    if at_calibrated is None:
        print(f"note: code {calibrated} has no offset within +/-{SWEEP_MV} mV at the RUN bias", file=sys.stderr)
    else:
        print(f"cal_offset_mv = {at_calibrated * 1e3:.4f}")
    print(f"trim_error_codes = {abs(calibrated - best)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
