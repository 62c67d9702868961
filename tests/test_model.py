"""Tests of the model fit."""

import math

import numpy
import pytest

from hatchpump import model, model_sweep
from hatchpump.measure import MeasureError


def stage_points(c_cell, tau, t_dead, vdd=2.2, vref=0.9):
    points = []
    for fsw in model.STAGE_FSW:
        iout = (vdd / 2 - vref) / model.r_out(fsw, c_cell, tau, t_dead)
        figures = {"dead_ns": t_dead * 1e9, "iout_a": iout, "ipin_a": iout / 2 + 0.8e-12 * fsw,
                   "idrv_a": 3.2e-12 * fsw}
        points.append((fsw, figures))
    return points


def test_stage_fit_recovers_known_stage():
    fit = model.fit_stage(stage_points(100e-12, 7e-9, 1e-9), 2.2, 0.9)
    assert fit["c_cell"] == pytest.approx(100e-12, rel=0.01)
    assert fit["tau"] == pytest.approx(7e-9, rel=0.05)
    assert fit["q_drive_cell"] == pytest.approx(3.2e-12, rel=1e-6)
    assert fit["q_bottom_cell"] == pytest.approx(0.8e-12, rel=1e-6)


def test_stage_fit_tells_two_capacitances_apart():
    small = model.fit_stage(stage_points(50e-12, 7e-9, 1e-9), 2.2, 0.9)
    large = model.fit_stage(stage_points(100e-12, 7e-9, 1e-9), 2.2, 0.9)
    assert large["c_cell"] / small["c_cell"] == pytest.approx(2, rel=0.02)


def test_stage_fit_rejects_scattered_points():
    points = stage_points(100e-12, 7e-9, 1e-9)
    points[2][1]["iout_a"] *= 1.5
    with pytest.raises(model.FitError):
        model.fit_stage(points, 2.2, 0.9)


def test_vco_fit_recovers_known_curve():
    controls = numpy.linspace(0.35, 0.8, 7)
    points = [(float(control), float(model.ekv(control, 2e6, 0.55, 0.037)),
               float(0.5e-12 * model.ekv(control, 2e6, 0.55, 0.037) + 0.1e-6)) for control in controls]
    fit = model.fit_vco(points)
    assert fit["vco_slope"] == pytest.approx(0.037, abs=0.001)
    assert fit["vco_vth"] == pytest.approx(0.55, abs=0.01)
    assert fit["q_vco"] == pytest.approx(0.5e-12, rel=0.01)
    assert fit["i_vco_static"] == pytest.approx(0.1e-6, rel=0.05)


def test_complex_record_reads_and_rejects_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{10 ** (index / 10):.6e} {index:.3e} {-index:.3e}\n" for index in range(12)))
    freq, values = model.read_complex(good)
    assert freq[0] == 1.0 and values[3] == complex(3, -3)
    bad = tmp_path / "bad.txt"
    bad.write_text("1.0 2.0\n" * 12)
    with pytest.raises(MeasureError):
        model.read_complex(bad)
    with pytest.raises(MeasureError):
        model.read_complex(tmp_path / "missing.txt")


def test_small_signal_recovers_rz_and_cc(tmp_path):
    gm, cap, rz, g_out = 2e-6, 50e-12, 200e3, 1e-9
    freq = numpy.logspace(0, 8, 81)
    omega = 2 * math.pi * freq
    admittance = g_out + 1j * omega * cap / (1 + 1j * omega * rz * cap) + 1j * omega * 0.3e-12
    (tmp_path / "x_gm.txt").write_text("".join(f"{f:.8e} {-gm:.8e} 0\n" for f in freq))
    (tmp_path / "x_admittance.txt").write_text(
        "".join(f"{f:.8e} {-y.real:.8e} {-y.imag:.8e}\n" for f, y in zip(freq, admittance)))
    found = model.small_signal(tmp_path, "x")
    assert found["gm"] == pytest.approx(gm)
    assert found["c_c"] == pytest.approx(cap, rel=0.02)
    assert found["rz"] == pytest.approx(rz, rel=0.05)


def test_sweep_report_fails_on_a_failed_run(tmp_path):
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("stage at 0.5 MHz\nerror: vco_3: ngspice failed\n")
    with pytest.raises(MeasureError, match="vco_3"):
        model_sweep.read_run(tmp_path, "tt")
    log.write_text("fit_c_fly = 2e-10\nefficiency_1m_pct = 73.4\n")
    with pytest.raises(MeasureError, match="efficiency_20u_pct"):
        model_sweep.read_run(tmp_path, "tt")
