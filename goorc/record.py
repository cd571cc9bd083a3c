import json
import math
import os
import subprocess
import time
import tomllib
from pathlib import Path

from . import DesignError, kits, signed, sizing, study, window

# the rows that the bound of the load window takes together, the detection against the residue
DETECTION_ROWS = ("detect", "offset")
RESIDUE_ROWS = ("reject_template_mc", "reject_input_mc", "reject_template_mc_extremes", "reject_input_mc_extremes")
RATIO_NEEDED = 4.0


def name(kit_name, number):
    return f"{kit_name}-attempt-{number}"


def places(setting, number):
    root, kit_name = setting.root, setting.kit.name
    return {"intent": root / "design" / kit_name / "attempts" / f"{number}.toml",
            "build": kits.build_folder(root, kit_name) / "attempts" / str(number),
            "signoff": root / "build" / "signoff" / name(kit_name, number),
            "limits": setting.limits,
            "record": root / "doc" / "attempts" / f"{kit_name}-{number}.md"}


def sign_off(setting, number):
    """Run the sign-off of an attempt and keep its command, commit, cores, wall time and verdict beside its build."""
    root = setting.root
    where = places(setting, number)
    command = ["signoff", "run", f"signoff/attempts/{setting.kit.name}.toml", "-D", f"attempt={number}"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True).stdout
    start = time.monotonic()
    verdict = None
    with subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as done:
        for line in done.stdout:
            print(line, end="", flush=True)
            if line.startswith("SIGNOFF "):
                verdict = line.split()[1]
    wall = time.monotonic() - start
    run = {"command": " ".join(command), "commit": commit + ("+" if changed.strip() else ""),
           "cores": len(os.sched_getaffinity(0)), "wall_s": round(wall, 1),
           "verdict": verdict or f"none (exit {done.returncode})"}
    (where["build"] / "signoff-run.json").write_text(json.dumps(run, indent=2) + "\n")
    return run, done.returncode


def binding(limits_path):
    """The rows of a limits file that gate a release."""
    limits = tomllib.loads(Path(limits_path).read_text())
    rows = []
    for spec in limits["spec"]:
        if spec.get("stretch") or ("min" not in spec and "max" not in spec):
            continue
        rows.append({"name": spec["name"], "about": spec.get("about", ""), "unit": spec.get("unit", ""),
                     "min": spec.get("min"), "max": spec.get("max")})
    return rows


def corner_of(where):
    return where.split(" sample ")[0]


def worst(rows, row):
    """The worst value of a row over its corners and samples, with where it stood, or None without a figure.

    A max row is judged by magnitude, since a figure that meets a lone max only by being negative fails;
    a min row by the value itself."""
    found = [entry for entry in rows if entry["row"] == row["name"]]
    if not found:
        return None
    if row["max"] is not None:
        pick = max(found, key=lambda entry: abs(entry["value"]))
        return {"value": abs(pick["value"]), "where": pick["where"], "netlist": pick["netlist"]}
    pick = min(found, key=lambda entry: entry["value"])
    return {"value": pick["value"], "where": pick["where"], "netlist": pick["netlist"]}


def at_corner(rows, name, corner, pick):
    """The least or greatest figure of a row at one corner, samples included, or None."""
    found = [entry["value"] for entry in rows if entry["row"] == name and corner_of(entry["where"]) == corner]
    return pick(found) if found else None


def judged(row, found, scale):
    """Met, the margin or shortfall as a factor, and the worst value in the row's unit."""
    if found is None:
        return {"met": False, "factor": None, "shown": None}
    value = found["value"] / scale
    if row["max"] is not None:
        met = value <= row["max"] and (row["min"] is None or value >= row["min"])
        factor = value / row["max"] if row["max"] else math.inf
    else:
        met = value >= row["min"]
        factor = row["min"] / value if value > 0 else math.inf
    return {"met": met, "factor": factor, "shown": value}


def scale_of(unit):
    return signed.UNITS.get(unit, 1.0)


def limiting(row, corner, window_study, sizes_table):
    """What sets a row's worst figure, from the study and the sizes."""
    entry = window_study["corners"].get(corner) if corner else None
    name = row["name"]
    if entry is None:
        if name == "area":
            return "the drawn block's bounding box" if corner else "no layout, so no bounding box"
        return "no figure of the study at this corner"
    regeneration = entry["regeneration"]
    if name in DETECTION_ROWS:
        charges = entry["charges"]
        aligned = abs(charges["aligned"]["charge"])
        kept = "" if name == "detect" or not aligned else (
            f"an echo 2 ns off keeps {min(abs(charges['early']['charge']), abs(charges['late']['charge'])) / aligned:.0%} of the charge; ")
        return (f"{kept}tau {entry['tau'] * 1e9:.1f} ns against the 10 ns to the sampling instant; the aligned charge gives "
                f"{aligned / entry['capacitance'] * 1e3:.0f} mV over {entry['capacitance'] * 1e15:.0f} fF, G {regeneration['gain']:.2f}")
    if name in RESIDUE_ROWS:
        samples = entry.get("samples") or 0
        current = window.worst_of(samples) * entry["offset_sigma"] if samples else entry["offset_sigma"]
        return (f"offset current {current * 1e6:.1f} uA, the worst of {samples} ({entry['shares']['quad']:.0%} from the quad), "
                f"over g_diff {entry['g_diff'] * 1e6:.0f} uS")
    if name in ("reject_template", "reject_input"):
        return "no mismatch, so only the balanced circuit's own asymmetry"
    if name == "reset":
        return f"the reset switch of {sizes_table['choices']['reset']['on_conductance_us']:g} uS on {entry['capacitance'] * 1e15:.0f} fF"
    if name == "current":
        return f"the tail's {sizes_table['bias']['itail_ua']:g} uA and the {sizes_table['bias']['ibias_ua']:g} uA reference"
    if name == "area":
        return "the drawn block's bounding box"
    return ""


def bound_of(window_study):
    """The leaky integrator's bound, the ceiling that this attempt's weakest G lifts it to, and the closed form that
    its corner spread of k* brings it down to."""
    leaky = window_study["bound"]
    found = study.topology_bound(leaky, {"attempt": study.summary(window_study)}, sizing.K_MARGIN)
    return {"leaky": leaky["ratio"], "ceiling": leaky["ratio"] * found["closed_gain"], "closed": found["closed"],
            "gain": found["closed_gain"], "spread": found["spread"]}


def open_items(report):
    """The failed items of a sign-off's report that no pending row covers, as check:item."""
    return [f"{check}:{item['name']}" for check, found in report.get("checks", {}).items()
            for item in found.get("items", []) if item.get("status") == "fail" and "pending" not in item]


def reason(intent_path):
    """The intent's first comment line, which says what the analysis chose it for."""
    for line in Path(intent_path).read_text().splitlines():
        if line.startswith("#"):
            return line.lstrip("# ").strip()
    raise DesignError(f"{intent_path}: no comment line says what the analysis chose the attempt for")


def number_text(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def lines(setting, number):
    """The record of an attempt as markdown lines."""
    root, kit_name = setting.root, setting.kit.name
    where = places(setting, number)
    window_study = signed.read_json(where["build"] / "window.json", "load-window study; run make predict first")
    sizes_table = signed.read_json(where["build"] / "sizes.json", "sizes file")
    run = signed.read_json(where["build"] / "signoff-run.json", "record of the sign-off run; run make signoff-attempt first")
    rows = signed.read(where["signoff"] / "spec" / "values.csv")
    report = signed.read_json(where["signoff"] / "report.json", "sign-off report")
    label = {"sky130": "SKY130", "sg13g2": "SG13G2"}.get(kit_name, kit_name)
    bound = bound_of(window_study)
    corners = list(window_study["corners"])

    out = [f"# {label} attempt {number}", "",
           f"This record is written by `python3 -m goorc record {kit_name} {number}` from the design intent, the goorc window "
           f"study that `make predict KIT={kit_name} ATTEMPT={number}` ran and the figures of the sign-off below. "
           "Edit the generator, not the record.", "",
           "## Design intent", "",
           f"The intent is `{where['intent'].relative_to(root).as_posix()}`. The analysis chose it as {reason(where['intent'])}.", "",
           "| Group | Choices | Fingers x width / length (um) |", "|---|---|---|"]
    for group, choice in sizes_table["choices"].items():
        drawn = sizes_table["groups"].get(group)
        shown = ", ".join(f"{key} {value:g}" for key, value in choice.items())
        size = f"{drawn['nf']} x {drawn['w']:g} / {drawn['l']:g}" if drawn else ""
        out.append(f"| {group.replace('_', ' ')} | {shown} | {size} |")
    bias = sizes_table["bias"]
    tail = sizes_table["groups"]["tail"]
    out += [f"| tail | | {tail['nf']} x {tail['w']:g} / {tail['l']:g} |", "",
            f"The tail carries {bias['itail_ua']:g} uA from a {bias['ibias_ua']:g} uA reference, the echo's common mode is "
            f"{bias['vcm_rf']:g} V and the template's {bias['vcm_lo']:g} V.", "",
            "## Sign-off run", "",
            "| Command | Commit | Cores | Wall time | Verdict |", "|---|---|---|---|---|",
            f"| `{run['command']}` | {run['commit']} | {run['cores']} | {run['wall_s'] / 60:.1f} min | {run['verdict']} |", ""]
    uncovered = open_items(report)
    if run["verdict"] == "OPEN":
        out += ["Every item that failed is covered by a row of `signoff/pending`, whose keys of the kit's name cover the attempt's run.", ""]
    elif uncovered:
        out += ["The items that failed with no pending row to cover them are " + ", ".join(f"`{item}`" for item in uncovered) + ".", ""]
    if any(entry["netlist"] == "schematic" for entry in rows):
        out += ["The figures come from the schematic, where no layout exists, and each row below stands for its item ROW/schematic.", ""]
    out += [
            "## Predicted and signed-off figures", "",
            "The predictions are goorc window's with the load that follows the template. The offset is the smaller of the "
            "early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.", "",
            "| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | "
            "worst residue predicted, signed (mV) |", "|---" * 8 + "|"]
    for corner in corners:
        entry = window_study["corners"][corner]
        regeneration = entry["regeneration"]
        detect = at_corner(rows, "detect", corner, min)
        offset = at_corner(rows, "offset", corner, lambda found: min(abs(value) for value in found))
        residues = [value for name in RESIDUE_ROWS if (value := at_corner(rows, name, corner, lambda found: max(abs(v) for v in found))) is not None]
        residue_predicted = number_text(regeneration["residue"] * 1e3) if "residue" in regeneration else ""
        k_star = window_study["regimes"][corner]["k_star"]
        out.append(f"| {corner} | {entry['k']:.4f} | {number_text(k_star, 4)} | {entry['tau'] * 1e9:.1f} | {regeneration['gain']:.3f} | "
                   f"{regeneration['detect'] * 1e3:.1f}, {number_text(detect and detect * 1e3)} | "
                   f"{regeneration['offset'] * 1e3:.1f}, {number_text(offset and offset * 1e3)} | "
                   f"{residue_predicted}{', ' if residue_predicted or residues else ''}{number_text(max(residues) * 1e3) if residues else ''} |")
    regenerative = window_study["regenerative"]
    out += ["", f"Predicted: worst detection {regenerative['worst_detect'] * 1e3:.1f} mV, worst residue "
                f"{regenerative['worst_residue'] * 1e3:.1f} mV, ratio {regenerative['ratio']:.3f}. The window's highest k is "
                f"{window_study['window']['k_max']:.4f}, set at {window_study['window']['k_max_corner']}, and k* at rest spreads by "
                f"{window_study['window']['k_star_rest_spread']:.4f} over the corners.", "",
            "## Binding rows", "",
            "| Row | Limit | Worst | Where | Netlist | Met | Limited by |", "|---|---|---|---|---|---|---|"]
    results = {}
    for row in binding(where["limits"]):
        found = worst(rows, row)
        verdict = judged(row, found, scale_of(row["unit"]))
        results[row["name"]] = row | verdict | {"found": found}
        limit = f"{'at least' if row['min'] is not None else 'at most'} {row['min'] if row['min'] is not None else row['max']:g} {row['unit']}"
        corner = corner_of(found["where"]) if found else None
        if found is None:
            out.append(f"| {row['name']} | {limit} | no figure | | | no | {limiting(row, None, window_study, sizes_table)} |")
            continue
        out.append(f"| {row['name']} | {limit} | {verdict['shown']:.4g} {row['unit']} | {found['where']} | {found['netlist']} | "
                   f"{'yes' if verdict['met'] else 'no'} | {limiting(row, corner, window_study, sizes_table)} |")

    detect = [results[name]["shown"] for name in ("detect",) if results.get(name, {}).get("shown") is not None]
    residue = [results[name]["shown"] for name in RESIDUE_ROWS if results.get(name, {}).get("shown") is not None]
    unmet = [result for result in results.values() if not result["met"]]
    out += ["", "## Out of reach", ""]
    if not unmet:
        out += ["The attempt meets every binding row."]
        return out
    out += [f"The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at "
            f"most {bound['leaky']:.3f}. This attempt's weakest G of {bound['gain']:.3f} {'lifts' if bound['gain'] >= 1 else 'lowers'} "
            f"that ceiling to {bound['ceiling']:.3f}, "
            f"and its corner spread of k* of {bound['spread']:.4f} brings the closed form down to {bound['closed']:.3f}, against the "
            f"{RATIO_NEEDED:g} that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.", "",
            "| Row | Worst | Limit | Short by | Against the bound |", "|---|---|---|---|---|"]
    for result in unmet:
        if result["found"] is None:
            out.append(f"| {result['name']} | no figure | | | not measured, so not shown out of reach |")
            continue
        limit = result["min"] if result["min"] is not None else result["max"]
        if result["name"] in DETECTION_ROWS:
            reach = (f"with the residue at 50 mV the ceiling allows at most {bound['ceiling'] * 50:.1f} mV, short by "
                     f"{limit / (bound['ceiling'] * 50):.1f}")
        elif result["name"] in RESIDUE_ROWS:
            reach = (f"with the detection at 200 mV the ceiling needs a residue of at least {200 / bound['ceiling']:.0f} mV, "
                     f"{200 / bound['ceiling'] / limit:.1f} times the limit")
        else:
            reach = "not a row of the bound, so not shown out of reach"
        short = f"{result['factor']:.1f}" if math.isfinite(result["factor"]) else "wrong sign"
        out.append(f"| {result['name']} | {result['shown']:.4g} {result['unit']} at {result['found']['where']} | {limit:g} {result['unit']} | "
                   f"{short} | {reach} |")
    if detect and residue and max(residue) > 0:
        ratio = min(detect) / max(residue)
        closed = "under" if ratio <= bound["closed"] else "over"
        out += ["", f"The signed-off ratio of worst detection to worst residue is {ratio:.3f}, {closed} the closed form of {bound['closed']:.3f}"
                + (f" and under the ceiling of {bound['ceiling']:.3f}." if ratio <= bound["ceiling"] else
                   f" and over the ceiling of {bound['ceiling']:.3f}, which the bound does not allow, so the bound is in doubt.")]
    return out


def write(setting, number):
    where = places(setting, number)
    text = lines(setting, number)
    where["record"].parent.mkdir(parents=True, exist_ok=True)
    where["record"].write_text("\n".join(text) + "\n")
    return where["record"]
