import json
import math
from pathlib import Path

from . import DesignError, diffusion, sizes

# the nodes of the differential half circuit and the nets of each, whose coupling to each other counts twice
NODES = {"out": ("out_p", "out_n"), "x": ("xp", "xn")}


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} is {value!r}, not a number of 0 or more")
    return float(value)


def load(path, kit):
    """The wiring file that the layout generator writes: each net's area and perimeter per layer, the
    couplings by facing length and spacing, and each device's junction geometry."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no wiring file")
    try:
        record = json.loads(path.read_text())
        nets = {}
        for net, layers in record["nets"].items():
            nets[net] = {}
            for layer, shape in layers.items():
                if layer not in kit.layers:
                    raise ValueError(f"net {net} lies on {layer}, which is none of {', '.join(kit.layers)}")
                nets[net][layer] = {key: _number(shape[key], f"the {key} of {net} on {layer}") for key in ("area", "perimeter")}
        couplings = []
        for entry in record["couplings"]:
            pair = entry["nets"]
            if not isinstance(pair, list) or len(pair) != 2 or pair[0] == pair[1] or not all(isinstance(net, str) for net in pair):
                raise ValueError(f"a coupling joins {pair!r}, not two nets")
            if entry["layer"] not in kit.layers:
                raise ValueError(f"a coupling lies on {entry['layer']!r}, which is none of {', '.join(kit.layers)}")
            length, spacing = _number(entry["length"], "a coupling's length"), _number(entry["spacing"], "a coupling's spacing")
            if spacing == 0:
                raise ValueError(f"the coupling of {pair[0]} and {pair[1]} has no spacing")
            couplings.append({"nets": pair, "layer": entry["layer"], "length": length, "spacing": spacing})
        devices = {name: {key: _number(values[key], f"{key} of {name}") for key in sizes.JUNCTION_KEYS}
                   for name, values in record["devices"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DesignError(f"{path}: garbled wiring file ({error})") from None
    return {"nets": nets, "couplings": couplings, "devices": devices}


def capacitances(kit, record):
    """({net: farads to the substrate}, [(net, net, farads)]) of a wiring record."""
    ground = {net: 1e-18 * sum(kit.layers[layer].area * shape["area"] + kit.layers[layer].fringe * shape["perimeter"]
                               for layer, shape in layers.items())
              for net, layers in record["nets"].items()}
    couplings = []
    for entry in record["couplings"]:
        layer = kit.layers[entry["layer"]]
        couplings.append((*entry["nets"], 1e-18 * layer.sidewall * entry["length"] / (entry["spacing"] + layer.offset)))
    return ground, couplings


def per_net(kit, record):
    """{net: farads} of each net's wiring, its couplings taken to ground."""
    ground, couplings = capacitances(kit, record)
    found = dict(ground)
    for a, b, farads in couplings:
        for net in (a, b):
            found[net] = found.get(net, 0.0) + farads
    return found


def half_circuit(kit, record):
    """{node: farads} of the wiring at out and x in the differential half circuit.

    A coupling between the two nets of a node counts twice, since they swing apart, and any other
    coupling counts once, the far net standing still."""
    ground, couplings = capacitances(kit, record)
    found = {}
    for node, pair in NODES.items():
        total = sum(ground.get(net, 0.0) for net in pair) / 2
        for a, b, farads in couplings:
            if {a, b} == set(pair):
                total += 2 * farads
            else:
                total += farads * ((a in pair) + (b in pair)) / 2
        found[node] = total
    return found


def drawn(setting, table):
    """({node: farads} of the drawn wiring in the half circuit, a line that says where it comes from), from the
    setting's build folder.

    A kit with a layout must have the wiring file of the layout of these sizes; a kit without one has none."""
    kit = setting.kit
    path = setting.build / "wiring.json"
    if not kit.has_layout:
        return {node: 0.0 for node in NODES}, f"{kit.name} has no layout yet, so the wiring term is zero"
    if not kit.layers:
        raise DesignError(f"the {kit.name} layout generator measures no wiring, so the extracted block can't be predicted")
    if not path.is_file():
        raise DesignError(f"{path} is missing, so the extracted block can't be predicted; the layout generator writes it "
                          f"with the layout, make layout KIT={kit.name}")
    record = load(path, kit)
    differences = diffusion.differences(sizes.junction_of(table), record["devices"])
    if differences:
        raise DesignError(f"{path} is of another layout than the sizes: " + "; ".join(differences[:3]))
    found = half_circuit(kit, record)
    return found, (f"wiring of {path}: " + ", ".join(f"{node} {farads * 1e15:.1f} fF" for node, farads in found.items())
                   + " in the half circuit")
