"""Fit of the real-number model from block runs, and its figures."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .measure import MeasureError, parse_figures
from .ugf import ROOT, simulate

MODEL = ROOT / "model/hatchpump_model.sv"
FIGURES = ROOT / "model/model_figures.sv"

# Stage clock frequencies; they span the 5 uA to 1 mA range of every corner
STAGE_FSW = (0.5e6, 2e6, 6e6, 12e6, 24e6)
STAGE_CYCLES = 24
STAGE_WINDOW = 8

# VCO points between the 5 uA and 1 mA levels of VCTRL
VCO_POINTS = 7
VCO_PERIODS = 3

# Fit quality beyond which the fit is taken as failed
STAGE_RMS = 0.05
VCO_RMS = 0.15
GM_RMS = 0.2

TRIP_SWEEP_STEP = 2e-3

# Block runs side by side, each in an ngspice of its own on one thread: the ring's walk down
# VCTRL takes longest, and the amplifier, the ceiling and the five stage runs fill three more
CHARACTERISERS = 4


class FitError(MeasureError):
    """A fit that does not describe its points."""


def vctrl_5u(vdd):
    """VCTRL at 5 uA, as the light-load bench starts it."""
    return 0.42 - (vdd - 2.2) * (0.71 + 0.19 * (vdd - 2.2))


def vctrl_1m(vdd):
    """VCTRL at 1 mA, as the converter bench starts it."""
    return 0.688 - (vdd - 2.2) * (0.7235 - 0.2825 * (vdd - 2.2))


def title_deck(title, header, netlist, lines):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', "", *lines, ".end", ""])


# Stage deck

def stage_deck(header, netlist, vdd, vref, fsw):
    period = 1 / fsw
    stop = STAGE_CYCLES * period
    start = (STAGE_CYCLES - STAGE_WINDOW) * period
    edge = (STAGE_CYCLES - 2) * period + period / 4 - 0.2e-9
    fall = (STAGE_CYCLES - 2) * period + 3 * period / 4 - 0.2e-9
    half = vdd / 2
    lines = [
        "* Supplies, output held at VREF",
        f"VPIN PVIN 0 {vdd}",
        f"VDRV PDRV 0 {vdd}",
        f"VOUTS VOUT 0 {vref}",
        "",
        "* Clock through the shifter's resistance",
        f"VCK CKS 0 pulse(0 {vdd} {period / 4:.6g} 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})",
        "RCK CKS CLK 500",
        "VHOLD HOLD_H 0 0",
        "",
        "XDRV PDRV 0 CLK HOLD_H G1A G2A G3A G4A G1B G2B G3B G4B phase_driver",
        "XCELL PVIN VOUT 0 G1A G2A G3A G4A G1B G2B G3B G4B power_cell",
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"tran {period / 400:.6g} {stop:.6g}",
        "",
        "* Dead times of half A in one late period",
        f"meas tran t_g4a_off when v(G4A)={half} fall=1 td={edge:.6g}",
        f"meas tran t_g3a_on when v(G3A)={half} rise=1 td={edge:.6g}",
        f"meas tran t_g2a_off when v(G2A)={half} fall=1 td={edge:.6g}",
        f"meas tran t_g1a_on when v(G1A)={half} fall=1 td={edge:.6g}",
        f"meas tran t_g3a_off when v(G3A)={half} fall=1 td={fall:.6g}",
        f"meas tran t_g1a_off when v(G1A)={half} rise=1 td={fall:.6g}",
        f"meas tran t_g4a_on when v(G4A)={half} rise=1 td={fall:.6g}",
        "let dead_ns = (t_g3a_on - t_g4a_off + t_g1a_on - t_g2a_off + t_g4a_on - t_g3a_off + t_g4a_on - t_g1a_off) / 4 * 1e9",
        "",
        "* Currents over whole periods",
        f"meas tran iout avg i(VOUTS) from={start:.6g} to={stop:.6g}",
        f"meas tran ipin avg i(VPIN) from={start:.6g} to={stop:.6g}",
        f"meas tran idrv avg i(VDRV) from={start:.6g} to={stop:.6g}",
        "let iout_a = iout",
        "let ipin_a = -ipin",
        "let idrv_a = -idrv",
        "print dead_ns iout_a ipin_a idrv_a",
        "rusage trantime",
        "quit",
        ".endc",
    ]
    return title_deck(f"* Power cell and phase driver at {fsw / 1e6:g} MHz", header, netlist, lines)


def run_stage_point(header, netlist, folder, vdd, vref, fsw):
    print(f"stage at {fsw / 1e6:g} MHz, VOUT held at {vref} V", flush=True)
    name = f"stage_{fsw / 1e6:g}mhz".replace(".", "p")
    log = simulate(stage_deck(header, netlist, vdd, vref, fsw), folder, name)
    figures = parse_figures(log.read_text(errors="replace"), ["dead_ns", "iout_a", "ipin_a", "idrv_a"], log)
    if figures["iout_a"] <= 0:
        raise MeasureError(f"{name}: the stage delivers {figures['iout_a']:.3g} A into the held output")
    return fsw, figures


def r_out(fsw, c_fly, tau, t_dead):
    t_on = 1 / (2 * fsw) - t_dead
    return 1 / (4 * c_fly * fsw * numpy.tanh(t_on / (2 * tau)))


def fit_stage(points, vdd, vref):
    """C, tau, dead time and charges per cycle of one power cell with its driver."""
    fsw = numpy.array([point[0] for point in points])
    iout = numpy.array([point[1]["iout_a"] for point in points])
    ipin = numpy.array([point[1]["ipin_a"] for point in points])
    idrv = numpy.array([point[1]["idrv_a"] for point in points])
    t_dead = float(numpy.mean([point[1]["dead_ns"] for point in points])) * 1e-9
    if not 0 < t_dead < 5e-9:
        raise FitError(f"stage: mean dead time {t_dead * 1e9:.3g} ns is out of range")
    measured = (vdd / 2 - vref) / iout

    # Search tau on a grid, with C solved in closed form for each tau
    best = None
    for tau in numpy.geomspace(0.2e-9, 100e-9, 600):
        shape = numpy.tanh((1 / (2 * fsw) - t_dead) / (2 * tau))
        if numpy.any(shape <= 0):
            continue
        inverse = 4 * fsw * shape * measured
        c_fly = float(numpy.exp(-numpy.mean(numpy.log(inverse))))
        error = numpy.log(r_out(fsw, c_fly, tau, t_dead) / measured)
        rms = float(numpy.sqrt(numpy.mean(error ** 2)))
        if best is None or rms < best[0]:
            best = (rms, c_fly, float(tau))
    rms, c_fly, tau = best
    if rms > STAGE_RMS:
        raise FitError(f"stage: R_out fit misses its points by {100 * rms:.1f}% rms")
    q_drive = float(numpy.mean(idrv / fsw))
    q_bottom = float(numpy.mean((ipin - iout / 2) / fsw))
    return {"c_cell": c_fly, "tau": tau, "t_dead": t_dead, "q_drive_cell": q_drive,
            "q_bottom_cell": q_bottom, "stage_rms": rms}


# VCO deck

RING_NODES = ("N1", "N2", "N3", "CLK1R", "N5", "N6", "N7", "N8", "N9", "N10", "N11", "CLK2R", "N13", "N14", "N15")


def vco_deck(header, netlist, vdd, control, stop, limit=None, drive=100, start=0.0):
    """The ring and its shifters at one VCTRL source, measured over the periods after start."""
    wavefront = " ".join(f"v({node if node.startswith('CLK') else 'xvco.' + node})={vdd if index % 2 == 0 else 0}"
                         for index, node in enumerate(RING_NODES))
    half = vdd / 2
    lines = [
        "* Supplies, VCTRL held through a share of C_c",
        "* A source straight on VCTRL stopped the runs with a step too small at the ring's gate node.",
        f"VAVIN AVIN 0 {vdd}",
        f"VPD PDRV 0 {vdd}",
        f"VCTL VCS 0 {control}",
        f"RCTL VCS VCTRL {drive:g}",
        "XCCT VCTRL 0 cparasitic c=10p",
        "VCAL CAL_H 0 0",
        "",
        "XVCO AVIN 0 VCTRL CAL_H CLK1R CLK2R ring_vco",
        "XCS1 AVIN 0 VCTRL CAL_H CLK1R CLK1 clock_shifter",
        "XCS2 AVIN 0 VCTRL CAL_H CLK2R CLK2 clock_shifter",
        "",
        "* Clock wiring and the phase drivers' input inverters",
        "XWC1 CLK1 0 cparasitic c=20f",
        "XWC2 CLK2 0 cparasitic c=20f",
        "XL1 CLK1 LD1 PDRV 0 0 pd_inv wn=0.6u wp=1.2u",
        "XL2 CLK2 LD2 PDRV 0 0 pd_inv wn=0.6u wp=1.2u",
        "",
        "* Start the ring with one wavefront",
        f".ic {wavefront}",
        "",
        "* Integrate by trapezoids with trtol = 1, as the light-load bench does, since the default",
        "* options stopped at the ring's gate node or at VCTRL with a step too small.",
        ".option method=trap reltol=1e-4 vntol=1e-5 abstol=1e-11 rshunt=1e12 trtol=1",
        ".control",
        "set num_threads=1",
        f"tran {stop / 4000:.6g} {stop:.6g}" + (f" 0 {limit:.6g}" if limit else ""),
        f"meas tran t_first when v(CLK1)={half} rise=2 td={start:.6g}",
        f"meas tran t_last when v(CLK1)={half} rise={2 + VCO_PERIODS} td={start:.6g}",
        "meas tran iavin avg i(VAVIN) from=$&t_first to=$&t_last",
        "meas tran vctrl_v avg v(VCTRL) from=$&t_first to=$&t_last",
        f"let fsw_hz = {VCO_PERIODS} / (t_last - t_first)",
        "let iavin_a = -iavin",
        "print fsw_hz iavin_a vctrl_v",
        "rusage trantime",
        "quit",
        ".endc",
    ]
    return title_deck(f"* Ring VCO and clock shifters at VCTRL = {control:.4f} V", header, netlist, lines)


def run_vco(header, netlist, folder, vdd):
    low = vctrl_5u(vdd) - 0.02
    high = vctrl_1m(vdd) + 0.12
    points = []

    # Walk down from the top, each run long enough for the periods at a steeper slope than the last
    stop = 1.5e-6
    slope = 30.0
    step = (high - low) / (VCO_POINTS - 1)
    for index, control in enumerate(numpy.linspace(high, low, VCO_POINTS)):
        control = float(control)
        print(f"ring and shifters at VCTRL = {control:.4f} V for {stop * 1e6:.4g} us", flush=True)
        # Rerun a stopped run with the step held short, then 5 mV higher
        # The runs at the low end of VCTRL stop now and then with a step too small, at an edge
        # (at VCTRL or the ring's gate node) or in the first step from the wavefront. A shorter
        # step carries the first kind through, and a slightly different level the second.
        attempts = ((control, None), (control, stop / 20000), (control + 0.005, None), (control + 0.005, stop / 20000))
        for attempt, (level, limit) in enumerate(attempts):
            try:
                log = simulate(vco_deck(header, netlist, vdd, level, stop, limit), folder,
                               f"vco_{index}" + (f"_retry{attempt}" if attempt else ""))
                break
            except MeasureError as error:
                if attempt == len(attempts) - 1:
                    raise
                print(f"{error}; run again", flush=True)
        control = level
        figures = parse_figures(log.read_text(errors="replace"), ["fsw_hz", "iavin_a"], log)
        if not figures["fsw_hz"] > 0:
            raise MeasureError(f"vco_{index}: no clock at VCTRL = {control:.4f} V")
        points.append((control, figures["fsw_hz"], figures["iavin_a"]))
        if len(points) > 1:
            slope = max(slope, 1.3 * math.log(points[-2][1] / points[-1][1]) / step)
        stop = (VCO_PERIODS + 2) / (figures["fsw_hz"] * math.exp(-slope * step))
    return points


def run_ceiling(header, netlist, folder, vdd):
    """VCTRL and fsw where the ring's ceiling holds VCTRL against a pull-up to the supply.

    The pull-up through 10 kohm draws more than the amplifier's boost, so the run reads the
    top of VCTRL's range. The ceiling settles within about a microsecond, so the periods are
    taken after that.
    """
    print(f"ring and shifters against a pull-up to {vdd:.4g} V through 10 kohm", flush=True)
    log = simulate(vco_deck(header, netlist, vdd, vdd, 2.5e-6, drive=10e3, start=1.5e-6), folder, "vco_ceiling")
    figures = parse_figures(log.read_text(errors="replace"), ["fsw_hz", "vctrl_v"], log)
    if not figures["fsw_hz"] > 0:
        raise MeasureError("vco_ceiling: no clock against the pull-up")
    return {"v_ceiling": figures["vctrl_v"], "f_ceiling": figures["fsw_hz"]}


def ekv(control, scale, vth, slope):
    x = (numpy.asarray(control) - vth) / (2 * slope)
    return scale * numpy.log1p(numpy.exp(x)) ** 2


def fit_vco(points):
    """Frequency against VCTRL in the weak-to-moderate form, and charge per cycle."""
    control = numpy.array([point[0] for point in points])
    fsw = numpy.array([point[1] for point in points])
    current = numpy.array([point[2] for point in points])
    best = None
    for slope in numpy.linspace(0.015, 0.09, 151):
        for vth in numpy.linspace(control.min() - 0.2, control.max() + 0.4, 241):
            shape = numpy.log(ekv(control, 1.0, vth, slope))
            scale = float(numpy.exp(numpy.mean(numpy.log(fsw) - shape)))
            rms = float(numpy.sqrt(numpy.mean((numpy.log(fsw) - shape - math.log(scale)) ** 2)))
            if best is None or rms < best[0]:
                best = (rms, scale, float(vth), float(slope))
    rms, scale, vth, slope = best
    if rms > VCO_RMS:
        raise FitError(f"vco: frequency fit misses its points by {100 * rms:.1f}% rms")

    # Charge per cycle and static current by least squares on the relative error
    # The currents span three decades, so a plain fit would leave the light-load points to chance.
    matrix = numpy.vstack([fsw / current, 1 / current]).T
    (q_vco, static), *_ = numpy.linalg.lstsq(matrix, numpy.ones_like(current), rcond=None)
    return {"vco_scale": scale, "vco_vth": vth, "vco_slope": slope, "q_vco": float(q_vco),
            "i_vco_static": max(float(static), 0.0), "vco_rms": rms}


# Amplifier deck

def amplifier_deck(header, netlist, vdd, vref, target, boost, large_signal):
    boost_line = "RBOOST AVIN BOOST_H 10k" if boost else "RBOOST BOOST_H 0 10k"
    lines = [
        "* Supplies and reference",
        f"VAVIN AVIN 0 {vdd}",
        f"VREFS REFS 0 {vref}",
        "RREF REFS VREF 10k",
        "",
        "* Controls through the shifter output resistance, trim code 10000",
        boost_line,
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
        f".nodeset v(VCTRL)={target:.6g}",
        ".control",
        "set num_threads=1",
        "",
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
        "* Take the operating point",
        "op",
        "let op_vctrl_v = v(vctrl)",
        "let supply_a = -i(VAVIN)",
        "print op_vctrl_v supply_a",
        "echo null_mv = $fine_mv",
        "",
        "* Drive the input, then VCTRL",
        "ac dec 10 1 100meg",
        "let drive_in = i(VHOLD)",
        "set input_plot = $curplot",
        "wrdata gm.txt drive_in",
        "alter VIN acmag = 0",
        "alter VHOLD acmag = 1",
        "ac dec 10 1 100meg",
        "wrdata admittance.txt i(VHOLD)",
    ]
    if large_signal:
        lines += [
            "",
            "* Sweep the error wide with VCTRL held, for the band and the boost",
            "alter VHOLD acmag = 0",
            "dc VIN -0.2 0.2 1m",
            "wrdata large.txt i(VHOLD)",
        ]
    lines += ["quit", ".endc"]
    return title_deck(f"* Amplifier at VCTRL = {target:.4f} V, BOOST {'high' if boost else 'low'}",
                      header, netlist, lines)


def floor_deck(header, netlist, vdd, vref):
    lines = [
        f"VAVIN AVIN 0 {vdd}",
        f"VREFS REFS 0 {vref}",
        "RREF REFS VREF 10k",
        "RBOOST BOOST_H 0 10k",
        "RCAL CAL_H 0 10k",
        "RSOFT SOFT_H 0 10k",
        "RT4 AVIN T4_H 10k",
        "RT3 T3_H 0 10k",
        "RT2 T2_H 0 10k",
        "RT1 T1_H 0 10k",
        "RT0 T0_H 0 10k",
        "RIN REFS VOUT 1k",
        "VHOLD VCTRL 0 dc 0.5",
        "XAMP AVIN 0 VOUT VREF VCTRL BOOST_H CAL_H SOFT_H TRIMP TRIMN IREF_TRIM error_amp",
        "XDAC AVIN 0 IREF_TRIM TRIMP TRIMN T0_H T1_H T2_H T3_H T4_H trim_dac",
        ".control",
        "set num_threads=1",
        "* Find the floor, where it sources 1 uA into the held output",
        "dc VHOLD 0.05 0.9 2m",
        "meas dc floor_v when i(VHOLD)=1e-6 cross=last",
        "print floor_v",
        "quit",
        ".endc",
    ]
    return title_deck("* Amplifier VCTRL floor", header, netlist, lines)


def read_complex(path):
    """Frequency and complex value of each row of a wrdata record of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != 3:
            raise MeasureError(f"{path}:{number}: expected frequency, real and imaginary parts, got {len(values)} columns")
        rows.append((values[0], complex(values[1], values[2])))
    if len(rows) < 10:
        raise MeasureError(f"{path}: fewer than ten points")
    return numpy.array([row[0] for row in rows]), numpy.array([row[1] for row in rows])


def read_real_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    data = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            first, second = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        data.append((first, second))
    if len(data) < 10:
        raise MeasureError(f"{path}: fewer than ten points")
    return numpy.array(data).T


def small_signal(folder, name):
    """gm, output conductance, C_c and R_z from the two AC records of one amplifier run."""
    freq, drive = read_complex(Path(folder) / f"{name}_gm.txt")
    freq_y, held = read_complex(Path(folder) / f"{name}_admittance.txt")

    # The holding source's current flows out of VCTRL, so the admittance is its negative
    admittance = -held
    gm = abs(drive[0])
    g_out = admittance[0].real
    omega = 2 * math.pi * freq_y
    cap = float(numpy.median((admittance.imag / omega)[:5]))

    # R_z from the series branch about the zero, after the load's 0.3 pF is taken off
    branch = 1 / (admittance - g_out - 1j * omega * 0.3e-12)
    rz_guess = float(numpy.max(branch.real))
    near = numpy.abs(omega * rz_guess * cap - 1) < 0.7
    if not numpy.any(near):
        raise FitError(f"{name}: no AC point near the zero")
    rz = float(numpy.median(branch.real[near]))
    if not (gm > 0 and cap > 0 and rz > 0):
        raise FitError(f"{name}: gm {gm:.3g} S, C_c {cap:.3g} F, R_z {rz:.3g} ohm")
    return {"gm": gm, "g_out": g_out, "c_c": cap, "rz": rz}


def run_amplifier(header, netlist, folder, vdd, vref):
    print("amplifier floor", flush=True)
    log = simulate(floor_deck(header, netlist, vdd, vref), folder, "amp_floor")
    v_floor = parse_figures(log.read_text(errors="replace"), ["floor_v"], log)["floor_v"]
    targets = numpy.linspace(v_floor + 0.03, vctrl_1m(vdd), 4)
    points = []
    for index, target in enumerate(targets):
        for boost in (0, 1):
            name = f"amp_{index}_{'high' if boost else 'low'}"
            large = boost == 1 and index == 1
            print(f"amplifier at VCTRL = {target:.4f} V, BOOST {'high' if boost else 'low'}", flush=True)
            deck = amplifier_deck(header, netlist, vdd, vref, float(target), boost, large)
            deck = deck.replace("wrdata gm.txt", f"wrdata {name}_gm.txt")
            deck = deck.replace("wrdata admittance.txt", f"wrdata {name}_admittance.txt")
            deck = deck.replace("wrdata large.txt", "wrdata amp_large.txt")
            log = simulate(deck, folder, name)
            figures = parse_figures(log.read_text(errors="replace"), ["op_vctrl_v", "supply_a", "null_mv"], log)
            if abs(figures["op_vctrl_v"] - target) > 1e-3:
                raise MeasureError(f"{name}: VCTRL sits at {figures['op_vctrl_v']:.4f} V, not {target:.4f} V")
            points.append((float(target), boost, figures, small_signal(folder, name)))
    return v_floor, points


def fit_amplifier(v_floor, points, vco, folder):
    low = [point for point in points if point[1] == 0]
    high = [point for point in points if point[1] == 1]
    fsw = numpy.array([ekv(point[0], vco["vco_scale"], vco["vco_vth"], vco["vco_slope"]) for point in low])
    gm_low = numpy.array([point[3]["gm"] for point in low])
    gm_high = numpy.array([point[3]["gm"] for point in high])
    supply = numpy.array([point[2]["supply_a"] for point in low])
    matrix = numpy.vstack([numpy.ones_like(fsw), fsw]).T
    (gm_floor, gm_per_hz), *_ = numpy.linalg.lstsq(matrix, gm_low, rcond=None)
    gm_error = numpy.log((gm_floor + gm_per_hz * fsw) / gm_low) if gm_floor > 0 else numpy.array([numpy.inf])
    gm_rms = float(numpy.sqrt(numpy.mean(gm_error ** 2)))
    if not gm_rms < GM_RMS:
        raise FitError(f"amplifier: gm fit misses its points by {100 * gm_rms:.1f}% rms")
    (amp_floor, amp_per_hz), *_ = numpy.linalg.lstsq(matrix, supply, rcond=None)
    boost_ratio = float(numpy.exp(numpy.mean(numpy.log(gm_high / gm_low))))
    c_c = float(numpy.mean([point[3]["c_c"] for point in points]))
    rz_gm = float(numpy.exp(numpy.mean(numpy.log([point[3]["rz"] * point[3]["gm"] for point in points]))))
    go_ratio = float(numpy.mean([point[3]["g_out"] / point[3]["gm"] for point in points]))

    # Band and boost from the wide sweep, error = VREF - VOUT
    sweep, current = read_real_sweep(Path(folder) / "amp_large.txt")
    error = -sweep
    order = numpy.argsort(error)
    error, current = error[order], current[order]
    gm_mid = high[1][3]["gm"]
    inside = numpy.abs(error) < 0.035
    candidates = numpy.linspace(0.005, 0.2, 400)
    misses = [float(numpy.sum((gm_mid * width * numpy.tanh(error[inside] / width) - current[inside]) ** 2))
              for width in candidates]
    v_linear = float(candidates[int(numpy.argmin(misses))])
    plateau = gm_mid * v_linear
    slew_up = float(current[-1] - plateau)
    slew_down = float(-current[0] - plateau)
    if slew_up <= 0 or slew_down <= 0:
        raise FitError(f"amplifier: no boost beyond the band (up {slew_up:.3g} A, down {slew_down:.3g} A)")
    excess = current - numpy.sign(error) * plateau
    up = numpy.nonzero((error > 0) & (excess > 0.1 * slew_up))[0]
    down = numpy.nonzero((error < 0) & (-excess > 0.1 * slew_down))[0]
    if len(up) == 0 or len(down) == 0:
        raise FitError("amplifier: the boost never passes a tenth of its full current")
    edge_up, edge_down = float(error[up[0]]), float(-error[down[-1]])
    half_up = numpy.nonzero((error > 0) & (excess > 0.5 * slew_up))[0]
    slew_gain = 0.4 * slew_up / max(float(error[half_up[0]]) - edge_up, 1e-3)
    band = (edge_up + edge_down) / 2 - 0.1 * slew_up / slew_gain
    return {"gm_floor": float(gm_floor), "gm_per_hz": float(gm_per_hz), "amp_floor": float(amp_floor),
            "amp_per_hz": float(amp_per_hz), "boost_ratio": boost_ratio, "c_c": c_c, "rz_gm": rz_gm,
            "go_ratio": go_ratio, "v_linear": v_linear, "band": band, "slew_gain": slew_gain,
            "slew_up": slew_up, "slew_down": slew_down, "v_floor": v_floor, "gm_rms": gm_rms}


# Shifter deck

def shifter_deck(header, netlist, vdd, vlogic):
    lines = [
        f"VAVL AVINL 0 {vdd}",
        f"VAVH AVINH 0 {vdd}",
        f"VDDL VDDL 0 {vlogic}",
        f"VDDI VDDI 0 {vlogic}",
        f"VDDT VDDT 0 {vlogic}",
        f"VHI HI 0 {vlogic}",
        "VCTL VCTRL 0 0.5",
        "",
        "* Bit shifters with the input low and high",
        "XB0 AVINL VDDL 0 0 OUT0 bit_shifter",
        "XB1 AVINH VDDL 0 HI OUT1 bit_shifter",
        "",
        "* Sense shifter parked (RUN) and comparing (calibration)",
        "XSI VDDI 0 VCTRL 0 0 SENSEI sense_shifter",
        f"VHH HOLDH 0 {vdd}",
        "XST VDDT 0 VCTRL HOLDH 0 SENSET sense_shifter",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let bit_low_a = -i(VAVL)",
        "let bit_high_a = -i(VAVH)",
        "print bit_low_a bit_high_a",
        f"dc VCTL 0 {vdd} {TRIP_SWEEP_STEP}",
        "let idle = -i(VDDI)",
        "meas dc sense_idle_a max idle",
        f"meas dc v_trip when v(SENSET)={vlogic / 2} cross=1",
        "print sense_idle_a v_trip",
        "quit",
        ".endc",
    ]
    return title_deck("* Bit and sense shifters", header, netlist, lines)


def run_shifters(header, netlist, folder, vdd, vlogic):
    print("bit and sense shifters", flush=True)
    log = simulate(shifter_deck(header, netlist, vdd, vlogic), folder, "shifters")
    figures = parse_figures(log.read_text(errors="replace"), ["bit_low_a", "bit_high_a", "sense_idle_a", "v_trip"], log)

    # In RUN at trim code 10000 one of the ten shifted controls is high
    bits = 9 * figures["bit_low_a"] + figures["bit_high_a"]
    return {"i_bits": max(bits, 0.0), "i_sense": max(figures["sense_idle_a"], 0.0),
            "v_trip": figures["v_trip"]}


# Model run

def run_model(folder, parameters, vdd):
    binary = Path(folder) / "model.vvp"
    print("real-number model in Icarus", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(FIGURES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()] + [f"+vin={vdd}"]
    log = Path(folder) / "model.log"
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, text=True)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", text):
        raise MeasureError(f"the model run failed, see {log}")
    return text


MODEL_FIGURES = ["efficiency_1m_pct", "efficiency_20u_pct", "efficiency_5u_pct", "undershoot_mv", "pm_min_deg"]


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd, vlogic, vref = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VLOGIC", "SIGNOFF_VREF"))
    except (KeyError, ValueError) as missing:
        print(f"error: {missing} is not set as a number; run this as a signoff command bench", file=sys.stderr)
        return 1
    try:
        # Run the blocks side by side; each run writes files of its own names
        with ThreadPoolExecutor(CHARACTERISERS) as pool:
            vco_runs = pool.submit(run_vco, header, netlist, folder, vdd)
            amplifier_runs = pool.submit(run_amplifier, header, netlist, folder, vdd, vref)
            ceiling_run = pool.submit(run_ceiling, header, netlist, folder, vdd)
            stage_runs = [pool.submit(run_stage_point, header, netlist, folder, vdd, vref, fsw) for fsw in STAGE_FSW]
            shifter_run = pool.submit(run_shifters, header, netlist, folder, vdd, vlogic)

        # Fit each block from its runs
        stage = fit_stage([run.result() for run in stage_runs], vdd, vref)
        vco = fit_vco(vco_runs.result()) | ceiling_run.result()
        v_floor, amplifier_points = amplifier_runs.result()
        amplifier = fit_amplifier(v_floor, amplifier_points, vco, folder)
        shifters = shifter_run.result()

        # Two power cells and two phase drivers make the converter
        parameters = {"vref": vref, "vlogic": vlogic, "c_fly": 2 * stage["c_cell"], "tau": stage["tau"],
                      "t_dead": stage["t_dead"], "q_drive": 2 * stage["q_drive_cell"],
                      "q_bottom": 2 * stage["q_bottom_cell"]}
        for source in (vco, amplifier, shifters):
            parameters.update({name: value for name, value in source.items() if not name.endswith("_rms")})
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is {value}")
        text = run_model(folder, parameters, vdd)
        figures = parse_figures(text, MODEL_FIGURES, Path(folder) / "model.log")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    for name in ("stage_rms", "vco_rms", "gm_rms"):
        value = stage.get(name, vco.get(name, amplifier.get(name)))
        print(f"fit_{name} = {value:.4g}")
    for line in text.splitlines():
        if re.match(r"\s*\w+\s*=\s*\S+", line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
