"""Tests of the flow script's readout of the ORFS reports."""

import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("run_flow", Path(__file__).parent.parent / "flow" / "run.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

FINAL_METRICS = {
    "finish__timing__setup__ws": 148.887,
    "finish__timing__hold__ws": 0.0957,
    "finish__design__instance__count__stdcell": 198,
    "finish__design__instance__count__class:sequential_cell": 27,
}
FINAL_LOG = (
    "read_liberty -corner slow slow.lib\n"
    "read_liberty -corner fast fast.lib\n"
    "[INFO RCX-0029] Defined extraction corner X\n"
)
FINISH_REPORT = (
    "\n=====\nfinish report_wns\n-----\nwns max 0.00\n"
    "\n=====\nfinish report_worst_slack\n-----\nworst slack max 148.89\n"
    "\n=====\nfinish report_clock_min_period\n-----\nclk period_min = 101.11\n"
)
FINAL_SDC = "create_clock -name clk -period 250.0000 [get_ports {clk}]\n" + "\n".join(run_flow.DERATES) + "\n"


def make_tree(root, metrics=None, route=0, drc="", log=FINAL_LOG, report=FINISH_REPORT, sdc=FINAL_SDC):
    parts = [run_flow.PLATFORM, run_flow.DESIGN, "base"]
    logs = root.joinpath("logs", *parts)
    reports = root.joinpath("reports", *parts)
    results = root.joinpath("results", *parts)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(FINAL_METRICS if metrics is None else metrics))
    (logs / "6_report.log").write_text(log)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route}))
    (reports / "6_finish.rpt").write_text(report)
    (reports / "5_route_drc.rpt").write_text(drc)
    (results / "6_final.sdc").write_text(sdc)
    (results / "6_final.spef").write_text("*SPEF\n")
    return logs, reports, results


def test_reads_a_clean_run(tmp_path):
    make_tree(tmp_path)
    assert run_flow.read_results(tmp_path) == (148.887, 0.0957, 0)


def test_counts_listed_violations(tmp_path):
    drc = "violation type: Short\n\tsrcs: a b\nviolation type: Cut spacing\n\tsrcs: c\n"
    make_tree(tmp_path, route=2, drc=drc)
    assert run_flow.read_results(tmp_path)[2] == 2


def test_disagreeing_violation_counts_fail(tmp_path):
    make_tree(tmp_path, route=0, drc="violation type: Short\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, name):
    _, reports, _ = make_tree(tmp_path)
    (reports / name).unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(tmp_path, key):
    metrics = {k: v for k, v in FINAL_METRICS.items() if k != key}
    make_tree(tmp_path, metrics=metrics)
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


@pytest.mark.parametrize("value", ["nan", float("inf"), None])
def test_unreadable_slack_fails(tmp_path, value):
    make_tree(tmp_path, metrics=dict(FINAL_METRICS, finish__timing__hold__ws=value))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_missing_section_fails(tmp_path):
    make_tree(tmp_path, report=FINISH_REPORT.replace("report_worst_slack", "report_tns"))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_disagreeing_setup_slack_fails(tmp_path):
    make_tree(tmp_path, report=FINISH_REPORT.replace("148.89", "12.00"))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_one_corner_fails(tmp_path):
    make_tree(tmp_path, log=FINAL_LOG.replace("-corner fast", "-corner slow"))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_lost_derate_fails(tmp_path):
    make_tree(tmp_path, sdc=FINAL_SDC.replace(run_flow.DERATES[1], ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_missing_extraction_fails(tmp_path):
    make_tree(tmp_path, log=FINAL_LOG.replace("RCX-0029", "EST-0027"))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_failed_step_fails(tmp_path):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("synth:\n\texit 3\n")
    work_home = tmp_path / "work"
    work_home.mkdir()
    with pytest.raises(run_flow.FlowError, match="make synth failed"):
        run_flow.run_steps(flow_home, work_home)
