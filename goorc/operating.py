import re
from pathlib import Path

from . import DesignError, spice, topology
from . import sizes as sizes_module

QUANTITIES = ("id", "gm", "gds", "vgs", "vds", "vth", "vdsat", "cgg", "capbd")
PROBE_HZ = 100e6
NODES = {"out_p": "out_p", "out_n": "out_n", "xdut.tail": "tail", "xdut.xp": "xp", "xdut.xn": "xn", "ibias": "ibias"}


def deck(sizes, netlist, bias, kit, corner):
    """The balanced DC point at a corner, inputs at their common modes and reset low, the differential
    output admittance at that point, and the reset switch's conductance with reset high."""
    library = kit.path(kit.library)
    lines = [f"* balanced operating point of the {kit.name} correlator at {corner['name']}",
             f".lib {library} {kit.corner_section.format(process=corner['process'])}",
             f".include {netlist}",
             f".include {bias}",
             f".temp {corner['temp']:g}",
             f"vvdd vdd 0 {corner['vdd']:g}",
             "vvss vss 0 0",
             "vrfp rf_p 0 {vcm_rf}", "vrfn rf_n 0 {vcm_rf}",
             "vlop lo_p 0 {vcm_lo}", "vlon lo_n 0 {vcm_lo}",
             "vrst rst 0 0",
             "iref vdd ibias {ibias}",
             f"xdut {' '.join(sizes['ports'])} {sizes['cell']}",
             "iprobe out_n out_p dc 0 ac 1",
             ".control", "op"]
    for device in sizes["devices"]:
        for quantity in QUANTITIES:
            lines.append(f"print {probe(kit, sizes, device['name'], quantity)}")
    lines += [f"print v({node})" for node in NODES] + ["print i(vvdd)"]

    # the probe drives out_p up and out_n down, so each node sees half the differential voltage
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", "let admittance = 1/(v(out_p) - v(out_n))",
              "let g_diff = 2*real(admittance)", f"let c_node = 2*imag(admittance)/(2*pi*{PROBE_HZ:g})",
              "print g_diff", "print c_node"]
    lines += [f"alter vrst dc={corner['vdd']:g}", "op", f"let reset_on = {probe(kit, sizes, 'MR', 'gds')}", "print reset_on",
              ".endc", ".end", ""]
    return "\n".join(lines)


def probe(kit, sizes, name, quantity):
    """The kit's name of one operating-point value of one device of the block."""
    group = next(device["group"] for device in sizes["devices"] if device["name"] == name)
    return kit.op_vector.format(instance=f"xdut.x{name.lower()}", model=sizes["groups"][group]["model"], name=kit.op_names[quantity])


def parse(text, sizes, kit):
    """{device name: {quantity: value}} and {node: volts} from ngspice's printout."""
    found = {}
    for name, value in re.findall(r"(?m)^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", text):
        found[name.lower()] = float(value)
    devices = {}
    for device in sizes["devices"]:
        devices[device["name"]] = {}
        for quantity in QUANTITIES:
            key = probe(kit, sizes, device["name"], quantity).lower()
            if key not in found:
                raise DesignError(f"ngspice printed no {quantity} of {device['name']}")
            devices[device["name"]][quantity] = found[key]
    nodes = {}
    for node, name in NODES.items():
        if f"v({node})" not in found:
            raise DesignError(f"ngspice printed no voltage of {name}")
        nodes[name] = found[f"v({node})"]
    for name in ("i(vvdd)", "g_diff", "c_node", "reset_on"):
        if name not in found:
            raise DesignError(f"ngspice printed no {name}")
    nodes["idd"] = -found["i(vvdd)"]
    nodes["g_diff"], nodes["c_node"], nodes["reset_on"] = found["g_diff"], found["c_node"], found["reset_on"]
    return devices, nodes


def run(setting, corner=None, place=None):
    """Run the balanced operating point of the setting's built schematic at a corner (tt by default) in place
    (op in the build folder by default)."""
    kit = setting.kit
    corner = corner or {"name": "tt", "process": "tt", "temp": 27, "vdd": kit.vdd}
    folder = setting.build.resolve()
    sizes_path, netlist, bias = folder / "sizes.json", folder / "correlator.spice", folder / "bias.spice"
    for path in (netlist, bias):
        if not path.is_file():
            raise DesignError(f"{path} is missing; run goorc size and goorc schematic first")
    sizes = sizes_module.load(sizes_path)
    place = Path(place or folder / "op")
    return parse(spice.run(place, kit, deck(sizes, netlist, bias, kit, corner), name="op.spice"), sizes, kit)


def load_figures(devices):
    """The load's small-signal figures at one output: g_out, g_diff, k by gm and the switching ratio k*."""
    diode, cross = devices["MLDP"], devices["MLXP"]
    g_out = diode["gds"] + cross["gds"] + devices["MQ2"]["gds"] + devices["MQ3"]["gds"]
    return {"g_out": g_out, "g_diff": diode["gm"] + g_out - cross["gm"], "k": cross["gm"] / diode["gm"],
            "k_star": 1 + g_out / diode["gm"]}


# the intent's numbers that the balanced point shows directly, with the unit and scale of each figure
INTENT_FIGURES = {"gm/ID": ("/V", 1.0), "current": ("uA", 1e6), "k": ("", 1.0), "on-conductance": ("uS", 1e6)}
GM_ID_GROUPS = ("bias_diode", "input", "quad", "load_diode")


def intended(design):
    """{(group, figure): the intent's number} in SI units, of each figure that the balanced point shows."""
    wanted = {(name, "gm/ID"): design.groups[name]["gm_id"] for name in GM_ID_GROUPS}
    wanted["tail", "current"] = design.bias["tail_current_ua"] * 1e-6
    wanted["load_cross", "k"] = design.groups["load_cross"]["k"]
    wanted["reset", "on-conductance"] = design.groups["reset"]["on_conductance_us"] * 1e-6
    return wanted


def drawn(devices, nodes):
    """{(group, figure): {device: value}} of the built design at its balanced point at one corner."""
    found = {}
    for name, group, *_ in topology.DEVICES:
        if group in GM_ID_GROUPS:
            found.setdefault((group, "gm/ID"), {})[name] = devices[name]["gm"] / abs(devices[name]["id"])
    found["tail", "current"] = {"MT": abs(devices["MT"]["id"])}
    found["load_cross", "k"] = {"MLXP": devices["MLXP"]["gm"] / devices["MLDP"]["gm"],
                                "MLXN": devices["MLXN"]["gm"] / devices["MLDN"]["gm"]}
    found["reset", "on-conductance"] = {"MR": nodes["reset_on"]}
    return found


def against_intent(wanted, found, tolerance):
    """Misses of the drawn figures against the intent's numbers, one line each, for a relative tolerance."""
    misses = []
    for (group, figure), intent_value in wanted.items():
        unit, scale = INTENT_FIGURES[figure]
        unit = f" {unit}" if unit else ""
        values = found.get((group, figure))
        if not values:
            misses.append(f"{group} {figure}: no drawn figure to hold to the intent's {intent_value * scale:.4g}{unit}")
            continue
        for device, value in values.items():
            # a NaN fails too, as it compares false
            if not abs(value - intent_value) <= tolerance * abs(intent_value):
                misses.append(f"{group} {figure} of {device}: drawn {value * scale:.4g}{unit} against the intent's "
                              f"{intent_value * scale:.4g}{unit}, {(value - intent_value) / intent_value:+.1%} where "
                              f"{tolerance:.0%} is allowed")
    return misses
