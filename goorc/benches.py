import re
from pathlib import Path

import yaml

from . import DesignError, kits, schematic, sizes

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("detect", "reject", "reset")
SCALES = {"mV": "1000", "uA": "1e6"}
CACE_FORMAT = 5.2

# CACE keeps Magic's area in m2 and converts a limit to SI only for the units it knows, of which um2 is not
# one, so a limit in um2 would be compared with a figure in m2 and pass any area
CACE_UNITS = {"um2": "µm²"}

# the reset deck prints its figure only from a detection this strong at the reset edge, and the datasheet
# holds the edge to it
RESET_EDGE_MV = 400

PORTS = {
    "vdd": ("power", "inout", "supply"),
    "vss": ("ground", "inout", "ground"),
    "rf_p": ("signal", "input", "received echo, positive side"),
    "rf_n": ("signal", "input", "received echo, negative side"),
    "lo_p": ("signal", "input", "template pulse, positive side"),
    "lo_n": ("signal", "input", "template pulse, negative side"),
    "rst": ("digital", "input", "reset, high clears the outputs"),
    "ibias": ("signal", "input", "reference current, into the block"),
    "out_p": ("signal", "output", "integrated product, positive side"),
    "out_n": ("signal", "output", "integrated product, negative side"),
}
DESIGN_PARAMETERS = {
    "ibias": ("Reference current", "A", "reference current into the ibias pin"),
    "vcm_rf": ("Echo common mode", "V", "common mode of the echo at rf_p and rf_n"),
    "vcm_lo": ("Template common mode", "V", "common mode of the template at lo_p and lo_n"),
}
CONDITIONS = {
    "corner": ("Corner", "process, supply and temperature of a corner of the limits file, from corners.lib"),
    "models": ("Models", "nominal models, or the kit's mismatch models drawn from the seed"),
    "sample": ("Mismatch sample", "seed of the mismatch draw"),
}


class Figures:
    """The figures that a bench template names, in the order that it names them."""

    def __init__(self):
        self.found = []

    def add(self, name, unit, column):
        if unit not in SCALES:
            raise DesignError(f"figure {name} is in {unit}, which the benches do not scale; use one of {', '.join(SCALES)}")
        if column in self.columns():
            raise DesignError(f"two figures write the result column {column}")
        self.found.append({"name": name, "unit": unit, "column": column, "printed": f"{name}_{unit.lower()}"})
        return ""

    def columns(self):
        return [entry["column"] for entry in self.found]


def render(bench, form, ports, design=()):
    """A bench's deck in one form, signoff or cace, with the figures that it reports."""
    if form not in ("signoff", "cace"):
        raise DesignError(f"unknown bench form {form!r}")
    path = schematic.TEMPLATES / "benches" / f"{bench}.spice.j2"
    if not path.is_file():
        raise DesignError(f"{path.relative_to(ROOT)}: no such bench template")
    figures = Figures()
    text = schematic.template_environment().get_template(f"benches/{bench}.spice.j2").render(
        form=form, ports=ports, design=list(design), figures=figures, scales=SCALES, reset_edge_mv=RESET_EDGE_MV)
    text = re.sub(r"\n{3,}", "\n\n", text)
    return text, figures.found


def design_parameters(path):
    """{name: value} of the .param lines of a bias deck, the design parameters that the sign-off includes."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: the bias deck is missing; run goorc size first")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip())
        if not match:
            raise DesignError(f"{path}: unparsed line {line!r}")
        found[match[1]] = match[2]
    missing = set(DESIGN_PARAMETERS) - set(found)
    if missing:
        raise DesignError(f"{path}: no design parameter {', '.join(sorted(missing))}")
    return found


def _escaped(text):
    if "\\" in text:
        raise DesignError("a bench deck holds a backslash, which the testbench's code block can't carry")
    return text.replace('"', '\\\\"').replace("{", "\\{").replace("}", "\\}")


def testbench(bench, deck, symbol, ports):
    """An xschem testbench: the cell's symbol with a label on each pin, and the deck in a code block."""
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}", symbol, re.M)
    if not pins:
        raise DesignError("the cell's symbol has no pins")

    # xschem lists a primitive symbol's nets in the order of its pins, and CACE includes the subcircuit
    # with the ports of the schematic, so another order would wire the block wrongly without a word
    if [pin[4] for pin in pins] != list(ports):
        raise DesignError(f"the symbol's pins {' '.join(pin[4] for pin in pins)} are not the ports {' '.join(ports)} in order")
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{bench} bench of the correlator, rendered by goorc benches from templates/benches/{bench}.spice.j2}} "
             "-600 -520 0 0 0.4 0.4 {}",
             "C {correlator.sym} 0 0 0 0 {name=xdut}"]
    for index, (x1, y1, x2, y2, name) in enumerate(pins):
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        flip = 1 if x > 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=p{index + 1} sig_type=std_logic lab={name}}}")
    lines.append(f'C {{code_shown.sym}} -600 -460 0 0 {{name=bench only_toplevel=false value="{_escaped(deck)}"}}')
    return "\n".join(lines) + "\n"


def corner_library(kit, corners):
    """corners.lib: a section for each corner and model set, with the kit's models, temperature and supply."""
    lines = [f"* corners of signoff/{kit.name}.limits.toml for the CACE testbenches, rendered by goorc benches",
             "* the kit's model folder is on the sourcepath of the spiceinit beside this file", ""]
    library = Path(kit.library).name
    for corner in corners:
        for models, section in (("nominal", kit.corner_section), ("mismatch", kit.mismatch_section)):
            lines += [f".lib {corner['name']}_{models}",
                      f".lib {library} {section.format(process=corner['process'])}",
                      f".temp {corner['temp']:g}",
                      f".param vdd = {corner['vdd']:g}",
                      f".endl {corner['name']}_{models}", ""]
    return "\n".join(lines)


def spiceinit(kit):
    """The spiceinit that CACE copies into each run folder: the kit's own lines and its model folder."""
    folder = str(Path(kit.library).parent)
    lines = ["* ngspice settings of the CACE runs, rendered by goorc benches", *kit.spiceinit,
             f"setcs sourcepath = ( $sourcepath {folder} )", "set num_threads=1"]
    return "\n".join(lines) + "\n"


def limit_rows(path):
    """The specification rows of a limits file."""
    rows = kits.read_limits(path).get("spec", [])
    for row in rows:
        if "name" not in row or "." not in str(row.get("figure", "")):
            raise DesignError(f"{path}: a spec row lacks a name or a BENCH.FIGURE figure")
    if not rows:
        raise DesignError(f"{path}: no spec rows")
    return rows


def _spec(row, unit):
    spec = {"unit": unit}
    fail = not row.get("stretch", False)
    for key, limit in (("min", "minimum"), ("max", "maximum")):
        if key in row:
            spec[limit] = {"value": row[key]} if fail else {"value": row[key], "fail": False}
    if "minimum" not in spec and "maximum" not in spec:
        spec["typical"] = {"value": "any"}
    return spec


def parameter(row, bench_figures, corner_names, kit_name):
    """The CACE parameter of a limits row."""
    bench, figure = row["figure"].split(".", 1)
    entry = {"display": row["name"], "description": row.get("about", row["name"])}
    corners = list(row.get("corners", ["tt"] if "samples" in row else corner_names))
    conditions = {"corner": {"enumerate": corners}}
    if bench == "correlator" and figure == "area_um2":
        entry["spec"] = {"area": _spec(row, CACE_UNITS["um2"])}
        entry["tool"] = "magic_area"
        return entry
    if bench not in bench_figures:
        entry["spec"] = {figure: _spec(row, row.get("unit", ""))}
        entry["tool"] = {"ngspice": {"template": f"{bench}.sch", "format": "ascii", "suffix": ".data",
                                     "variables": [figure]}}
        entry["conditions"] = conditions
        return entry
    found = bench_figures[bench]
    named = [item for item in found if item["printed"] == figure]
    if not named:
        raise DesignError(f"row {row['name']}: the {bench} bench reports no figure {figure}")
    entry["spec"] = {item["column"]: _spec(row, row.get("unit", named[0]["unit"])) for item in named}
    columns = {item["column"] for item in named}
    if bench == "reset":
        entry["spec"]["edge"] = {"unit": "mV", "minimum": {"value": RESET_EDGE_MV}}
        columns.add("edge")
    variables = [item["column"] if item["column"] in columns else None for item in found]
    tool = {"template": f"{bench}.sch", "format": "ascii", "suffix": ".data", "variables": variables,
            "spiceinit_path": f"cace/{kit_name}/spiceinit"}
    if "samples" in row:
        conditions["models"] = {"enumerate": ["mismatch"]}
        conditions["sample"] = {"enumerate": list(range(1, int(row["samples"]) + 1))}
        tool["collate"] = "sample"
    entry["tool"] = {"ngspice": tool}
    entry["conditions"] = conditions
    return entry


def datasheet(kit, table, design, bench_figures, rows, corners):
    """The CACE datasheet of the kit's correlator."""
    corner_names = [corner["name"] for corner in corners]
    pins = {}
    for name in table["ports"]:
        kind, direction, description = PORTS[name]
        pin = {"display": name, "description": description, "type": kind, "direction": direction}
        if kind == "power":
            pin["Vmin"], pin["Vmax"] = min(c["vdd"] for c in corners), max(c["vdd"] for c in corners)
        pins[name] = pin
    conditions = {}
    for name, (display, description) in CONDITIONS.items():
        conditions[name] = {"display": display, "description": description}
    conditions["corner"]["enumerate"] = ["tt"]
    conditions["models"]["enumerate"] = ["nominal"]
    conditions["sample"]["enumerate"] = [1]
    for name, value in design.items():
        display, unit, description = DESIGN_PARAMETERS[name]
        conditions[name] = {"display": display, "description": description, "unit": unit, "typical": value}
    cell = table["cell"]
    return {
        "name": cell,
        "description": f"coherent pulse correlator of an impulse radar receiver, {kit.name} at {kit.vdd:g} V",
        "PDK": kit.pdk,
        "cace_format": CACE_FORMAT,
        "paths": {"root": "..", "schematic": f"build/{kit.name}", "layout": f"build/{kit.name}",
                  "netlist": f"build/cace/{kit.name}/netlist", "templates": f"cace/{kit.name}",
                  "runs": f"build/cace/{kit.name}/runs", "documentation": f"build/cace/{kit.name}/documentation",
                  "plots": f"build/cace/{kit.name}/plots"},
        "pins": pins,
        "default_conditions": conditions,
        "parameters": {row["name"]: parameter(row, bench_figures, corner_names, kit.name) for row in rows},
    }


def rendered(setting):
    """{path under the setting's root: text} of benches/*.spice, cace/KIT/ and cace/correlator-KIT.yaml, from the
    templates, the limits file and the built design."""
    kit = setting.kit
    kit_name = kit.name
    build = setting.build
    table = sizes.load(build / "sizes.json")
    symbol_path = build / "correlator.sym"
    if not symbol_path.is_file():
        raise DesignError(f"{symbol_path}: the symbol is missing; run goorc schematic first")
    design = design_parameters(build / "bias.spice")
    limits = setting.limits
    corners = setting.corners

    files, bench_figures = {}, {}
    for bench in BENCHES:
        deck, figures = render(bench, "signoff", table["ports"])
        files[f"benches/{bench}.spice"] = deck
        deck, cace_figures = render(bench, "cace", table["ports"], design)
        if cace_figures != figures:
            raise DesignError(f"the {bench} template reports other figures in its two forms")
        bench_figures[bench] = figures
        files[f"cace/{kit_name}/{bench}.sch"] = testbench(bench, deck, symbol_path.read_text(), table["ports"])

    files[f"cace/{kit_name}/corners.lib"] = corner_library(kit, corners)
    files[f"cace/{kit_name}/spiceinit"] = spiceinit(kit)
    sheet = datasheet(kit, table, design, bench_figures, limit_rows(limits), corners)
    header = f"# CACE datasheet of the {kit_name} correlator, rendered by goorc benches from signoff/{kit_name}.limits.toml\n"
    files[f"cace/correlator-{kit_name}.yaml"] = header + yaml.safe_dump(sheet, sort_keys=False, width=120, allow_unicode=True)
    return files


def write(setting):
    written = []
    for name, text in rendered(setting).items():
        target = setting.root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        written.append(target)
    return written
