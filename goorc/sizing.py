import dataclasses
import math

import numpy as np
from scipy.optimize import brentq, root

from . import DesignError, diffusion, kits, lookup, plan, topology
from .stimulus import CARRIER_HZ, TEMPLATE_PEAK_V

# design margins held at every corner, with 2/(gm/ID) standing for VDSAT
FT_RATIO = 1.5
SWITCH_RATIO = 1.25
FULL_SWITCH_SHARE = 0.99
TAIL_MARGIN_V = 0.05
K_MARGIN = 0.01
SUPPLY_MARGIN = 0.05


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    polarity: str
    w: float
    l: float
    nf: int

    @property
    def width(self):
        return self.w * self.nf


class Devices:
    """The tables of one kit at one corner."""

    def __init__(self, setting, corner):
        self.kit = setting.kit
        self.corner = corner
        self.tables = {polarity: lookup.Table.open(setting, corner["name"], polarity)
                       for polarity in ("nmos", "pmos")}
        self.top = self.tables["nmos"].axes["vds"][-1]
        self.bottom = self.tables["nmos"].axes["vds"][0]
        self.junction = lookup.Junction.open(setting, corner["name"])

    def point(self, group, vgs, vds, vsb):
        """The device at a bias, with VDS held inside the table while a solver searches."""
        table = self.tables[group.polarity]
        vds = min(max(vds, self.bottom), self.top)
        vsb = min(max(vsb, 0.0), table.axes["vsb"][-1])
        vgs = min(max(vgs, 0.0), table.axes["vgs"][-1])
        try:
            return table.at_vgs(group.l, group.w, vds, vsb, vgs)
        except DesignError as error:
            raise DesignError(f"{group.name}: {error}") from error

    def current(self, group, vgs, vds, vsb):
        return self.point(group, vgs, vds, vsb).id_per_width * group.width

    def gate_for_current(self, group, current, vds, vsb, diode=False):
        """VGS at which the group carries a current, with VDS = VGS for a diode."""
        def excess(vgs):
            return self.current(group, vgs, vgs if diode else vds, vsb) - current

        top = self.tables[group.polarity].axes["vgs"][-1]
        if excess(top) < 0:
            raise DesignError(f"{group.name} can't carry {current * 1e6:.4g} uA at {self.corner['name']} within the table's VGS")
        return brentq(excess, 0.0, top, xtol=1e-7)


def finger(kit, name, total, nf):
    """Finger width on the kit grid for a total width over nf fingers, on the coarser grid of a narrow finger."""
    narrow, coarse = kit.narrow_finger
    grid = coarse if total / nf < narrow else kit.grid_um
    width = round(total / nf / grid) * grid
    if width < kit.min_width_um - 1e-9:
        raise DesignError(f"{name}: {total:.4g} um over {nf} fingers is under the kit's {kit.min_width_um:g} um finger; use fewer fingers")
    return round(width, 6)


def width_for(devices, name, polarity, l, nf, current, gm_id, vds, vsb, diode=False, strict=True):
    """Finger width at which nf fingers carry a current at a gm/ID, and the device there.

    The finger width is an axis of the table, so the width is solved again until it stays in place.
    While a solver searches the nodes, strict=False holds the finger inside the table instead of refusing."""
    table = devices.tables[polarity]
    low, high = table.axes["width"][0], table.axes["width"][-1]
    vds = min(max(vds, devices.bottom), devices.top)
    vsb = min(max(vsb, 0.0), table.axes["vsb"][-1])
    w, gate = min(max(2.0, low), high), devices.top / 2
    for _ in range(30):
        point = table.at(l, w, gate if diode else vds, vsb, gm_id)
        total = current / point.id_per_width
        settled = abs(min(max(total / nf, low), high) - w) < 1e-4 and (not diode or abs(point.vgs - gate) < 1e-5)
        if settled:
            if strict and not low <= total / nf <= high:
                raise DesignError(f"{name}: {total:.4g} um over {nf} fingers gives a finger outside the table's {low:g} to {high:g} um")
            return total, point
        w, gate = min(max(total / nf, low), high), min(max(point.vgs, devices.bottom), devices.top)
    raise DesignError(f"{name}: the finger width did not settle")


def bias_mirror(intent, devices):
    """Bias diode from the reference current at its gm/ID."""
    kit, choice = intent.kit, intent.groups["bias_diode"]
    current = intent.bias["reference_current_ua"] * 1e-6
    total, point = width_for(devices, "bias_diode", "nmos", choice["l"], choice["nf"], current, choice["gm_id"], 0.0, 0.0, diode=True)
    return Group("bias_diode", "nmos", finger(kit, "bias_diode", total, choice["nf"]), choice["l"], choice["nf"]), point


def tail(intent, devices, diode, vds):
    """Tail fingers like the bias diode's, as many as carry the tail current at the tail node's VDS.

    The tail sits at a lower VDS than the diode, so a plain width ratio would fall short by the
    difference in channel-length modulation."""
    gate = devices.gate_for_current(diode, intent.bias["reference_current_ua"] * 1e-6, 0.0, 0.0, diode=True)
    unit = dataclasses.replace(diode, nf=1)
    per_finger = devices.current(unit, gate, vds, 0.0)
    count = max(1, round(intent.bias["tail_current_ua"] * 1e-6 / per_finger))
    return Group("tail", "nmos", diode.w, diode.l, count)


def input_pair(intent, devices, nodes, strict=True):
    """Each input device carries half the tail at its gm/ID, its source on the tail node."""
    choice = intent.groups["input"]
    current = intent.bias["tail_current_ua"] * 1e-6 / 2
    return width_for(devices, "input", "nmos", choice["l"], choice["nf"], current, choice["gm_id"],
                     nodes["x"] - nodes["tail"], nodes["tail"], strict=strict)


def quad(intent, devices, nodes, strict=True):
    """Each quad device carries a quarter of the tail at its gm/ID, its source on xp or xn."""
    choice = intent.groups["quad"]
    current = intent.bias["tail_current_ua"] * 1e-6 / 4
    return width_for(devices, "quad", "nmos", choice["l"], choice["nf"], current, choice["gm_id"],
                     nodes["out"] - nodes["x"], nodes["x"], strict=strict)


def load(intent, devices):
    """Diode pair at its gm/ID with the share 1/(1 + k) of the node current; cross pair k times its gm."""
    diode, cross = intent.groups["load_diode"], intent.groups["load_cross"]
    current = intent.bias["tail_current_ua"] * 1e-6 / 2
    share = current / (1 + cross["k"])
    total, point = width_for(devices, "load_diode", "pmos", diode["l"], diode["nf"], share, diode["gm_id"], 0.0, 0.0, diode=True)
    return total, point


def reset_switch(intent, devices, out):
    """Reset width from its on-conductance with rst at the supply and both outputs at their common mode."""
    choice, kit = intent.groups["reset"], intent.kit
    target = choice["on_conductance_us"] * 1e-6
    probe = Group("reset", "nmos", 1.0, choice["l"], 1)
    w = 1.0
    for _ in range(20):
        probe = dataclasses.replace(probe, w=min(max(w, devices.tables["nmos"].axes["width"][0]), devices.tables["nmos"].axes["width"][-1]))
        per_width = on_conductance(devices, probe, kit.vdd, out) / probe.width
        total = target / per_width
        if abs(total / choice["nf"] - probe.w) < 1e-4:
            break
        w = total / choice["nf"]
    return Group("reset", "nmos", finger(kit, "reset", total, choice["nf"]), choice["l"], choice["nf"])


def on_conductance(devices, group, vdd, out):
    try:
        return devices.tables[group.polarity].on_conductance(group.l, group.w, out, vdd - out) * group.width
    except DesignError as error:
        raise DesignError(f"{group.name}: {error}") from error


def size(intent, devices):
    """Finger widths of every group at the typical corner, with the nodes they settle at."""
    kit, bias = intent.kit, intent.bias
    groups = {"bias_diode": bias_mirror(intent, devices)[0]}

    def settle(values):
        nodes = {"tail": values[0], "x": values[1], "out": values[2]}
        _, input_point = input_pair(intent, devices, nodes, strict=False)
        _, quad_point = quad(intent, devices, nodes, strict=False)
        _, diode_point = load(intent, devices)
        return [bias["vcm_rf"] - input_point.vgs, bias["vcm_lo"] - quad_point.vgs, kit.vdd - diode_point.vgs]

    guess = [0.3, 0.6, kit.vdd - 0.8]
    solved = root(lambda values: np.array(values) - np.array(settle(values)), guess, method="hybr", options={"xtol": 1e-9})
    if not solved.success:
        raise DesignError(f"the sizing's node voltages did not settle ({solved.message})")
    nodes = dict(zip(("tail", "x", "out"), solved.x))

    totals = {"input": input_pair(intent, devices, nodes)[0], "quad": quad(intent, devices, nodes)[0]}
    diode_total, diode_point = load(intent, devices)
    totals["load_diode"] = diode_total
    for name in ("input", "quad", "load_diode"):
        choice = intent.groups[name]
        groups[name] = Group(name, "nmos" if name != "load_diode" else "pmos", finger(kit, name, totals[name], choice["nf"]),
                             choice["l"], choice["nf"])

    # the cross pair is set by gm at the diode's bias, so a finger in another width bin is still k times as strong
    diode = groups["load_diode"]
    cross = intent.groups["load_cross"]
    gm_diode = devices.point(diode, diode_point.vgs, diode_point.vgs, 0.0).gm_per_width * diode.width
    w = diode.width * cross["k"] / cross["nf"]
    for _ in range(20):
        probe = Group("load_cross", "pmos", w, diode.l, cross["nf"])
        per_width = devices.point(probe, diode_point.vgs, diode_point.vgs, 0.0).gm_per_width
        w_new = cross["k"] * gm_diode / per_width / cross["nf"]
        if abs(w_new - w) < 1e-5:
            break
        w = w_new
    groups["load_cross"] = Group("load_cross", "pmos", finger(kit, "load_cross", w * cross["nf"], cross["nf"]), diode.l, cross["nf"])
    groups["reset"] = reset_switch(intent, devices, nodes["out"])
    groups["tail"] = tail(intent, devices, groups["bias_diode"], nodes["tail"])
    return groups, nodes


DEVICE_GROUPS = {"MB": "bias_diode", "MT": "tail", "MIP": "input", "MIN": "input", "MQ1": "quad", "MQ2": "quad",
                 "MQ3": "quad", "MQ4": "quad", "MLDP": "load_diode", "MLDN": "load_diode", "MLXP": "load_cross",
                 "MLXN": "load_cross", "MR": "reset"}


def predict(intent, groups, layout, devices):
    """The balanced operating point of the drawn sizes and layout plan at one corner, both inputs at their
    common modes."""
    bias, corner = intent.bias, devices.corner
    vdd, reference = corner["vdd"], bias["reference_current_ua"] * 1e-6
    vcm_rf, vcm_lo = bias["vcm_rf"], bias["vcm_lo"]
    gate = devices.gate_for_current(groups["bias_diode"], reference, 0.0, 0.0, diode=True)

    # each node is set by one group's current, so the three are solved in turn until none moves
    tail, x, out = max(0.1, vcm_rf - 0.7), max(0.3, vcm_lo - 0.6), vdd - 0.85
    for _ in range(100):
        before = (tail, x, out)
        try:
            tail = brentq(lambda v: devices.current(groups["input"], vcm_rf - v, x - v, v)
                          - devices.current(groups["tail"], gate, v, 0.0) / 2, 0.0, vcm_rf, xtol=1e-9)
            tail_current = devices.current(groups["tail"], gate, tail, 0.0)
            x = brentq(lambda v: devices.current(groups["quad"], vcm_lo - v, out - v, v) - tail_current / 4, tail, vcm_lo, xtol=1e-9)
            out = brentq(lambda v: devices.current(groups["load_diode"], vdd - v, vdd - v, 0.0)
                         + devices.current(groups["load_cross"], vdd - v, vdd - v, 0.0) - tail_current / 2, 0.0, vdd, xtol=1e-9)
        except ValueError:
            raise DesignError(f"no balanced operating point at {corner['name']}: a group can't carry its current between "
                              "its neighbouring nodes") from None
        if max(abs(a - b) for a, b in zip(before, (tail, x, out))) < 1e-7:
            break
    else:
        raise DesignError(f"the operating point at {corner['name']} did not settle")
    nodes = {"ibias": gate, "tail": tail, "xp": x, "xn": x, "out_p": out, "out_n": out}

    biases = {"MB": (gate, gate, 0.0), "MT": (gate, tail, 0.0),
              "MIP": (vcm_rf - tail, x - tail, tail), "MIN": (vcm_rf - tail, x - tail, tail),
              "MLDP": (vdd - out, vdd - out, 0.0), "MLDN": (vdd - out, vdd - out, 0.0),
              "MLXP": (vdd - out, vdd - out, 0.0), "MLXN": (vdd - out, vdd - out, 0.0),
              "MR": (0.0, devices.bottom, out)}
    for name in ("MQ1", "MQ2", "MQ3", "MQ4"):
        biases[name] = (vcm_lo - x, out - x, x)
    for name, (vgs, vds, vsb) in biases.items():
        table = devices.tables[groups[DEVICE_GROUPS[name]].polarity]
        if not devices.bottom - 1e-9 <= vds <= devices.top + 1e-9 or vsb > table.axes["vsb"][-1] + 1e-9:
            raise DesignError(f"{name} sits at VDS = {vds:.3f} V and VSB = {vsb:.3f} V at {corner['name']}, outside the table")

    found = {}
    for name, (vgs, vds, vsb) in biases.items():
        group = groups[DEVICE_GROUPS[name]]
        point = devices.point(group, vgs, vds, vsb)
        scale = group.width
        found[name] = {"id": point.id_per_width * scale if name != "MR" else 0.0, "gm": point.gm_per_width * scale,
                       "gds": point.gds_per_width * scale, "cgg": point.cgg_per_width * scale,
                       "cgd": point.cgd_per_width * scale, "cdd": point.cdd_per_width * scale,
                       "vgs": vgs, "vds": vds, "vsb": vsb, "gm_id": point.gm_id, "vdsat": 2 / point.gm_id, "width": scale}

    diode, cross, switch, quad = found["MLDP"], found["MLXP"], found["MQ2"], found["MQ1"]
    g_out = diode["gds"] + cross["gds"] + 2 * switch["gds"]
    junction = junctions(intent.kit, groups, layout, devices, nodes | {"vdd": vdd, "vss": 0.0})
    own = {"out": (diode["cgg"] + diode["cdd"] - 2 * diode["cgd"] + cross["cdd"] + cross["cgd"]
                     + found["MLXN"]["cgg"] + found["MLXN"]["cgd"] + 2 * switch["cdd"] + found["MR"]["cdd"]),
             "x": found["MIP"]["cdd"] + 2 * (quad["cgg"] - quad["cgd"]) + 2 * (quad["cdd"] - quad["cgd"])}
    parts = {"out": {"devices": own["out"], "junction": (junction["out_p"] + junction["out_n"]) / 2},
             "x": {"devices": own["x"], "junction": (junction["xp"] + junction["xn"]) / 2}}
    capacitance = sum(parts["out"].values())
    g_diff = diode["gm"] + g_out - cross["gm"]
    load_figures = {"g_out": g_out, "g_diff": g_diff, "k": cross["gm"] / diode["gm"], "k_star": 1 + g_out / diode["gm"],
                    "c_node": capacitance, "tau": capacitance / g_diff if g_diff > 0 else math.inf}
    return {"corner": corner["name"], "vdd": vdd, "nodes": nodes, "devices": found, "load": load_figures,
            "capacitance": {name: {**node, "total": sum(node.values())} for name, node in parts.items()},
            "junction": junction,
            "supply": found["MT"]["id"] + reference,
            "reset_on": on_conductance(devices, groups["reset"], vdd, out),
            "quad_switch": full_switch(devices, groups["quad"], found["MQ1"]["id"], out - x, x),
            "quad_ft": switch["gm"] / (2 * math.pi * switch["cgg"])}


def junctions(kit, groups, layout, devices, voltages):
    """{net: farads} of the source and drain junctions that the layout plan draws on each net, each at its
    reverse bias.

    The tables hold the devices without junction area, so this is the whole of it but for the gate edges."""
    geometry = diffusion.geometry(kit, groups, layout)
    found = {}
    for name, group_name, drain, _, source, body in topology.DEVICES:
        group = groups[group_name]
        sign = 1 if group.polarity == "nmos" else -1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            reverse = sign * (voltages[net] - voltages[body])
            beyond = max(geometry[name][perimeter] - group.width, 0.0)
            found[net] = found.get(net, 0.0) + devices.junction.capacitance(group.polarity, reverse, geometry[name][area], beyond)
    return found


def full_switch(devices, group, current, vds, vsb):
    """Differential gate voltage at which one quad device of a pair carries FULL_SWITCH_SHARE of both."""
    total = 2 * current
    high = devices.gate_for_current(group, FULL_SWITCH_SHARE * total, vds, vsb)
    low = devices.gate_for_current(group, (1 - FULL_SWITCH_SHARE) * total, vds, vsb)
    return high - low


def supply_limit(limits_path):
    for spec in kits.read_limits(limits_path).get("spec", []):
        if spec.get("name") == "current":
            return float(spec["max"]) * 1e-6
    raise DesignError(f"{limits_path}: no current row")


def check(intent, groups, predictions, limit):
    """Refusals of the drawn design over every corner."""
    problems = []
    narrow, coarse = intent.kit.narrow_finger
    for group in groups.values():
        if group.w < narrow and abs(group.w / coarse - round(group.w / coarse)) > 1e-6:
            problems.append(f"{group.name}: a finger of {group.w:g} um, under {narrow:g} um, is not a multiple of {coarse * 1e3:g} nm")
    for corner, found in predictions.items():
        for name, margin in (("MT", TAIL_MARGIN_V), ("MIP", 0.0), ("MQ1", 0.0)):
            device = found["devices"][name]
            if device["vds"] < device["vdsat"] + margin:
                problems.append(f"{name} at {corner}: VDS {device['vds']:.3f} V is under 2/(gm/ID) = {device['vdsat']:.3f} V "
                                f"plus {margin * 1e3:g} mV")
        if found["supply"] > limit * (1 - SUPPLY_MARGIN):
            problems.append(f"supply current {found['supply'] * 1e6:.1f} uA at {corner} is not {SUPPLY_MARGIN:.0%} under "
                            f"the {limit * 1e6:g} uA limit")
        if found["quad_ft"] < FT_RATIO * CARRIER_HZ:
            problems.append(f"quad fT {found['quad_ft'] / 1e9:.2f} GHz at {corner} is under {FT_RATIO:g} times the carrier")
        if found["quad_switch"] * SWITCH_RATIO > TEMPLATE_PEAK_V:
            problems.append(f"the quad switches fully at {found['quad_switch'] * 1e3:.0f} mV at {corner}, more than the "
                            f"template's {TEMPLATE_PEAK_V * 1e3:g} mV peak over {SWITCH_RATIO:g}")
    return problems + check_k(groups, predictions)


def check_k(groups, predictions):
    """The drawn load ratio against the switching ratio k* predicted at every corner."""
    problems = []
    for corner, found in predictions.items():
        k, k_star = drawn_k(groups, found), found["load"]["k_star"]
        if k > k_star - K_MARGIN:
            problems.append(f"drawn k = {k:.4f} at {corner} is not {K_MARGIN:g} under k* = {k_star:.4f}")
    return problems


def drawn_k(groups, found):
    """k by gm of the drawn load at a predicted point: the width ratio times the gm per width ratio."""
    diode, cross = groups["load_diode"], groups["load_cross"]
    per_width = (found["devices"]["MLXP"]["gm"] / found["devices"]["MLXP"]["width"]) / (
        found["devices"]["MLDP"]["gm"] / found["devices"]["MLDP"]["width"])
    return cross.width / diode.width * per_width


def run(intent, setting):
    """Sizes of every group, their layout plan and the predicted operating point at every corner of the
    setting's limits file, from its tables."""
    corners = setting.corners
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None:
        raise DesignError(f"{setting.limits}: no tt corner to size at")
    groups, _ = size(intent, Devices(setting, typical))
    layout = plan.make(intent.kit, groups, intent.rows)
    predictions = {corner["name"]: predict(intent, groups, layout, Devices(setting, corner)) for corner in corners}
    return groups, layout, predictions, supply_limit(setting.limits)
