"""Tests of the time-step census."""

import pytest

from hatchpump import steps
from hatchpump.measure import MeasureError


def run_with_edges(limit=1e-9, fine=1e-11):
    """Time points at the limit, with 200 fine steps after each of two clock edges at 100 and 300 ns."""
    times = [n * limit for n in range(101)]
    times += [times[-1] + (n + 1) * fine for n in range(200)]
    times += [times[-1] + (n + 1) * limit for n in range(198)]
    times += [times[-1] + (n + 1) * fine for n in range(200)]
    times += [times[-1] + (n + 1) * limit for n in range(100)]
    clock = [2.2 if 100.5e-9 <= time < 300.5e-9 else 0.0 for time in times]
    return times, clock


def test_counts_steps_by_cause():
    print("counting steps at the limit and beside two clock edges")
    times, clock = run_with_edges()
    census = steps.step_census(times, clock, 1.1, 1e-9)
    assert census["edges"] == 2
    assert census["by_edge"] == 400
    assert census["at_limit"] == 398
    assert census["steps"] == census["at_limit"] + census["by_edge"] + census["other"]


def test_a_larger_limit_is_not_met():
    print("checking that steps below the limit away from edges count as other")
    times, clock = run_with_edges()
    census = steps.step_census(times, clock, 1.1, 2e-9)
    assert census["at_limit"] == 0
    assert census["other"] > 300


def test_bad_limit_fails():
    print("checking that a step limit of zero fails")
    times, clock = run_with_edges()
    with pytest.raises(MeasureError):
        steps.step_census(times, clock, 1.1, 0.0)


def test_missing_record_fails(tmp_path):
    print("checking that a missing record fails")
    assert steps.main([str(tmp_path / "steps.txt"), "--level", "1.1", "--limit", "5e-10"]) == 1
