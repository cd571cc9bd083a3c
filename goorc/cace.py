import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import DesignError
from .benches import SCALES

SOURCES = ("schematic", "rcx")
STATUSES = {"Pass": "met", "Fail": "missed", "Skip": "skipped", "Error": "error", "Unknown": "error", "Cancel": "error"}

# a whole CACE run of the extracted block takes tens of minutes on two cores, so only a hang reaches this
TIMEOUT_S = 4 * 3600


def read(path):
    """The datasheet at path, refused where CACE would misread it or could not run a row."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such datasheet")
    try:
        sheet = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: garbled datasheet ({str(error).splitlines()[0]})") from error
    if not isinstance(sheet, dict):
        raise DesignError(f"{path}: garbled datasheet (not a mapping of keys)")
    for key in ("name", "description", "PDK", "paths", "pins", "default_conditions", "parameters"):
        if key not in sheet:
            raise DesignError(f"{path}: garbled datasheet (no {key})")
    if not isinstance(sheet["paths"], dict):
        raise DesignError(f"{path}: garbled datasheet (paths is not a mapping)")
    if not isinstance(sheet["parameters"], dict) or not sheet["parameters"]:
        raise DesignError(f"{path}: garbled datasheet (no parameters)")
    for key in ("root", "schematic", "templates", "netlist", "runs"):
        if key not in sheet["paths"]:
            raise DesignError(f"{path}: garbled datasheet (no path {key})")
    for name, parameter in sheet["parameters"].items():
        if not isinstance(parameter, dict) or "tool" not in parameter or not isinstance(parameter.get("spec"), dict):
            raise DesignError(f"{path}: garbled datasheet (parameter {name} lacks a tool or a spec)")
    return sheet


def project_root(path, sheet):
    return (Path(path).parent / sheet["paths"]["root"]).resolve()


def pending_parts(root):
    """{part: reason} of the goorc:PART rows of signoff/pending."""
    path = Path(root) / "signoff" / "pending"
    if not path.is_file():
        raise DesignError(f"{path}: the pending list is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"goorc:(\w+)\s+(.*)$", line)
        if match:
            found[match[1]] = match[2].strip()
    return found


def plan(path, sheet, source, kit):
    """{row: reason} of the rows that CACE cannot run from this source; fails on a missing testbench."""
    root = project_root(path, sheet)
    templates = root / sheet["paths"]["templates"]
    parts = pending_parts(root)
    skipped = {}
    for name, parameter in sheet["parameters"].items():
        tool = parameter["tool"]
        if tool == "magic_area":
            if not kit.has_layout:
                skipped[name] = f"CACE measures the area on a layout only, and there is no {kit.name} layout yet (goorc:layout_{kit.name})"
            elif source == "schematic":
                skipped[name] = "CACE measures the area on a layout only; signoff's area row measures the drawn block"
            continue
        if not isinstance(tool, dict) or "ngspice" not in tool:
            raise DesignError(f"{path}: parameter {name} uses a tool that goorc cace does not run ({tool})")
        template = tool["ngspice"].get("template")
        if not template:
            raise DesignError(f"{path}: parameter {name} names no testbench")
        bench = Path(template).stem
        if (templates / template).is_file():
            continue
        if bench in parts:
            skipped[name] = f"no {bench} bench yet (goorc:{bench}: {parts[bench]})"
            continue
        raise DesignError(f"{path}: parameter {name}: the testbench {templates / template} is missing")
    return skipped


def summary_statuses(text):
    """{(row, result): status} of the table of CACE's summary.md."""
    found = {}
    for line in text.splitlines():
        cells = [cell.replace("\u200b", "").strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[0] in ("Parameter", "") or set(cells[0]) <= set(":-"):
            continue
        word = cells[9].split()[0] if cells[9] else ""
        if word not in STATUSES:
            raise DesignError(f"CACE's summary gives row {cells[0]} an unknown status {cells[9]!r}")
        found[(cells[0], cells[2])] = STATUSES[word]
    if not found:
        raise DesignError("CACE's summary holds no result table")
    return found


def run_values(folder, bench, variables):
    """[(conditions, {result: value})] of every run of a parameter, read from its result files."""
    folder = Path(folder)
    found = []
    for conditions_path in sorted(folder.rglob("conditions.yaml")):
        run = conditions_path.parent
        conditions = yaml.safe_load(conditions_path.read_text())
        data = sorted(run.glob(f"{bench}_*.data"))
        if len(data) != 1:
            raise DesignError(f"{run}: {len(data)} result files of the {bench} bench, not one")
        words = data[0].read_text().split()
        if len(words) != len(variables):
            raise DesignError(f"{data[0]}: {len(words)} values where the datasheet names {len(variables)} columns")
        try:
            values = {name: float(word) for name, word in zip(variables, words) if name}
        except ValueError as error:
            raise DesignError(f"{data[0]}: unparsed value ({error})") from None
        found.append((conditions, values))
    if not found:
        raise DesignError(f"{folder}: no runs")
    return found


def worst(runs, result, limit):
    """(value, conditions) of the run that comes nearest to failing a minimum or maximum limit."""
    if limit not in ("minimum", "maximum"):
        raise DesignError(f"no worst value against a {limit} limit")
    pick = min if limit == "minimum" else max
    values = [(found[result], conditions) for conditions, found in runs if result in found]
    if not values:
        raise DesignError(f"no run gives the result {result}")
    return pick(values, key=lambda item: item[0])


def magic_area(folder):
    """The bounding box area in um2 that Magic printed for CACE's area row.

    CACE's summary prints this area as 0.000 um2, as it converts the figure in um2 as if it were in m2, so
    the report reads Magic's own printout."""
    path = Path(folder) / "magic_stdout.out"
    if not path.is_file():
        raise DesignError(f"{path}: Magic's printout of the area row is missing")
    found = re.findall(r"microns:\s+([0-9.]+)\s*x\s*([0-9.]+).*\s([0-9.]+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise DesignError(f"{path}: {len(found)} bounding boxes, not one")
    return float(found[0][2])


def where(conditions):
    text = str(conditions.get("corner", "?"))
    if conditions.get("models") == "mismatch":
        text += f" sample {conditions.get('sample')}"
    return text


def report(path, sheet, run_folder, skipped):
    """The rows of a finished CACE run: CACE's status and the worst figure of each result, in the row's unit."""
    summary = Path(run_folder) / "summary.md"
    if not summary.is_file():
        raise DesignError(f"{run_folder}: CACE wrote no summary.md")
    statuses = summary_statuses(summary.read_text())
    rows = []
    for name, parameter in sheet["parameters"].items():
        if name in skipped:
            for result in parameter["spec"]:
                rows.append({"row": name, "result": result, "status": "not run", "reason": skipped[name]})
            continue
        display = parameter.get("display", name)
        for result in parameter["spec"]:
            status = statuses.get((display, result))
            if status is None:
                raise DesignError(f"CACE's summary has no line for row {name}, result {result}")

            # CACE exits 2 for a missed row even where another row had an error, so the summary has the last word
            if status in ("error", "skipped"):
                raise DesignError(f"CACE gives row {name} the status {status}; see its flow.log in {run_folder}")
        tool = parameter["tool"]
        folder = Path(run_folder) / "parameters" / name
        if isinstance(tool, dict):
            settings = tool["ngspice"]
            runs = run_values(folder, Path(settings["template"]).stem, settings["variables"])
        else:
            runs = [({"corner": "layout"}, {"area": magic_area(folder)})]
        for result, spec in parameter["spec"].items():
            entry = {"row": name, "result": result, "status": statuses[(display, result)], "unit": spec.get("unit", "")}

            # a stretch row's limits carry fail: false, which CACE reports as a pass whatever the figure
            if any(isinstance(spec.get(limit), dict) and spec[limit].get("fail") is False for limit in ("minimum", "maximum")):
                entry["status"] = "stretch, not judged"
            for limit in ("minimum", "maximum"):
                if limit in spec:
                    entry["limit"] = f"{'at least' if limit == 'minimum' else 'at most'} {spec[limit]['value']} {entry['unit']}"
                    value, conditions = worst(runs, result, limit)
                    scale = float(SCALES[entry["unit"]]) if entry["unit"] in SCALES else 1.0
                    entry["worst"] = value * scale
                    entry["where"] = where(conditions)
                    entry["runs"] = len(runs)
            rows.append(entry)
    return rows


def environment(kit, home):
    home = Path(home)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return os.environ | {"HOME": str(home.resolve()), "PDK": kit.pdk}


def run(path, kit, source="schematic", jobs=None, run_path=None, only=None):
    """CACE on the datasheet at path of the kit from one netlist source; its rows, and the run's folder and time."""
    kit_name = kit.name
    if source not in SOURCES:
        raise DesignError(f"unknown netlist source {source!r}; goorc cace runs {', '.join(SOURCES)}")
    if source != "schematic" and not kit.has_layout:
        raise DesignError(f"no {kit_name} layout yet, so CACE has no extracted netlist to read (goorc:layout_sg13g2)")
    if importlib.util.find_spec("cace") is None:
        raise DesignError(f"CACE is not installed in {sys.executable}; make installs it")
    path = Path(path)
    sheet = read(path)
    if sheet["PDK"] != kit.pdk:
        raise DesignError(f"{path}: the datasheet is of {sheet['PDK']}, not {kit.pdk}")
    skipped = plan(path, sheet, source, kit)
    if only:
        unknown = set(only) - set(sheet["parameters"])
        if unknown:
            raise DesignError(f"{path}: no row {', '.join(sorted(unknown))}")
        skipped |= {name: "not asked for" for name in sheet["parameters"] if name not in only}
    root = project_root(path, sheet)
    run_path = Path(run_path or root / "build" / "cace" / kit_name / source).resolve()
    shutil.rmtree(run_path, ignore_errors=True)
    run_path.mkdir(parents=True)

    # one parameter at a time, since xschem runs that start together may exit without a netlist
    command = [sys.executable, "-m", "cace", str(path.resolve()), "--source", source, "--jobs", str(jobs or os.cpu_count()),
               "--parallel-parameters", "1", "--run-path", str(run_path), "--no-progress-bar", "--no-plot"]
    runnable = [name for name in sheet["parameters"] if name not in skipped]
    if not runnable:
        raise DesignError("no row of the datasheet can run")
    command += ["--parameter", *runnable]
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=root, env=environment(kit, run_path / "home"), capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DesignError(f"CACE did not finish within {TIMEOUT_S} s") from None
    seconds = time.monotonic() - started
    (run_path / "cace.log").write_text(done.stdout + done.stderr)

    # CACE exits 2 where a row misses its limit, which the report gives row by row
    if done.returncode not in (0, 2):
        raise DesignError(f"CACE exited {done.returncode}; see {run_path / 'cace.log'}")
    folders = sorted(run_path.glob("RUN_*"))
    if len(folders) != 1:
        raise DesignError(f"{run_path}: {len(folders)} CACE run folders, not one")
    rows = report(path, sheet, folders[0], skipped)
    folder = folders[0].relative_to(root) if folders[0].is_relative_to(root) else folders[0]
    return {"kit": kit_name, "source": source, "datasheet": str(path), "folder": str(folder),
            "seconds": round(seconds, 1), "jobs": jobs or os.cpu_count(), "rows": rows}


def write_report(found, target):
    """report.json and report.md of a CACE run."""
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    (target / "report.json").write_text(json.dumps(found, indent=1) + "\n")
    lines = [f"# CACE on the {found['kit']} {found['source']}", "",
             f"Datasheet {found['datasheet']}, run folder {found['folder']}, {found['seconds']:.0f} s on {found['jobs']} jobs.", "",
             "| Row | Result | Limit | Worst | At | Runs | CACE |", "|---|---|---|---|---|---|---|"]
    for row in found["rows"]:
        if row["status"] == "not run":
            lines.append(f"| {row['row']} | {row['result']} | | | | | not run: {row['reason']} |")
            continue
        worst_text = f"{row['worst']:.4g} {row['unit']}" if "worst" in row else ""
        lines.append(f"| {row['row']} | {row['result']} | {row.get('limit', '')} | {worst_text} | {row.get('where', '')} "
                     f"| {row.get('runs', '')} | {row['status']} |")
    (target / "report.md").write_text("\n".join(lines) + "\n")
    return target / "report.md"


# CACE's result files and signoff's printout both carry about six digits, and the same deck on the same
# netlist agrees to those; 0.5%, or 0.001 in the unit of the figure (1 uV, 1 nA), leaves room for the
# solver's order of operations and no more
AGREEMENT_RELATIVE = 0.005
AGREEMENT_FLOOR = 0.001


def signoff_figures(text, bench, corner="tt"):
    """{figure: [values]} of the line that `signoff sim CONFIG BENCH --corner CORNER` prints for the bench."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise DesignError(f"signoff sim printed {len(lines)} lines of figures for {bench} at {corner}, not one")
    found = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+?)(?:\.\.(\S+))?", item.strip())
        if not match:
            raise DesignError(f"signoff sim: unparsed figure {item!r}")
        try:
            found[match[1]] = [float(value) for value in match.groups()[1:] if value is not None]
        except ValueError:
            raise DesignError(f"signoff sim: unparsed value in {item!r}") from None
    return found


def agreement(cace_values, signed, figures):
    """[(figure, CACE values, signoff values, agrees)] of each figure that a bench reports, in its unit.

    A figure that a bench prints twice, as the offset's early and late runs, is held as the least and the
    greatest value, as signoff prints it."""
    found = []
    for name in dict.fromkeys(figure["printed"] for figure in figures):
        columns = [figure for figure in figures if figure["printed"] == name]
        missing = [figure["column"] for figure in columns if figure["column"] not in cace_values]
        if missing:
            raise DesignError(f"CACE gave no result {', '.join(missing)}")
        if name not in signed:
            raise DesignError(f"signoff sim printed no figure {name}")
        scale = float(SCALES[columns[0]["unit"]])
        ours = sorted(cace_values[figure["column"]] * scale for figure in columns)
        theirs = sorted(signed[name])
        if len(ours) > 1:
            ours = [ours[0], ours[-1]]
        if len(theirs) == 1 and len(ours) == 2 and ours[0] == ours[1]:
            theirs = theirs * 2
        agrees = len(ours) == len(theirs) and all(
            abs(a - b) <= max(AGREEMENT_RELATIVE * abs(b), AGREEMENT_FLOOR) for a, b in zip(ours, theirs))
        found.append((name, ours, theirs, agrees))
    return found
