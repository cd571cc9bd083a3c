import re

from . import DesignError, plan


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
    stretch = plan.gate_pitch(diffusion, length, fingers) - length
    span += stretch / 2 if end else stretch
    pad = max(diffusion.pad - width, 0.0)
    return span * width + diffusion.pad * pad, 2 * (span + width) + 2 * pad


def geometry(kit, groups, layout):
    """{device: {"ad", "as", "pd", "ps"}} in um2 and um as the layout draws a plan.

    Each column is shared equally by the fingers on either side of it, and a dummy keeps its share."""
    found = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for name in plan.TERMINALS}
    for row in layout["rows"]:
        group = plan.group_of(groups, row["fingers"])
        width = plan.on_grid(group.w, kit.diffusion.width_grid)
        for columns in row["diffusions"]:
            for entry in columns:
                sides = entry["beside"]
                area, perimeter = column(kit.diffusion, width, group.l, len(columns) - 1, len(sides) == 1)
                for device, terminal in sides:
                    if device == "dummy":
                        continue
                    found[device]["a" + terminal] += area / len(sides)
                    found[device]["p" + terminal] += perimeter / len(sides)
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

    found = {name: {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for name in plan.TERMINALS}
    internal = {}
    pending = []
    for (drain, gate, source, body), values in fingers:
        if drain == gate == source == body:
            continue
        match = [name for name, device in plan.TERMINALS.items()
                 if device["g"] == gate and signature((device["d"], device["s"])) == signature((drain, source))]
        if len(match) != 1:
            raise DesignError(f"the extracted finger on {drain} {gate} {source} matches {len(match)} devices of the block")
        pending.append((match[0], drain, source, values))
        device = plan.TERMINALS[match[0]]
        for net, other in ((drain, source), (source, drain)):
            if net not in ports and other in ports:
                internal[net] = device["s"] if other == device["d"] else device["d"]
    for name, drain, source, values in pending:
        device = plan.TERMINALS[name]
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
    for name in plan.TERMINALS:
        if name not in found:
            lines.append(f"{name}: missing")
            continue
        for key in ("ad", "as", "pd", "ps"):
            if key not in found[name] or not isinstance(found[name][key], (int, float)):
                lines.append(f"{name}: no {key}")
            elif abs(found[name][key] - expected[name][key]) > tolerance * max(1.0, abs(expected[name][key])):
                lines.append(f"{name} {key}: {found[name][key]:.4f}, the rule gives {expected[name][key]:.4f}")
    return lines
