"""Tests of the start-up judged against its settled level."""

import re

import pytest

from hatchpump import startup, startup_settled
from hatchpump.measure import MeasureError


def record(points):
    """Times and values of a piecewise-linear record given as (us, V) corners."""
    times = [t * 1e-6 for t, _ in points]
    return times, [v for _, v in points]


def test_settling_against_the_last_five_microseconds():
    print("settling of a record that overshoots to 0.95 V until 15 us, then holds 0.90 V")
    times, values = record([(0, 0.0), (10, 0.0), (10.01, 0.95), (15, 0.95), (15.01, 0.90), (42, 0.90)])
    found = startup_settled.figures(times, values, 0.0, 42e-6)
    assert found["settle_us"] == pytest.approx(15.0, abs=0.01)
    assert found["vout_end_v"] == pytest.approx(0.90)
    assert found["vout_end_change_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_level_still_falling_counts_from_its_own_mean():
    print("a record falling by 2 mV/us through the whole run, from 0.90 V at 10 us")
    ramp = [(10 + step * 0.01, 0.90 - 0.002 * step * 0.01) for step in range(1, 3201)]
    times, values = record([(0, 0.0), (10, 0.0), *ramp])
    found = startup_settled.figures(times, values, 0.0, 42e-6)
    level = 0.90 - 0.002 * 29.5
    assert found["vout_end_v"] == pytest.approx(level, abs=1e-5)
    assert found["vout_end_change_mv"] == pytest.approx(-5.0, abs=0.01)
    # The record leaves 2% above the level while it is above level * 1.02
    assert found["settle_us"] == pytest.approx(10 + (0.90 - 1.02 * level) / 0.002, abs=0.01)


def test_settling_counts_from_reset_not_from_zero():
    print("the same overshoot counted from a reset at 1.67 us")
    times, values = record([(0, 0.0), (10, 0.0), (10.01, 0.95), (15, 0.95), (15.01, 0.90), (43.67, 0.90)])
    found = startup_settled.figures(times, values, 1.67e-6, 43.67e-6)
    assert found["settle_us"] == pytest.approx(15.0 - 1.67, abs=0.01)


def test_a_record_that_ends_early_fails():
    print("checking that a record cut at 30 us fails")
    times, values = record([(0, 0.0), (10, 0.9), (30, 0.9)])
    with pytest.raises(MeasureError, match="the record spans"):
        startup_settled.figures(times, values, 0.0, 42e-6)


def test_deck_sets_the_ramp_and_the_run_length():
    print("writing the start-up deck with a 2 us ramp and a 42 us run")
    text = startup.startup_deck("header.spice", "cells.spice", "./ctrl.vvp", tramp_us=2, tsettle_us=42)
    assert re.findall(r"(?m)^\.param tramp=\S+", text) == [".param tramp=2u"]
    assert re.findall(r"(?m)^\.param tsettle=\S+", text) == [".param tsettle=42u"]
    assert ".param t0={tramp*2.0/vdd} tawake={t0+tsettle}" in text


def test_main_needs_the_ramp(monkeypatch, capsys):
    print("checking that the bench refuses to run without tramp_us")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_TRAMP_US", raising=False)
    assert startup_settled.main() == 1
    assert "SIGNOFF_TRAMP_US" in capsys.readouterr().err
