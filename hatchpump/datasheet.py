"""Datasheet builder"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
DRAWN = ["error_amp", "trim_dac", "ring_vco"]
TOP = "hatchpump"

# Kit's recommended MIM total per chip (rule MIM.gR), in um2
MIM_RECOMMENDED_UM2 = 175000.0

# Estimate of a block that is not drawn: each device's gate with its diffusions, three times over
# for spacing and wiring, and each MIM plate with a tenth more for its spacing
DEVICE_OVERHEAD_UM = 0.6
DEVICE_FACTOR = 3.0
MIM_FACTOR = 1.1

START = {"md": "<!-- results table: written by make datasheet -->", "rst": ".. results table: written by make datasheet"}
END = {"md": "<!-- end of results table -->", "rst": ".. end of results table"}


class DatasheetError(Exception):
    pass


def load_config(path):
    """Spec and goal rows of a configuration, with its included files read first."""
    data = tomllib.loads(path.read_text())
    specs, goals = [], []
    include = data.get("include")
    if include:
        specs, goals = load_config(ROOT / include)
    specs += data.get("spec", [])
    goals += data.get("goal", [])
    return specs, goals


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run 'make signoff' first")
    report = json.loads(path.read_text())
    values = {}
    csv_path = folder / "spec" / "values.csv"
    if not csv_path.is_file():
        raise DatasheetError(f"{csv_path} is missing")
    with csv_path.open() as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    return report, values


def number(value):
    value = float(value)
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e5 or magnitude < 1e-3:
        return f"{value:.3g}"
    return f"{value:.4g}" if magnitude < 1000 else f"{value:.0f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"{number(low)}{unit} or more"
    if high is not None:
        return f"{number(high)}{unit} or less"
    return "printed"


def source_of(row, values, context):
    """Where a row's figure comes from: model, logic simulation, routed flow, schematic or extracted."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL (Icarus)"
    if bench == "flow":
        return "routed (OpenROAD)"
    netlists = {entry["netlist"] for entry in values.get(row["name"], [])}
    if netlists == {"layout"}:
        return "extracted"
    return "schematic, core extracted" if context["core_drawn"] else "schematic"


def status_of(row, items):
    item = items.get(row["name"])
    stretch = " (stretch)" if row.get("stretch") else ""
    if item is None:
        return ("printed" if row.get("stretch") else "not run") + stretch
    if item.get("pending"):
        return "open" + stretch
    return {"pass": "met", "fail": "missed", "error": "not measured"}.get(item["status"], item["status"]) + stretch


def corner_cells(row, values):
    """One cell a corner; a row held at set conditions, such as "tt temp=85 vdd=2.0", gives the span of its values."""
    cells = {corner: "" for corner in CORNERS}
    spans = {}
    for entry in values.get(row["name"], []):
        where = entry["where"]
        head, _, statistic = where.partition(",")
        corner = head.split()[0] if head.split() else ""
        if corner not in cells:
            continue
        if statistic:
            cells[corner] = f"{number(entry['value'])} ({statistic.strip()})"
        else:
            spans.setdefault(corner, []).append(float(entry["value"]))
    for corner, found in spans.items():
        low, high = min(found), max(found)
        cells[corner] = number(low) if low == high else f"{number(low)} to {number(high)}"
    return cells


def logged_cells(row, folder):
    """Figures of a row whose runs did not all give a value, read from each run's own log."""
    bench, name = row["figure"].split(".", 1)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I | re.M)
    cells = {}
    for corner in CORNERS:
        found, runs = [], sorted((folder / "spec" / bench).glob(f"{corner}*"))
        for run in runs:
            for log in ("run.log", "command.log"):
                path = run / log
                match = pattern.search(path.read_text(errors="replace")) if path.is_file() else None
                if match:
                    found.append(float(match[1]))
                    break
        if not runs:
            cells[corner] = ""
        elif not found:
            cells[corner] = "no value"
        elif len(runs) == 1:
            cells[corner] = number(found[0])
        else:
            span = number(min(found)) if min(found) == max(found) else f"{number(min(found))} to {number(max(found))}"
            cells[corner] = f"{span} ({len(found)} of {len(runs)} runs)"
    return cells


def results(config_path, folder):
    specs, goals = load_config(config_path)
    report, values = read_report(folder)
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    goal_items = {item["name"]: item for item in report["checks"].get("goals", {}).get("items", [])}
    inputs = report.get("inputs", {})
    context = {"core_drawn": all(f"build/layout_gds/{name}.gds" in inputs for name in DRAWN)}
    rows = []
    for spec in specs:
        cells_by_corner = corner_cells(spec, values)
        if not any(cells_by_corner.values()) and "." in spec["figure"]:
            cells_by_corner = logged_cells(spec, folder)
        rows.append({
            "name": spec["name"],
            "about": spec.get("about", spec["name"].replace("_", " ")),
            "limit": limit_text(spec),
            **cells_by_corner,
            "status": status_of(spec, items),
            "source": source_of(spec, values, context),
        })
    for goal in goals:
        item = goal_items.get(goal["figure"])
        figure, status = "", "not run"
        where = next((corner for corner in CORNERS if f"_{corner}_" in goal["figure"]), "tt")
        if item is not None:
            status = "open" if item.get("pending") else {"pass": "met", "fail": "missed", "error": "not measured"}.get(item["status"], item["status"])
            found = re.match(r"\s*(-?[0-9.]+(?:e-?[0-9]+)?)", item["text"])
            if item["status"] != "error" and found:
                figure = number(found[1])
        rows.append({
            "name": goal["figure"],
            "about": goal.get("about", goal["figure"].replace("_", " ")),
            "limit": limit_text(goal),
            **{corner: (figure if corner == where else "") for corner in CORNERS},
            "status": status,
            "source": "goal",
        })
    return rows, report


def drawn_cells(runs):
    """Area and verdict of each drawn cell, from its own sign-off run."""
    cells = []
    for name in DRAWN:
        report, _ = read_report(runs / name)
        area = report["figures"].get(f"{name}.area_um2")
        if area is None:
            raise DatasheetError(f"{runs / name / 'report.json'} gives no {name}.area_um2")
        cells.append({"name": name, "area": float(area), "verdict": report["verdict"]})
    return cells


def subcircuits():
    """Every subcircuit of circuits/, as its body lines."""
    bodies, current = {}, None
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        for line in path.read_text().splitlines():
            line = line.split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                current = line.split()[1].lower()
                bodies[current] = []
            elif line.lower().startswith(".ends"):
                current = None
            elif current and line and not line.startswith("*"):
                bodies[current].append(line)
    return bodies


def size(text, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", text)
    return float(match[1]) if match else 0.0


def block_areas(bodies, name, memo):
    """MIM plate area and device area of one subcircuit with everything below it, in um2."""
    if name in memo:
        return memo[name]
    mim = device = 0.0
    for line in bodies[name]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        multiple = re.search(r"\bm=(\d+)", line)
        count = int(multiple[1]) if multiple else 1
        if model == "cap_cmim":
            mim += count * size(line, "w") * size(line, "l")
        elif model in bodies:
            inner_mim, inner_device = block_areas(bodies, model, memo)
            mim += count * inner_mim
            device += count * inner_device
        elif "mos" in model:
            device += count * size(line, "w") * (size(line, "l") + DEVICE_OVERHEAD_UM * 2)
    memo[name] = (mim, device)
    return memo[name]


def area_table(cells):
    bodies = subcircuits()
    memo = {}
    drawn_area = sum(cell["area"] for cell in cells)
    drawn_names = {cell["name"] for cell in cells}
    estimate = 0.0
    for line in bodies[TOP]:
        words = line.split()
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model in drawn_names:
            continue
        if model == "cap_cmim":
            estimate += MIM_FACTOR * size(line, "w") * size(line, "l")
        elif model in bodies:
            mim, device = block_areas(bodies, model, memo)
            estimate += MIM_FACTOR * mim + DEVICE_FACTOR * device
    mim_total = block_areas(bodies, TOP, {})[0]
    lines = [
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Part", "     - Area (mm2)", "     - Source",
    ]
    for cell in cells:
        lines += [f"   * - ``{cell['name']}``", f"     - {cell['area'] / 1e6:.4f}",
                  f"     - drawn, ``signoff/{cell['name']}.toml`` ({cell['verdict']})"]
    lines += ["   * - power stage, tank, drivers, shifters", f"     - {estimate / 1e6:.3f}",
              "     - estimated from the schematics"]
    lines += ["   * - total", f"     - {(drawn_area + estimate) / 1e6:.3f}", "     -", ""]
    lines += [f"The MIM plates add up to {mim_total / 1e6:.3f} mm2, which is "
              f"{mim_total / MIM_RECOMMENDED_UM2:.1f} times the kit's recommended total per chip "
              f"(rule MIM.gR, {MIM_RECOMMENDED_UM2 / 1e6:.3f} mm2). The estimate of a part that is not "
              f"drawn is {MIM_FACTOR:g} times its MIM plates plus {DEVICE_FACTOR:g} times the area of its "
              f"gates with {DEVICE_OVERHEAD_UM:g} um of diffusion on each side."]
    return "\n".join(lines)


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss", "     - ff", "     - Status", "     - Source"]
    for row in rows:
        lines.append(f"   * - {row['about']} (``{row['name']}``)")
        for key in ["limit", "tt", "ss", "ff", "status", "source"]:
            lines.append(f"     - {row[key]}" if row[key] else "     -")
    return "\n".join(lines)


def md_table(rows):
    lines = ["| Row | Limit | tt | ss | ff | Status | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [f"{row['about']} (`{row['name']}`)"] + [row[key] for key in ["limit", "tt", "ss", "ff", "status", "source"]]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return "\n".join(lines)


def run_line(folder, report, runs):
    stamp = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    return (f"the ``signoff run`` of ``signoff/{TOP}.toml`` in ``{where}``, finished "
            f"{stamp:%Y-%m-%d %H:%M} UTC with the verdict {report['verdict']}, in a checkout at commit {commit}")


def replace_block(text, table, kind):
    start, end = START[kind], END[kind]
    if start not in text or end not in text:
        raise DatasheetError(f"the markers '{start}' and '{end}' are missing")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{start}\n\n{table}\n\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and the README's results table from the last sign-off run.")
    parser.add_argument("--template", default="doc/datasheet.in.rst")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    args = parser.parse_args()
    try:
        runs = ROOT / args.runs
        folder = runs / TOP
        print(f"reading {folder}")
        rows, report = results(ROOT / "signoff" / f"{TOP}.toml", folder)
        print("reading the drawn cells' sign-off runs")
        cells = drawn_cells(runs)
        template = (ROOT / args.template).read_text()
        for image in re.findall(r"^\.\. image:: (\S+)", template, re.M):
            if not (ROOT / "doc" / image).is_file():
                raise DatasheetError(f"doc/{image} is missing")
        text = template.replace("@RUN@", run_line(folder, report, runs))
        text = text.replace("@AREA@", area_table(cells))
        text = replace_block(text, rst_table(rows), "rst")
        (ROOT / args.out).write_text(text)
        print(f"wrote {args.out}: {len(rows)} rows")
        readme = ROOT / args.readme
        readme.write_text(replace_block(readme.read_text(), md_table(rows), "md"))
        print(f"wrote the results table of {args.readme}")
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
