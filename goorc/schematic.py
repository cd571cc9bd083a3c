import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import DesignError

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
SYMBOL_PINS = {"inputs": ("rf_p", "rf_n", "lo_p", "lo_n", "rst", "ibias"), "outputs": ("out_p", "out_n"),
               "top": ("vdd",), "bottom": ("vss",)}
# pin offsets of both kits' MOS symbols, drain, gate, source, body
PIN_OFFSETS = {"nmos": ((20, -30), (-20, 0), (20, 30), (20, 0)), "pmos": ((20, 30), (-20, 0), (20, -30), (20, 0))}
PITCH_X, PITCH_Y, COLUMNS = 260, 160, 4


def template_environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def _placed(sizes, kit):
    devices = []
    for index, device in enumerate(sizes["devices"]):
        group = sizes["groups"][device["group"]]
        polarity = "pmos" if group["model"] == kit.models["pmos"] else "nmos"
        symbol, model = kit.symbols[polarity]
        x, y = 200 + PITCH_X * (index % COLUMNS), PITCH_Y * (index // COLUMNS)
        pins = [(x + dx, y + dy, device[terminal]) for (dx, dy), terminal in zip(PIN_OFFSETS[polarity], "dgsb")]
        sizes_text = {"w": f"{group['w'] * group['nf']:.6g}", "l": f"{group['l']:.6g}", "nf": group["nf"]}
        parameters = [f"{key}={value.format(**sizes_text)}" for key, value in kit.instance_format]
        parameters += [f"{key}={value.format(**device)}" for key, value in kit.junction_format]

        # the SG13G2 symbols netlist no junction geometry and the SKY130 symbols' LVS format none, so each
        # instance carries the symbol's own format with ad, as, pd and ps added; the simulation format is
        # the same, so that a simulation netlist of the schematic, as CACE makes, is its LVS netlist
        parameters.append(f'format="{kit.netlist_format}"')
        if kit.lvs_format:
            parameters.append(f'lvs_format="{kit.netlist_format}"')
        devices.append({"name": device["name"], "symbol": symbol, "model": model, "x": x, "y": y,
                        "parameters": parameters, "pins": pins})
    return devices


def render(sizes, kit):
    ports = [{"name": name, "symbol": "ipin.sym" if name in SYMBOL_PINS["inputs"] else "opin.sym" if name in SYMBOL_PINS["outputs"] else "iopin.sym",
              "x": -200, "y": -40 * (len(sizes["ports"]) - index)} for index, name in enumerate(sizes["ports"])]
    environment = template_environment()
    schematic = environment.get_template("correlator.sch.j2").render(ports=ports, devices=_placed(sizes, kit), made_by=sizes["made_by"])
    pins = [{"name": name, "side": side, "direction": {"inputs": "in", "outputs": "out"}.get(side, "inout")}
            for name in sizes["ports"] for side, names in SYMBOL_PINS.items() if name in names]
    for side in SYMBOL_PINS:
        for place, pin in enumerate(pin for pin in pins if pin["side"] == side):
            pin["x"], pin["y"] = {"inputs": (-140, -100 + 40 * place), "outputs": (140, -20 + 40 * place),
                                  "top": (0, -160), "bottom": (0, 160)}[side]
    symbol = environment.get_template("correlator.sym.j2").render(pins=pins)
    return schematic, symbol


def netlist(sizes, kit, folder):
    """Write the schematic and symbol into the folder and have xschem netlist the schematic for LVS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic, symbol = render(sizes, kit)
    (folder / "correlator.sch").write_text(schematic)
    (folder / "correlator.sym").write_text(symbol)
    target = folder / "correlator.spice"
    target.unlink(missing_ok=True)
    if not shutil.which("xschem"):
        raise DesignError("xschem is not on PATH")
    rcfile = kit.path(kit.xschemrc)
    if not Path(rcfile).is_file():
        raise DesignError(f"the kit's xschemrc {rcfile} is missing")

    # xschem without a ~/.xschem folder may exit 1 and write nothing
    home = folder / "xschem_home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"HOME": str(home.resolve()), "PDK": kit.pdk}
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile,
               "--tcl", f"set lvs_netlist {int(kit.lvs_format)}; set top_is_subckt 1; set undo_type memory",
               "-o", str(folder.resolve()), "-N", target.name, "correlator.sch"]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise DesignError("xschem did not finish netlisting within 120 s") from None
    (folder / "xschem.log").write_text(done.stdout + done.stderr)

    # xschem exits 10 both for an ERC warning and for a missing symbol, so the netlist is judged on its text
    if done.returncode not in (0, 10) or not target.is_file():
        raise DesignError(f"xschem exited {done.returncode} and wrote no netlist; see {folder / 'xschem.log'}")
    check(target.read_text(), sizes, kit)
    return target


def devices_of(text):
    """{instance: (nodes, model, {parameter: value})} of the netlist's top subcircuit."""
    found, inside = {}, False
    lines = text.replace("\n+", " ").split("\n")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() in "XM":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (plain[:-1], plain[-1] if plain else "", {key.lower(): value for key, value in values.items()})
    return found


def check(text, sizes, kit):
    """Refuse a netlist that is not exactly the sizes file's circuit."""
    if "IS MISSING" in text:
        raise DesignError("the netlist holds a symbol that xschem could not find (IS MISSING)")
    head = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", text)
    if not head or head[1] != sizes["cell"] or head[2].split() != sizes["ports"]:
        raise DesignError(f"the netlist's subcircuit is not {sizes['cell']} with the ports {' '.join(sizes['ports'])}")
    found = devices_of(text)
    if len(found) != len(sizes["devices"]):
        raise DesignError(f"the netlist holds {len(found)} devices and the sizes file {len(sizes['devices'])}")
    for device in sizes["devices"]:
        group = sizes["groups"][device["group"]]
        name = "X" + device["name"]
        if name not in found:
            raise DesignError(f"the netlist has no device {name}")
        nodes, model, values = found[name]

        # an instance that carries its own format is netlisted even where its symbol is missing, only without pins
        if not nodes:
            raise DesignError(f"{name} has no pins, so xschem found no symbol {model} for it (IS MISSING)")
        wanted = [device[terminal] for terminal in "dgsb"]
        if nodes != wanted or model != group["model"]:
            raise DesignError(f"{name} is {model} on {' '.join(nodes)}, not {group['model']} on {' '.join(wanted)}")
        for key, value in (("w", group["w"] * group["nf"]), ("l", group["l"]), ("nf", group["nf"])):
            written = values.get(kit.netlist_keys[key], "nan")
            try:
                same = math.isclose(float(written.removesuffix(kit.length_unit) if key != "nf" else written), value, rel_tol=1e-6)
            except ValueError:
                same = False
            if not same:
                raise DesignError(f"{name} has {key} = {written}, not {value:g}")
        for key, form in kit.junction_format:
            written, unit = values.get(key, "nan"), form.rsplit("}", 1)[1]
            try:
                same = written.endswith(unit) and math.isclose(float(written.removesuffix(unit)), float(device[key]),
                                                               rel_tol=1e-5, abs_tol=1e-9)
            except ValueError:
                same = False
            if not same:
                raise DesignError(f"{name} has {key} = {written}, not the {float(device[key]):g} that the layout draws")
