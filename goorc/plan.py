import itertools
import json
import math
from pathlib import Path

from . import DesignError, topology

TERMINALS = {name: {"group": group, "d": d, "g": g, "s": s, "b": b} for name, group, d, g, s, b in topology.DEVICES}

# row groups, the devices each holds and the most rows a folded one takes
PAIRS = {"input": ("MIP", "MIN"), "load_cross": ("MLXP", "MLXN"), "load_diode": ("MLDP", "MLDN")}
MAX_ROWS = 4
FOLDED = ("mirror", "input", "load_cross", "load_diode")
LIMITS = {"mirror": "tail", "input": "input", "load_cross": "load_cross", "load_diode": "load_diode"}

# the track and rail plan of the generator that draws each row group
ARRAYS = {"mirror_diode": "mirror", "mirror": "mirror", "input": "input", "quad": "quad", "reset": "reset",
          "load_cross": "load_cross", "load_diode": "load_diode"}


def _finger(name, left):
    """(device, gate, left net, right net) of one finger whose left column is on left."""
    device = TERMINALS[name]
    if left == device["d"]:
        return name, device["g"], device["d"], device["s"]
    return name, device["g"], device["s"], device["d"]


def _dummy(name):
    body = TERMINALS[name]["b"]
    return "dummy", body, body, body


def _chain(names, left):
    fingers = []
    for name in names:
        finger = _finger(name, left)
        fingers.append(finger)
        left = finger[3]
    return fingers


def pair_rows(first, second, fingers, rows):
    """Two devices of one group, the second outermost in odd rows, with drains at both ends of every row, so
    that every source column lies between a finger of each device."""
    found = []
    for r in range(rows):
        share = fingers // rows + (r < fingers % rows)
        outer, inner = (second, first) if r % 2 else (first, second)
        order = [inner if ((k + 1) // 2) % 2 else outer for k in range(2 * share)]
        found.append([_dummy(first)] + _chain(order, TERMINALS[outer]["d"]) + [_dummy(second)])
    return found


def _between(names, source, drain):
    for name in names:
        if TERMINALS[name]["s"] == source and TERMINALS[name]["d"] == drain:
            return name
    raise DesignError(f"no device of {' '.join(names)} runs from {source} to {drain}")


def quad_rows(fingers):
    """The quad in one row, each source column between the two devices that share it, the sources ABBA."""
    quad = ("MQ1", "MQ2", "MQ3", "MQ4")
    sources = (TERMINALS["MQ1"]["s"], TERMINALS["MQ3"]["s"])
    drains = (TERMINALS["MQ1"]["d"], TERMINALS["MQ2"]["d"])
    order = []
    for j in range(2 * fingers):
        source = sources[j % 4 in (1, 2)]
        order += [_between(quad, source, drains[j % 2]), _between(quad, source, drains[1 - j % 2])]
    return [[_dummy("MQ1")] + _chain(order, drains[0]) + [_dummy("MQ4")]]


def mirror_rows(names, counts, rows):
    """A mirror folded into rows, the diode's pairs spread through the tail's, odd fingers closing the last row."""
    tail, diode = names[0], names[1] if len(names) > 1 else None
    tail_pairs = counts[tail] // 2
    diode_pairs = counts[diode] // 2 if diode else 0
    found = []
    for r in range(rows):
        tail_share = tail_pairs // rows + (r < tail_pairs % rows)
        diode_share = diode_pairs // rows + (r >= rows - diode_pairs % rows)
        total = tail_share + diode_share
        slots = [tail] * total
        for i in range(diode_share):
            slots[int((i + 0.5) * total / diode_share)] = diode
        sequence = [name for name in slots for _ in range(2)]
        if r == rows - 1:
            sequence += [name for name in names if counts[name] % 2]
        found.append([_dummy(tail)] + _chain(sequence, TERMINALS[tail]["s"]) + [_dummy(tail)])
    return found


def reset_rows(fingers):
    return [_chain(["MR"] * fingers, TERMINALS["MR"]["d"])]


def same_size(groups, first, second):
    a, b = groups[TERMINALS[first]["group"]], groups[TERMINALS[second]["group"]]
    return (a.polarity, a.w, a.l) == (b.polarity, b.w, b.l)


def folds(kit, groups, row_group):
    """The row counts that a row group may fold into, in the steps of the kit's generator."""
    step = kit.floorplan.steps.get(row_group, 1) if kit.floorplan else 1
    most = min(MAX_ROWS, max(step, groups[LIMITS[row_group]].nf // 2))
    return list(range(step, most + 1, step))


def check_folds(kit, groups, given):
    for name, count in given.items():
        if name not in FOLDED:
            raise DesignError(f"no row group {name}; the folded ones are {', '.join(FOLDED)}")
        if count not in folds(kit, groups, name):
            raise DesignError(f"{name} folds into {', '.join(map(str, folds(kit, groups, name)))} rows, not {count}")


def fingers(kit, groups, rows):
    """{row group: [row, ...]}, each row a list of (device, gate, left net, right net) from left to right;
    rows maps a folded row group to its row count."""
    check_folds(kit, groups, rows)
    counts = {name: groups[device["group"]].nf for name, device in TERMINALS.items()}
    found = {"quad": quad_rows(counts["MQ1"]), "reset": reset_rows(counts["MR"])}
    for name, (first, second) in PAIRS.items():
        found[name] = pair_rows(first, second, counts[first], rows.get(name, 1))

    # a bias diode of the tail's size shares its rows, and one of another size has a row of its own
    if same_size(groups, "MB", "MT"):
        found["mirror"] = mirror_rows(("MT", "MB"), counts, rows.get("mirror", 1))
    else:
        found["mirror_diode"] = mirror_rows(("MB",), counts, 1)
        found["mirror"] = mirror_rows(("MT",), counts, rows.get("mirror", 1))
    return found


def segments(row):
    """The diffusions of a row: a new one starts wherever a finger's left net is not its neighbour's right."""
    found, current = [], []
    for finger in row:
        if current and current[-1][3] != finger[2]:
            found.append(current)
            current = []
        current.append(finger)
    found.append(current)
    return found


def columns(segment):
    """The source and drain columns of one diffusion: each column's net and the (device, terminal) of the
    fingers beside it, a dummy's terminal given as its body."""
    nets = [segment[0][2]] + [finger[3] for finger in segment]
    found = []
    for j, net in enumerate(nets):
        beside = []
        for finger in (segment[k] for k in (j - 1, j) if 0 <= k < len(segment)):
            if finger[0] == "dummy":
                beside.append(["dummy", "b"])
            else:
                beside.append([finger[0], "d" if net == TERMINALS[finger[0]]["d"] else "s"])
        found.append({"net": net, "beside": beside})
    return found


def on_grid(value, grid):
    """A value on a grid, halves rounded up as the generators round them."""
    return round(math.floor(value / grid + 0.5 + 1e-6) * grid, 6)


def gate_pitch(diffusion, length, fingers):
    """The drawn length of a gate in a diffusion of fingers, widened to the stretch length when short."""
    if fingers > 1 and length < diffusion.stretch_length:
        return 2 * on_grid(diffusion.stretch_length / 2, diffusion.grid)
    return length


def span(kit, group, row):
    """Distance in um from the first to the last source or drain column of a row."""
    floorplan = kit.floorplan
    found = [len(segment) * (gate_pitch(kit.diffusion, group.l, len(segment)) + kit.diffusion.inner) for segment in segments(row)]
    return round(sum(found) + (len(found) - 1) * floorplan.segment_pitch, 6)


def height(kit, row_group, group, row):
    """Height in um of a row from its lowest to its highest shape, gate rails and tracks included."""
    floorplan = kit.floorplan
    alternate = any(len(segment) > 1 and group.l < floorplan.alternate_below for segment in segments(row))
    style = "alternate" if alternate else "one side"
    margins = floorplan.margins.get((ARRAYS[row_group], style))
    if margins is None:
        raise DesignError(f"{kit.name}: no calibrated margins for a {ARRAYS[row_group]} row with gate contacts on {style}")
    return round(2 * on_grid(group.w / 2, kit.diffusion.grid) + sum(margins), 6)


def stack(found):
    """(row group, index) from the bottom row up: the mirror, the input pair, the quad and the reset switch
    in the p-well, then the cross rows' halves around the diode rows in the n-well, so that both load pairs
    have one centroid along the supply's drop."""
    order = [(name, j) for name in ("mirror_diode", "mirror", "input", "quad", "reset") for j in range(len(found.get(name, [])))]
    cross = len(found["load_cross"])
    split = (cross + 1) // 2
    order += [("load_cross", j) for j in range(split)]
    order += [("load_diode", j) for j in range(len(found["load_diode"]))]
    order += [("load_cross", j) for j in range(split, cross)]
    return order


def group_of(groups, row):
    return groups[TERMINALS[next(finger[0] for finger in row if finger[0] != "dummy")]["group"]]


def box(kit, groups, found):
    """Predicted bounding box of the core, {"width", "height", "area"} in um and um2."""
    floorplan = kit.floorplan
    widest = max(span(kit, group_of(groups, row), row) for rows in found.values() for row in rows)
    width = max(floorplan.channels, widest + 2 * floorplan.route_margin) + 2 * floorplan.side
    heights = [height(kit, name, group_of(groups, row), row) for name, rows in found.items() for row in rows]
    total = sum(heights) + len(heights) * (2 * floorplan.row_gap + floorplan.tap) + floorplan.ends
    return {"width": round(width, 4), "height": round(total, 4), "area": round(width * total, 2)}


def search(kit, groups, given):
    """The folds of least predicted area, with the row groups that given names held to its counts; the fewer
    rows of two equal areas."""
    names = [name for name in FOLDED if name not in given]
    best = None
    for counts in itertools.product(*(folds(kit, groups, name) for name in names)):
        rows = dict(given) | dict(zip(names, counts))
        area = box(kit, groups, fingers(kit, groups, rows))["area"]
        key = (area, sum(rows.values()))
        if best is None or key < best[0]:
            best = key, rows
    return best[1]


def make(kit, groups, given):
    """The layout plan of a sized design: the folds that given names or else the least predicted area, every
    row's fingers and diffusions in the stacking order, and the predicted bounding box."""
    check_folds(kit, groups, given)
    if kit.floorplan is None:
        rows = {name: given.get(name, 1) for name in FOLDED}
        chosen = "given by the intent, one row otherwise, as the kit has no calibrated floorplan"
    else:
        rows = search(kit, groups, given)
        chosen = "given by the intent" if set(given) == set(FOLDED) else "least predicted area where the intent gives none"
    found = fingers(kit, groups, rows)
    stacked = []
    for name, j in stack(found):
        row = found[name][j]
        group = group_of(groups, row)
        entry = {"group": name, "index": j, "array": ARRAYS[name], "polarity": group.polarity,
                 "fingers": [list(finger) for finger in row],
                 "diffusions": [columns(segment) for segment in segments(row)]}
        if kit.floorplan is not None:
            entry |= {"span": span(kit, group, row), "height": height(kit, name, group, row)}
        stacked.append(entry)
    return {"kit": kit.name, "folds": rows, "chosen": chosen, "given": dict(given), "rows": stacked,
            "box": box(kit, groups, found) if kit.floorplan is not None else None}


def write(found, folder):
    path = Path(folder) / "plan.json"
    path.write_text(json.dumps(found, indent=1) + "\n")
    return path


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: the layout plan is missing; run goorc size first")
    try:
        found = json.loads(path.read_text())
        for row in found["rows"]:
            for device, gate, left, right in row["fingers"]:
                if device != "dummy" and device not in TERMINALS:
                    raise KeyError(device)
            for diffusion in row["diffusions"]:
                for column in diffusion:
                    column["net"], [tuple(pair) for pair in column["beside"]]
            row["group"], row["array"]
        dict(found["folds"]), found["kit"]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: not a layout plan ({error!r})") from None
    return found
