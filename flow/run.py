# hatchpump_ctrl through ORFS

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "hatchpump_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 2
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
DERATES = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]


class FlowError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if len(sys.argv) > 1:
        return Path(sys.argv[1]).resolve()
    return ROOT / "build" / "flow"


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    if not (Path(flow_home) / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"the {PLATFORM} platform is missing under {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    return Path(flow_home)


def run_steps(flow_home, work_home):
    # Run each stage in turn, so that a failure names its stage
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work_home}",
        f"NUM_CORES={THREADS}",
    ]
    log_path = work_home / "flow.log"
    with open(log_path, "w") as log:
        for step in STEPS:
            start = time.monotonic()
            print(f"flow: {step}", flush=True)
            log.write(f"\n### make {step}\n")
            log.flush()
            result = subprocess.run(command + [step], stdout=log, stderr=subprocess.STDOUT, env=environment)
            if result.returncode != 0:
                raise FlowError(f"make {step} failed with code {result.returncode}, see {log_path}")
            print(f"flow: {step} done in {time.monotonic() - start:.0f} s", flush=True)


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} cannot be read: {error}")


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} gives {key} as {value!r}")
    return value


def report_section(path, title):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    match = re.search(rf"^finish {re.escape(title)}\n-+\n(.*?)(?:\n=+\n|\Z)", text, re.S | re.M)
    if match is None:
        raise FlowError(f"{path} has no section {title}")
    return match.group(1)


def count_violations(path):
    # Count the detailed router's own report, which it writes empty when clean
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def read_results(work_home):
    logs = work_home / "logs" / PLATFORM / DESIGN / "base"
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    results = work_home / "results" / PLATFORM / DESIGN / "base"

    # Check that the final timing read both corners and kept the derates
    final_log = logs / "6_report.log"
    if not final_log.is_file():
        raise FlowError(f"{final_log} is missing")
    final_text = final_log.read_text()
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", final_text, re.M):
            raise FlowError(f"{final_log} read no Liberty for the {corner} corner")
    spef = results / "6_final.spef"
    if "[INFO RCX-0029] Defined extraction corner" not in final_text or not spef.is_file() or spef.stat().st_size == 0:
        raise FlowError(f"{final_log} shows no extraction of the routed design")
    final_sdc = results / "6_final.sdc"
    if not final_sdc.is_file():
        raise FlowError(f"{final_sdc} is missing")
    sdc_lines = final_sdc.read_text().splitlines()
    for derate in DERATES:
        if derate not in sdc_lines:
            raise FlowError(f"{final_sdc} lacks '{derate}'")

    # Read the worst slacks over both corners
    final_metrics_path = logs / "6_report.json"
    final_metrics = read_metrics(final_metrics_path)
    setup = metric(final_metrics, "finish__timing__setup__ws", final_metrics_path)
    hold = metric(final_metrics, "finish__timing__hold__ws", final_metrics_path)
    finish_report = reports / "6_finish.rpt"
    section = report_section(finish_report, "report_worst_slack")
    match = re.search(r"worst slack max (\S+)", section)
    if match is None:
        raise FlowError(f"{finish_report} gives no worst setup slack")
    if abs(float(match.group(1)) - setup) > 0.01:
        raise FlowError(f"{finish_report} gives setup slack {match.group(1)}, {final_metrics_path} {setup}")

    # Read the violations left by the detailed router
    route_metrics_path = logs / "5_2_route.json"
    route_metrics = read_metrics(route_metrics_path)
    violations = metric(route_metrics, "detailedroute__route__drc_errors", route_metrics_path)
    listed = count_violations(reports / "5_route_drc.rpt")
    if listed != violations:
        raise FlowError(f"the router's report lists {listed} violations, its metrics {violations}")

    cells = metric(final_metrics, "finish__design__instance__count__stdcell", final_metrics_path)
    registers = metric(final_metrics, "finish__design__instance__count__class:sequential_cell", final_metrics_path)
    print(f"flow: {cells} cells, {registers} of them registers, fill aside, in {work_home}")
    return setup, hold, int(violations)


def main():
    work_home = work_folder() / "orfs"
    try:
        flow_home = check_tools()
        if work_home.exists():
            shutil.rmtree(work_home)
        work_home.mkdir(parents=True)
        run_steps(flow_home, work_home)
        setup, hold, violations = read_results(work_home)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
