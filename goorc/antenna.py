import dataclasses
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import DesignError

TOP_CELL = "correlator"
TIME_LIMIT = 900

MAGIC_SCRIPT = """crashbackups stop
drc off
snap internal
if {[catch {
    gds read $env(GDS_FILE)
    if {[lsearch -exact [cellname list allcells] $env(TOP_CELL)] < 0} {
        error "the GDS holds no cell $env(TOP_CELL)"
    }
    load $env(TOP_CELL)
    select top cell
    extract do local
    extract no all
    extract all
    antennacheck debug
    antennacheck
    puts "scale [cif scale out]"
} message]} {
    puts stderr "antenna: $message"
    exit 1
}
puts "antenna done"
quit -noprompt
"""

# the net of each violation's antenna rectangle, selected on the plane of the violation alone, since a selection
# that takes in a well makes getnode trace the whole substrate
NET_SCRIPT = """snap internal
if {[catch {
    gds read $env(GDS_FILE)
    load $env(TOP_CELL)
    select top cell
    expand
    foreach {plane left bottom right top} $env(PLACES) {
        box values $left $bottom $right $top
        select clear
        set nodes {}
        if {![catch {select area $plane}] && [llength [lindex [what -list] 0]]} {
            set nodes [getnode]
        }
        puts "net $plane $left $bottom $right $top $nodes"
    }
} message]} {
    puts stderr "antenna: $message"
    exit 1
}
puts "nets done"
quit -noprompt
"""

KLAYOUT_DECK = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"

# the cumulative ratio that each metal and via step of the deck compares, by the deck's own names
METAL_RATIOS = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
                "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2"}
VIA_RATIOS = {"Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
              "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}
KLAYOUT_RULES = {"Ant.a": "ratio", "Ant.c": "ratio", "Ant.g": None, "Ant.h": None, "Ant.i": None,
                 **{f"Ant.{rule}_{layer}": tag for rule in "be" for layer, tag in METAL_RATIOS.items()},
                 **{f"Ant.{rule}_{layer}": tag for rule in "df" for layer, tag in VIA_RATIOS.items()}}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECT = rf"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
MAGIC_LINES = (("cell", re.compile(r"Cell: (\S+)$")),
               ("plane", re.compile(r"Antenna violation detected at plane (\S+)$")),
               ("ratio", re.compile(rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})$")),
               ("gate", re.compile(rf"Gate rect {RECT}$")),
               ("antenna", re.compile(rf"Antenna rect {RECT}$")))
MAGIC_PREFIXES = ("Cell:", "Antenna", "Effective antenna", "Gate rect")


@dataclasses.dataclass(frozen=True)
class Violation:
    """One violation as the kit's tool reports it: the rule or plane, the place of the shape in um in the named
    cell, the ratio against its limit where the report gives them, the net and the instance that holds the
    shape where they are known, and how many times the cell is placed."""
    rule: str
    cell: str
    place: tuple
    ratio: float | None = None
    limit: float | None = None
    net: str | None = None
    instance: str | None = None
    shape: str = "shape"
    count: int = 1

    def describe(self):
        words = [f"{self.net} on {self.rule}" if self.net else self.rule]
        if self.ratio is not None:
            words.append(f"ratio {self.ratio:.1f}" + (f" over {self.limit:g}" if self.limit is not None else ""))
        left, bottom, right, top = self.place
        words.append(f"{self.shape} " + (f"in {self.instance} " if self.instance not in (None, self.cell) else "")
                     + f"at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um in {self.cell}")
        if self.count > 1:
            words.append(f"{self.count} times")
        return ", ".join(words)


@dataclasses.dataclass(frozen=True)
class Result:
    tool: str
    gds: Path
    folder: Path
    violations: tuple

    @property
    def count(self):
        return sum(violation.count for violation in self.violations)


def check(setting, gds=None, top=TOP_CELL):
    """The kit's own antenna check on the drawn layout (default: correlator.gds in the setting's build folder),
    run in the folder antenna beside it."""
    gds = Path(gds) if gds else setting.build / "correlator.gds"
    if not gds.is_file():
        raise DesignError(f"{gds}: no layout to check")
    checks = {"sky130": magic, "sg13g2": klayout}
    if setting.kit.name not in checks:
        raise DesignError(f"no antenna check for {setting.kit.name}")
    folder = gds.resolve().parent / "antenna"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return checks[setting.kit.name](setting.kit, gds, top, folder)


def _run(command, folder, what, env, stdout, stderr):
    if not shutil.which(command[0]):
        raise DesignError(f"{command[0]} is not on the path, so the {what} can't run")
    with open(folder / stdout, "w") as out, open(folder / stderr, "w") as err:
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=err,
                                  env=os.environ | env, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise DesignError(f"the {what} did not finish in {TIME_LIMIT} s; its output is in {folder}") from None
    if done.returncode != 0:
        tail = "\n".join(((folder / stdout).read_text() + (folder / stderr).read_text()).splitlines()[-20:])
        raise DesignError(f"the {what} failed with exit code {done.returncode}:\n{tail}")


def magic(kit, gds, top, folder):
    """Magic's antennacheck on the extracted layout with the kit's technology file, then the net of each violation."""
    rcfile = Path(kit.path(f"$PDK_ROOT/{kit.pdk}/libs.tech/magic/{kit.pdk}.magicrc"))
    if not rcfile.is_file():
        raise DesignError(f"{rcfile}: the kit's Magic setup is missing")
    (folder / "antenna.tcl").write_text(MAGIC_SCRIPT)
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "antenna.tcl"], folder, "Magic antenna check",
         {"GDS_FILE": str(gds.resolve()), "TOP_CELL": top}, "magic.log", "magic.err")

    sections = _magic_sections(folder)
    if sections:
        places = " ".join(f"{section['plane']} {' '.join(str(value) for value in section['antenna'])}" for section in sections)
        (folder / "nets.tcl").write_text(NET_SCRIPT)
        _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "nets.tcl"], folder, "Magic net lookup",
             {"GDS_FILE": str(gds.resolve()), "TOP_CELL": top, "PLACES": places}, "nets.log", "nets.err")
    return Result("Magic antennacheck", gds, folder, tuple(read_magic(folder, top)))


def _magic_sections(folder):
    """The violations that Magic printed to magic.err in folder in debug mode, each a dict of its lines' fields."""
    log, err = folder / "magic.log", folder / "magic.err"
    for path in (log, err):
        if not path.is_file():
            raise DesignError(f"{path}: no report of the Magic antenna check")

    lines = log.read_text().splitlines()
    scales = [re.fullmatch(rf"scale ({NUMBER})", line.strip()) for line in lines if line.startswith("scale ")]
    if "antennacheck finished." not in lines or "antenna done" not in lines or len(scales) != 1:
        raise DesignError(f"{log}: the antenna check did not run to its end")
    if not scales[0] or float(scales[0][1]) <= 0:
        raise DesignError(f"{log}: garbled scale line")
    scale = float(scales[0][1])

    devices = sum(line.startswith("device ") for path in folder.glob("*.ext") for line in path.read_text().splitlines())
    if not devices:
        raise DesignError(f"{folder}: Magic extracted no transistor, so no gate was checked")

    sections, current = [], {}
    order = [name for name, _ in MAGIC_LINES]
    for number, line in enumerate(err.read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith(MAGIC_PREFIXES):
            continue
        for name, pattern in MAGIC_LINES:
            match = pattern.match(line)
            if match:
                break
        else:
            raise DesignError(f"{err}:{number}: garbled antenna line: {line!r}")
        expected = ("cell", "plane") if not current else (order[len(current) + ("cell" not in current)],)
        if name not in expected:
            raise DesignError(f"{err}:{number}: {name} line out of its place in a violation: {line!r}")
        if name in ("cell", "plane"):
            current[name] = match[1]
        elif name == "ratio":
            current[name] = tuple(float(value) for value in match.groups())
        else:
            current[name] = tuple(int(value) for value in match.groups())
        if name == "antenna":
            sections.append(current | {"scale": scale})
            current = {}
    if current:
        raise DesignError(f"{err}: the last violation is cut short after its {list(current)[-1]} line")
    return sections


def read_magic(folder, top=TOP_CELL):
    """The violations of one Magic antenna run from its printout in folder: magic.log, magic.err and, where
    there are violations, nets.log."""
    folder = Path(folder)
    sections = _magic_sections(folder)
    nets = {}
    if sections:
        log = folder / "nets.log"
        if not log.is_file():
            raise DesignError(f"{log}: no nets of the violations")
        lines = log.read_text().splitlines()
        if "nets done" not in lines:
            raise DesignError(f"{log}: the net lookup did not run to its end")
        for number, line in enumerate(lines, 1):
            if line.startswith("net "):
                match = re.fullmatch(r"net (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) ?(.*)", line.strip())
                if not match:
                    raise DesignError(f"{log}:{number}: garbled net line: {line!r}")
                nets[(match[1], *(int(value) for value in match.groups()[1:5]))] = match[6] or None

    found = []
    for section in sections:
        place = tuple(value * section["scale"] for value in section["gate"])
        key = (section["plane"], *section["antenna"])
        if key not in nets:
            raise DesignError(f"{folder / 'nets.log'}: no net line for the violation on {section['plane']} at {section['antenna']}")
        found.append(Violation(section["plane"], top, place, *section["ratio"], nets[key], section.get("cell"), shape="gate"))
    return found


def klayout(kit, gds, top, folder):
    """The kit's KLayout antenna deck in deep mode on one thread."""
    deck = Path(kit.path(KLAYOUT_DECK))
    if not deck.is_file():
        raise DesignError(f"{deck}: the kit's antenna deck is missing")
    switches = {"input": gds.resolve(), "topcell": top, "report": folder / "antenna.lyrdb", "log": folder / "antenna.log",
                "threads": 1, "run_mode": "deep"}
    command = ["klayout", "-b", "-r", str(deck)]
    for name, value in switches.items():
        command += ["-rd", f"{name}={value}"]

    # KLayout keeps its settings under HOME, which the run folder stands in for
    _run(command, folder, "KLayout antenna deck", {"HOME": str(folder)}, "klayout.log", "klayout.err")
    return Result("the kit's KLayout antenna deck", gds, folder, tuple(read_klayout(folder, top)))


def _float(text, what):
    try:
        return float(text)
    except ValueError:
        raise DesignError(f"{what}: {text!r} is not a number") from None


def read_klayout(folder, top=TOP_CELL):
    """The violations of one run of the SG13G2 antenna deck from its report antenna.lyrdb and log antenna.log in folder."""
    folder = Path(folder)
    report, log = folder / "antenna.lyrdb", folder / "antenna.log"
    for path in (report, log):
        if not path.is_file():
            raise DesignError(f"{path}: no report of the KLayout antenna deck")

    # a layout without Activ or GatPoly has no gate, which the deck passes
    text = log.read_text()
    for layer in ("activ_drw", "gatpoly_drw"):
        counts = re.findall(rf"{layer} has (\d+) polygons", text)
        if not counts:
            raise DesignError(f"{log}: the deck's log does not count {layer}")
        if int(counts[-1]) == 0:
            raise DesignError(f"{log}: the layout holds no {layer}, so no gate was checked")

    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DesignError(f"{report}: garbled report ({error})") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DesignError(f"{report}: not a KLayout report database")
    if (root.findtext("top-cell") or "").strip() != top:
        raise DesignError(f"{report}: the report is of top cell {root.findtext('top-cell')!r}, not {top}")

    limits = {}
    for category in root.find("categories").findall("category"):
        name = (category.findtext("name") or "").strip()
        if name not in KLAYOUT_RULES:
            raise DesignError(f"{report}: the report holds the rule {name!r}, which this check does not know")
        number = re.search(rf"({NUMBER})\.?\s*$", category.findtext("description") or "")
        limits[name] = float(number[1]) if number else None
    missing = sorted(set(KLAYOUT_RULES) - set(limits))
    if missing:
        raise DesignError(f"{report}: the report lacks the rules {', '.join(missing)}")

    found = []
    for index, item in enumerate(root.find("items").findall("item"), 1):
        what = f"{report}: item {index}"
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in limits:
            raise DesignError(f"{what} is of the rule {rule!r}, which the report does not list")
        cell = (item.findtext("cell") or "").strip()
        if not cell:
            raise DesignError(f"{what} names no cell")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise DesignError(f"{what}: multiplicity {multiplicity!r}")

        place, tags = None, {}
        for value in item.iter("value"):
            text = (value.text or "").strip()
            shape = re.fullmatch(r"(polygon|box): \((.*)\)", text)
            tag = re.fullmatch(r"\[#(\w+)\] (?:float|int): (.*)", text)
            if shape:
                # a polygon's holes follow its hull after a slash and lie inside it
                points = [point.split(",") for point in shape[2].replace("/", ";").split(";")]
                if any(len(point) != 2 for point in points) or len(points) < 2:
                    raise DesignError(f"{what}: garbled {shape[1]}: {text!r}")
                xs = [_float(x, what) for x, _ in points]
                ys = [_float(y, what) for _, y in points]
                box = (min(xs), min(ys), max(xs), max(ys))
                place = box if place is None else (min(place[0], box[0]), min(place[1], box[1]),
                                                   max(place[2], box[2]), max(place[3], box[3]))
            elif tag:
                tags[tag[1]] = _float(tag[2], what)
            else:
                raise DesignError(f"{what}: value {text!r} is neither a shape nor a number")
        if place is None:
            raise DesignError(f"{what} has no shape")
        ratio_tag = KLAYOUT_RULES[rule]
        if ratio_tag is not None and ratio_tag not in tags:
            raise DesignError(f"{what} of {rule} lacks its ratio {ratio_tag}")
        found.append(Violation(rule, cell, place, tags.get(ratio_tag), limits[rule], count=int(multiplicity)))
    return found
