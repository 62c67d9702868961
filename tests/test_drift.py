"""Tests of the drift fit over a steady-state window."""

import pytest

from hatchpump import drift
from hatchpump.measure import MeasureError

PERIOD = 125e-9


def converter(slope, end=16e-6, step=0.5e-9, ripple=0.02, period=PERIOD):
    """VOUT as four packets a period on a linear drift, and CLK1 as a square wave."""
    times = [n * step for n in range(int(round(end / step)) + 1)]
    packet = period / 4
    vout = [0.9 + slope * t + ripple * (0.5 - (t % packet) / packet) for t in times]
    clock = [2.2 if (t % period) < period / 2 else 0.0 for t in times]
    return times, vout, clock


def fit(slope, start=12e-6, end=16e-6, **options):
    times, vout, clock = converter(slope, **options)
    edges = drift.rising_edges(times, clock, 1.1)
    return drift.drift(times, vout, edges, start, end)


def test_known_slope():
    print("fitting a drift of 0.15 mV/us under 20 mV of ripple")
    slope, periods = fit(150.0)
    assert periods == 31
    assert slope == pytest.approx(150.0, rel=0.01)


def test_flat_signal():
    print("fitting a flat output under 20 mV of ripple")
    slope, _ = fit(0.0)
    assert abs(slope) < 1.0


@pytest.mark.parametrize("true", [150.0, 300.0, -150.0])
def test_factor_two_and_sign_are_caught(true):
    print(f"fitting a drift of {true * 1e-3:+.3f} mV/us")
    slope, _ = fit(true)
    assert slope == pytest.approx(true, rel=0.02)
    assert abs(slope - 2 * true) > 0.4 * abs(true)
    assert abs(slope + true) > 1.5 * abs(true)


def test_window_off_the_period_grid():
    print("fitting a window that starts and ends mid-period")
    slope, periods = fit(150.0, start=12.03e-6, end=15.97e-6)
    assert periods == 30
    assert slope == pytest.approx(150.0, rel=0.01)


def test_raw_fit_would_be_biased():
    print("checking that the ripple biases a fit of the raw samples")
    times, vout, _ = converter(0.0)
    inside = [(t, v) for t, v in zip(times, vout) if 12e-6 <= t <= 16e-6]
    raw, _ = drift.line_fit([t for t, _ in inside], [v for _, v in inside])
    slope, _ = fit(0.0)
    assert abs(raw) > 10 * max(abs(slope), 1.0)


def test_one_period_is_fitted_on_its_points():
    print("fitting a window that holds one whole period")
    slope, periods = fit(150.0, ripple=0.0, start=11.9e-6, end=12.2e-6)
    assert periods == 1
    assert slope == pytest.approx(150.0, rel=0.01)


def test_stopped_stage_shows_the_decay():
    print("fitting a window in which the stage never switches")
    times = [n * 1e-8 for n in range(10001)]
    vout = [1.0 - 1.9e3 * t for t in times]
    slope, periods = drift.drift(times, vout, [0.5e-6], 60e-6, 100e-6)
    assert periods == 0
    assert slope == pytest.approx(-1.9e3, rel=1e-6)


def test_record_short_of_window_fails():
    print("checking that a record ending inside the window fails")
    times, vout, clock = converter(0.0, end=14e-6)
    edges = drift.rising_edges(times, clock, 1.1)
    with pytest.raises(MeasureError):
        drift.drift(times, vout, edges, 12e-6, 16e-6)


def test_empty_window_fails():
    print("checking that an empty window fails")
    with pytest.raises(MeasureError):
        fit(0.0, start=14e-6, end=12e-6)


def write_run(folder, slope=150.0, log="drift_from_s = 1.2e-05\ndrift_to_s = 1.6e-05\nclock_level_v = 1.1\n"):
    times, vout, clock = converter(slope)
    (folder / "vout.txt").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(times, vout)))
    (folder / "clk1.txt").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(times, clock)))
    (folder / "run.log").write_text(log)


def test_folder_prints_magnitude(tmp_path, capsys):
    print("measuring a run folder with a falling output")
    write_run(tmp_path, slope=-150.0)
    assert drift.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vout_drift_mv_per_us = 0.15\n" in out
    assert "vout_drift_signed_mv_per_us = -0.15\n" in out


def test_missing_record_fails(tmp_path):
    print("checking that a missing clock record fails")
    write_run(tmp_path)
    (tmp_path / "clk1.txt").unlink()
    assert drift.main([str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    print("checking that a garbled output record fails")
    write_run(tmp_path)
    (tmp_path / "vout.txt").write_text(" 0.0 0.9\n 1e-9 garbage\n")
    assert drift.main([str(tmp_path)]) == 1


def test_missing_window_fails(tmp_path):
    print("checking that a log without the window fails")
    write_run(tmp_path, log="drift_from_s = 1.2e-05\n")
    assert drift.main([str(tmp_path)]) == 1


def test_unparsed_window_fails(tmp_path):
    print("checking that a window figure that is not a number fails")
    write_run(tmp_path, log="drift_from_s = failed\ndrift_to_s = 1.6e-05\nclock_level_v = 1.1\n")
    assert drift.main([str(tmp_path)]) == 1
