import dataclasses
import json
import math
import re

from . import DesignError, intent, plan, schematic, sizes, sizing, steps, window
from .stimulus import REJECT_S, RELEASE_S, SAMPLE_S, TEMPLATE_CENTER_S

# the load lengths of the map, in um, from each kit's minimum to 1 um
LOAD_LENGTHS = {"sky130": (0.15, 0.25, 0.35, 0.5, 0.75, 1.0), "sg13g2": (0.13, 0.2, 0.3, 0.5, 0.75, 1.0)}

# k is placed this far under the window's top, so that the width rounding keeps the sizing's margin
PLACEMENT_SLACK = 0.002
PASSES = 3

# a group whose finger grows past the table's widest takes twice the fingers, at most this often
WIDENINGS = 2

# reference current scales of the tail-bias code, and template common-mode steps in V
TAIL_SCALES = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
VCM_LO_STEPS = (-0.1, -0.05, 0.0, 0.05, 0.1)


def with_choices(text, choices):
    """The intent text with key = value replaced inside the named tables, {(table, key): value}."""
    for (table, key), value in choices.items():
        pattern = rf"(?ms)(^\[{re.escape(table)}\]\n(?:(?!^\[).)*?^{key} = )[^\n]*"
        text, count = re.subn(pattern, lambda match: f"{match[1]}{value:g}", text)
        if count != 1:
            raise DesignError(f"the intent has no {key} in [{table}]")
    return text


def build_point(setting, place, text, workers=None):
    """Size, netlist and study one intent under place, with the setting's limits file and tables; the study's figures."""
    path = place / "design" / setting.kit.name / "correlator.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    built = setting.under(place)
    steps.size(built, path)
    schematic.netlist(sizes.load(built.build / "sizes.json"), setting.kit, built.build)
    return window.run(built, workers)[0]


def candidates(setting, workers=None):
    """The study of each candidate intent in design/KIT/candidates, each built under candidates/NAME in the
    setting's build folder."""
    found = {}
    for path in sorted((setting.root / "design" / setting.kit.name / "candidates").glob("*.toml")):
        found[path.stem] = build_point(setting, setting.build / "candidates" / path.stem, path.read_text(), workers)
    return found


def load_point(setting, length, workers=None):
    """The drawn design with its loads at length and k placed under the top of its own window."""
    place = setting.build / "map" / f"load-{length:g}"
    path = setting.root / "design" / setting.kit.name / "correlator.toml"
    base = path.read_text()
    design = intent.read(path, setting.kit)
    diode, cross = design.groups["load_diode"], design.groups["load_cross"]

    # loads longer than drawn take more fingers, as their width grows with the length at a given gm/ID
    stretch = max(1.0, length / diode["l"])
    fingers = {"load_diode": 2 * math.ceil(diode["nf"] * stretch / 2), "load_cross": 2 * math.ceil(cross["nf"] * stretch / 2)}
    text = with_choices(base, {("group.load_diode", "l"): length, ("group.load_diode", "nf"): fingers["load_diode"],
                               ("group.load_cross", "nf"): fingers["load_cross"]})

    # first placement from the predicted k*, then from the swept one
    shaped = dataclasses.replace(design, groups=design.groups | {"load_diode": diode | {"l": length, "nf": fingers["load_diode"]},
                                                                 "load_cross": cross | {"nf": fingers["load_cross"]}})
    try:
        _, _, predictions, _ = sizing.run(shaped, setting)
        k = min(found["load"]["k_star"] for found in predictions.values()) - sizing.K_MARGIN - 0.01
    except DesignError:
        k = cross["k"]
    for _ in range(PASSES + WIDENINGS):
        try:
            found = build_point(setting, place, with_choices(text, {("group.load_cross", "k"): round(k, 4)}), workers)
        except DesignError as error:
            swept = [float(value) for value in re.findall(r"swept k\* = ([0-9.]+)", str(error))]
            wide = re.match(r"(\w+): .*outside the table's", str(error))
            if swept:
                k = min(swept) - sizing.K_MARGIN - PLACEMENT_SLACK
            elif wide and wide[1] in design.groups and "nf" in design.groups[wide[1]]:
                text = with_choices(text, {(f"group.{wide[1]}", "nf"): 2 * int(re.search(
                    rf"(?ms)^\[group\.{wide[1]}\]\n(?:(?!^\[).)*?^nf = (\d+)", text)[1])})
            else:
                raise
            continue
        top = found["window"]["k_max"] - PLACEMENT_SLACK
        if abs(top - found["k_drawn"]) < 0.003:
            return found
        k += top - found["k_drawn"]
    raise DesignError(f"k of the {length:g} um loads did not settle under the window's top in {PASSES} passes")


def summary(found):
    """The figures of one map point that the bound needs."""
    corners = found["corners"]
    regenerative = found["regenerative"]
    return {"k": found["k_drawn"], "k_max": found["window"]["k_max"], "spread": found["window"]["k_star_rest_spread"],
            "worst_detect": regenerative["worst_detect"], "worst_residue": regenerative["worst_residue"],
            "ratio": regenerative["ratio"],
            "gain": {name: entry["regeneration"]["gain"] for name, entry in corners.items()},
            "tau": {name: entry["tau"] for name, entry in corners.items()},
            "capacitance": {name: entry["capacitance"] for name, entry in corners.items()},
            "detect": {name: entry["regeneration"]["detect"] for name, entry in corners.items()},
            "residue": {name: entry["regeneration"]["residue"] for name, entry in corners.items() if "residue" in entry["regeneration"]}}


def load_map(setting, workers=None, lengths=None):
    """{length: summary} over the load lengths, written to map.json in the setting's build folder."""
    found = {}
    for length in lengths or LOAD_LENGTHS[setting.kit.name]:
        try:
            found[f"{length:g}"] = summary(load_point(setting, length, workers))
        except DesignError as error:
            found[f"{length:g}"] = {"refused": str(error).splitlines()[0]}
    (setting.build / "map.json").write_text(json.dumps(window.plain(found), indent=2) + "\n")
    return found


def topology_bound(leaky, points, margin):
    """The bound with G over the load map, in closed form and as simulated.

    With k margin under the smallest k* at rest and k* spread by spread over the corners, tau at the fastest
    corner is margin/(spread + margin) of tau at the slowest, so the best ratio, at the slowest tau of
    delay (spread + margin)/margin, is the leaky integrator's bound times G times margin/(spread + margin)."""
    built = {length: point for length, point in points.items() if "refused" not in point}
    if not built:
        raise DesignError("no point of the load map was built")
    closed = {length: leaky["ratio"] * min(point["gain"].values()) * margin / (point["spread"] + margin)
              for length, point in built.items()}
    gains = {length: min(point["gain"].values()) for length, point in built.items()}
    best_closed = max(closed, key=closed.get)
    best_gain = max(gains, key=gains.get)
    best_ratio = max(built, key=lambda length: built[length]["ratio"])
    best_detect = max(built, key=lambda length: built[length]["worst_detect"])
    return {"leaky": leaky["ratio"], "gain": gains[best_gain], "gain_length": best_gain,
            "without_spread": leaky["ratio"] * gains[best_gain],
            "closed": closed[best_closed], "closed_length": best_closed, "spread": built[best_closed]["spread"],
            "closed_gain": gains[best_closed], "factor": 4 / closed[best_closed],
            "map_ratio": built[best_ratio]["ratio"], "map_ratio_length": best_ratio,
            "map_detect": built[best_detect]["worst_detect"], "map_detect_length": best_detect,
            "map_factor": 4 / built[best_ratio]["ratio"], "detect_factor": 0.2 / built[best_detect]["worst_detect"]}


def tail_codes(setting):
    """Per corner, the predicted k* at rest and the leaky detection and residue factors over the reference
    current scales and the template common-mode steps, from the equations of the sizing."""
    design = intent.read(setting.root / "design" / setting.kit.name / "correlator.toml", setting.kit)
    table = sizes.load(setting.build / "sizes.json")
    groups = sizes.groups_of(table)
    layout = plan.load(setting.build / "plan.json")
    found = {}
    for corner in setting.corners:
        devices = sizing.Devices(setting, corner)
        rows = []
        for scale in TAIL_SCALES:
            for step in VCM_LO_STEPS:
                bias = design.bias | {"reference_current_ua": design.bias["reference_current_ua"] * scale,
                                      "vcm_lo": design.bias["vcm_lo"] + step}
                try:
                    point = sizing.predict(dataclasses.replace(design, bias=bias), groups, layout, devices)
                except (DesignError, ValueError) as error:
                    rows.append({"scale": scale, "step": step, "refused": str(error).splitlines()[0]})
                    continue
                load = point["load"]
                rows.append({"scale": scale, "step": step, "k": sizing.drawn_k(groups, point), "k_star": load["k_star"],
                             "gm_diode": point["devices"]["MLDP"]["gm"], "gm_input": point["devices"]["MIP"]["gm"],
                             "quad_gds": point["devices"]["MQ2"]["gds"], "capacitance": load["c_node"],
                             "supply": point["supply"]})
        found[corner["name"]] = rows
    return found


def recentred(codes, key, drawn):
    """The spread of k* at rest over the corners at the drawn setting, and the least spread that a setting
    chosen per corner from the rows of codes reaches, with the target k* and each corner's setting."""
    ranges = {}
    for corner, rows in codes.items():
        usable = [row for row in rows if "refused" not in row and row[key["other"]] == key["fixed"]]
        if not usable:
            raise DesignError(f"no usable {key['name']} setting at {corner}")
        ranges[corner] = {row[key["name"]]: row["k_star"] for row in usable}
    at_drawn = [values[drawn] for values in ranges.values() if drawn in values]
    if len(at_drawn) != len(ranges):
        raise DesignError(f"the drawn {key['name']} setting is missing at some corner")
    low = max(min(values.values()) for values in ranges.values())
    high = min(max(values.values()) for values in ranges.values())
    target = (low + high) / 2 if low <= high else high + (low - high) / 2
    chosen = {corner: min(values, key=lambda setting: abs(values[setting] - target)) for corner, values in ranges.items()}
    reached = [ranges[corner][setting] for corner, setting in chosen.items()]
    return {"spread": max(at_drawn) - min(at_drawn), "least_spread": max(reached) - min(reached), "target": target,
            "chosen": chosen, "ranges": {corner: (min(values.values()), max(values.values())) for corner, values in ranges.items()}}


def rescaled(codes, key, found, drawn, window_study, margin):
    """The drawn design's regenerative rows with the setting of found chosen at each corner and k moved to
    the new window's top, scaled from the study of the drawn design by the leaky integrator's equations.

    G follows exp(integral of the quad's conductance fall over C), so ln G scales with the quad's gds over
    C; the detection scales with G gm_in/C exp(-dt/tau) and the residue with gm_in tau/C (1 - exp(-T/tau))."""
    dt, hold = SAMPLE_S - TEMPLATE_CENTER_S, REJECT_S - RELEASE_S
    points = {}
    for corner, rows in codes.items():
        by_setting = {row[key["name"]]: row for row in rows if "refused" not in row and row[key["other"]] == key["fixed"]}
        points[corner] = (by_setting[drawn], by_setting[found["chosen"][corner]])
    top = min(new["k_star"] for _, new in points.values()) - margin
    figures = {}
    for corner, (old, new) in points.items():
        entry = window_study["corners"][corner]
        regenerative = entry["regeneration"]
        k = top
        tau_old = old["capacitance"] / (old["gm_diode"] * (old["k_star"] - old["k"]))
        tau_new = new["capacitance"] / (new["gm_diode"] * (new["k_star"] - k))
        gain_old = regenerative["gain"]
        gain_new = math.exp(math.log(gain_old) * (new["quad_gds"] / old["quad_gds"]) * (old["capacitance"] / new["capacitance"]))
        detect = regenerative["detect"] * (gain_new / gain_old) * (new["gm_input"] / old["gm_input"]) * (
            old["capacitance"] / new["capacitance"]) * math.exp(-dt / tau_new + dt / tau_old)
        figures[corner] = {"k_star": new["k_star"], "tau": tau_new, "gain": gain_new, "detect": detect}
        if "residue" in regenerative:
            figures[corner]["residue"] = regenerative["residue"] * (new["gm_input"] / old["gm_input"]) * (
                tau_new / new["capacitance"]) / (tau_old / old["capacitance"]) * (1 - math.exp(-hold / tau_new)) / (1 - math.exp(-hold / tau_old))
    worst_detect = min(value["detect"] for value in figures.values())
    worst_residue = max(value["residue"] for value in figures.values() if "residue" in value)
    return {"k": top, "corners": figures, "worst_detect": worst_detect, "worst_residue": worst_residue,
            "ratio": worst_detect / worst_residue}


TAIL = {"name": "scale", "other": "step", "fixed": 0.0}
TEMPLATE = {"name": "step", "other": "scale", "fixed": 1.0}
