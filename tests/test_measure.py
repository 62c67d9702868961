"""Tests of the settling measurement."""

import math

import pytest

from hatchpump import measure


def record(function, end=40e-6, step=5e-9):
    times = [n * step for n in range(int(end / step) + 1)]
    return times, [function(time) for time in times]


def test_exponential_settles_at_known_time():
    tau = 2e-6
    times, values = record(lambda t: 0.9 * (1 - math.exp(-t / tau)))
    seconds, final = measure.settle_time(times, values, 0.0, 40e-6)
    assert final == pytest.approx(0.9, rel=1e-4)
    assert seconds == pytest.approx(tau * math.log(1 / 0.02), rel=0.01)


def test_start_is_subtracted():
    tau = 1e-6
    times, values = record(lambda t: 0.0 if t < 5e-6 else 0.9 * (1 - math.exp(-(t - 5e-6) / tau)))
    seconds, _ = measure.settle_time(times, values, 5e-6, 40e-6)
    assert seconds == pytest.approx(tau * math.log(1 / 0.02), rel=0.01)


def test_approach_from_above():
    tau = 3e-6
    times, values = record(lambda t: 0.9 * (1 + 0.5 * math.exp(-t / tau)))
    seconds, _ = measure.settle_time(times, values, 0.0, 40e-6)
    assert seconds == pytest.approx(tau * math.log(0.5 / 0.02), rel=0.01)


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_last_excursion_counts_in_either_order(first, second):
    def wave(t):
        if 10e-6 <= t < 11e-6:
            return 0.9 + first
        if 20e-6 <= t < 21e-6:
            return 0.9 - second
        return 0.9

    times, values = record(wave)
    seconds, _ = measure.settle_time(times, values, 0.0, 40e-6)
    assert seconds == pytest.approx(21e-6, abs=10e-9)


def test_never_settled_reports_the_end():
    times, values = record(lambda t: 0.9 + 0.1 * math.sin(2 * math.pi * t / 0.5e-6))
    seconds, _ = measure.settle_time(times, values, 0.0, 40e-6)
    assert seconds == pytest.approx(40e-6, abs=0.3e-6)


def test_mean_weights_by_time():
    times, values = [0.0, 1.0, 3.0], [0.0, 1.0, 1.0]
    assert measure.mean(times, values, 0.0, 3.0) == pytest.approx(2.5 / 3)


def test_record_short_of_window_fails():
    times, values = record(lambda t: 0.9, end=10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.0, 40e-6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_record(tmp_path / "vout.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text(" 0.0 0.1\n 1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_record(path)
    path.write_text(" 0.0 0.1\n 1e-9 0.2 extra\n")
    with pytest.raises(measure.MeasureError):
        measure.read_record(path)


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("t0_s = 4.5e-06\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["t0_s", "tawake_s"])


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("t0_s = 4.5e-06\ntawake_s = failed\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["t0_s", "tawake_s"])


def test_main_prints_figures(tmp_path, capsys):
    tau = 2e-6
    times, values = record(lambda t: 0.9 * (1 - math.exp(-t / tau)))
    (tmp_path / "vout.txt").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    (tmp_path / "run.log").write_text("t0_s = 0\ntawake_s = 4e-05\n")
    assert measure.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    settle = float(out.split("settle_us = ")[1].split()[0])
    assert settle == pytest.approx(tau * 1e6 * math.log(50), rel=0.01)


def test_main_fails_without_record(tmp_path):
    (tmp_path / "run.log").write_text("t0_s = 0\ntawake_s = 4e-05\n")
    assert measure.main([str(tmp_path)]) == 1
