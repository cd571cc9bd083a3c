import math
import re

from . import DesignError, topology

TERMINALS = {name: {"group": group, "d": d, "g": g, "s": s, "b": b} for name, group, d, g, s, b in topology.DEVICES}

# row groups of the layout generator, the devices each holds and the most rows it may fold into
PAIRS = {"input": ("MIP", "MIN"), "load_cross": ("MLXP", "MLXN"), "load_diode": ("MLDP", "MLDN")}
MAX_ROWS = 4
FOLDED = ("mirror", "input", "load_cross", "load_diode")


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
    """Two devices of one group, the second outermost in odd rows, with drains at both ends of every row."""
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


def limit(groups, row_group):
    """The most rows the layout generator folds a row group into."""
    name = {"mirror": "tail", "input": "input", "load_cross": "load_cross", "load_diode": "load_diode"}[row_group]
    return min(MAX_ROWS, max(1, groups[name].nf // 2))


def plan(groups, rows):
    """{row group: [row, ...]} with each row a list of (device, gate, left net, right net), as the layout
    generator places the fingers; rows maps a folded row group to its row count."""
    for name, count in rows.items():
        if name not in FOLDED:
            raise DesignError(f"no row group {name}; the folded ones are {', '.join(FOLDED)}")
        if not 1 <= count <= limit(groups, name):
            raise DesignError(f"{name} folds into 1 to {limit(groups, name)} rows, not {count}")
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


def on_grid(value, grid):
    """A value on a grid, halves rounded up as the generators round them."""
    return round(math.floor(value / grid + 0.5 + 1e-6) * grid, 6)


def column(diffusion, width, length, fingers, end):
    """(area in um2, perimeter in um) of one source or drain column of a diffusion of fingers, gate edges included.

    Under the contact pad's side a finger gets a wider column with the pad standing out above and below it."""
    if width >= diffusion.pad - 1e-9:
        span = diffusion.end if end else diffusion.inner
    elif diffusion.narrow_end is None:
        raise DesignError(f"a finger of {width:g} um is under the {diffusion.pad:g} um contact pad, which this kit's generator "
                          "draws otherwise")
    else:
        span = diffusion.narrow_end if end else diffusion.narrow_inner
    if fingers > 1 and length < diffusion.stretch_length:
        stretch = 2 * on_grid(diffusion.stretch_length / 2, diffusion.grid) - length
        span += stretch / 2 if end else stretch
    pad = max(diffusion.pad - width, 0.0)
    return span * width + diffusion.pad * pad, 2 * (span + width) + 2 * pad


def geometry(kit, groups, rows):
    """{device: {"ad", "as", "pd", "ps"}} in um2 and um as the layout draws the plan.

    Each column is shared equally by the fingers on either side of it, and a dummy keeps its share."""
    found = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for name in TERMINALS}
    for row_group, row_list in plan(groups, rows).items():
        for row in row_list:
            group = groups[TERMINALS[next(finger[0] for finger in row if finger[0] != "dummy")]["group"]]
            width = on_grid(group.w, kit.diffusion.width_grid)
            for segment in segments(row):
                nets = [segment[0][2]] + [finger[3] for finger in segment]
                for j, net in enumerate(nets):
                    sides = [segment[k] for k in (j - 1, j) if 0 <= k < len(segment)]
                    area, perimeter = column(kit.diffusion, width, group.l, len(segment), len(sides) == 1)
                    for finger in sides:
                        if finger[0] == "dummy":
                            continue
                        terminal = "d" if net == TERMINALS[finger[0]]["d"] else "s"
                        found[finger[0]]["a" + terminal] += area / len(sides)
                        found[finger[0]]["p" + terminal] += perimeter / len(sides)
    return {name: {key: round(value, 6) for key, value in values.items()} for name, values in found.items()}


SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix, 1.5k for 1500."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise DesignError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def extracted(text, ports):
    """{device: {"ad", "as", "pd", "ps"}} summed over the fingers of an ext2spice netlist of the block.

    Internal nets carry generated names there, so each finger is known by its gate and by the ports among
    its source and drain, and the internal nets are then named after the devices that reach them."""
    fingers = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        values = {key.lower(): spice_number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        fingers.append((words[1:5], values))

    def signature(nets):
        return frozenset(net if net in ports else "" for net in nets)

    found = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for name in TERMINALS}
    internal = {}
    pending = []
    for (drain, gate, source, body), values in fingers:
        if drain == gate == source == body:
            continue
        match = [name for name, device in TERMINALS.items()
                 if device["g"] == gate and signature((device["d"], device["s"])) == signature((drain, source))]
        if len(match) != 1:
            raise DesignError(f"the extracted finger on {drain} {gate} {source} matches {len(match)} devices of the block")
        pending.append((match[0], drain, source, values))
        device = TERMINALS[match[0]]
        for net, other in ((drain, source), (source, drain)):
            if net not in ports and other in ports:
                internal[net] = device["s"] if other == device["d"] else device["d"]
    for name, drain, source, values in pending:
        device = TERMINALS[name]
        named = [internal.get(net, net) for net in (drain, source)]
        if named == [device["d"], device["s"]]:
            sides = {"d": ("ad", "pd"), "s": ("as", "ps")}
        elif named == [device["s"], device["d"]]:
            sides = {"d": ("as", "ps"), "s": ("ad", "pd")}
        else:
            raise DesignError(f"an extracted finger of {name} runs from {named[0]} to {named[1]}")
        for terminal, (area, perimeter) in sides.items():
            found[name]["a" + terminal] += values.get(area, 0.0)
            found[name]["p" + terminal] += values.get(perimeter, 0.0)
    return {name: {key: round(value, 6) for key, value in values.items()} for name, values in found.items()}


def differences(expected, found, tolerance=1e-3):
    """Lines for each device figure that differs by more than tolerance in um2 or um."""
    lines = []
    for name in TERMINALS:
        if name not in found:
            lines.append(f"{name}: missing")
            continue
        for key in ("ad", "as", "pd", "ps"):
            if key not in found[name] or not isinstance(found[name][key], (int, float)):
                lines.append(f"{name}: no {key}")
            elif abs(found[name][key] - expected[name][key]) > tolerance * max(1.0, abs(expected[name][key])):
                lines.append(f"{name} {key}: {found[name][key]:.4f}, the rule gives {expected[name][key]:.4f}")
    return lines
