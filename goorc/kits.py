import dataclasses
import functools
import os
import tomllib
from pathlib import Path

from . import DesignError


@dataclasses.dataclass(frozen=True)
class Diffusion:
    """Source and drain columns of the kit's MOS generator, in um.

    end and inner are the widths of a column at the end of a diffusion and between two gates; a finger
    narrower than the square contact pad gets the narrow widths, or none where the generator has no such
    finger. Gates of several fingers shorter than stretch_length are placed at the pitch of that length,
    its half on the grid, which widens their columns."""
    end: float
    inner: float
    pad: float
    narrow_end: float | None
    narrow_inner: float | None
    width_grid: float
    stretch_length: float
    grid: float


@dataclasses.dataclass(frozen=True)
class Floorplan:
    """The layout generator's rows and channels, in um, for the plan's prediction of the core's box.

    segment_pitch runs from the last column of one diffusion to the first of the next; channels is the
    width of the vertical channels with their margins; side is the well's enclosure beyond them; each row
    adds its height, two row gaps and a tap row; ends adds the first tap row, the n-well's own tap row,
    gap and enclosures. A gate shorter than alternate_below in a diffusion of several fingers is contacted
    at alternate ends. margins maps (row group, "one side" or "alternate") to the row's extent above and
    below its diffusion, and steps a row group to the step between its row counts."""
    segment_pitch: float
    route_margin: float
    channels: float
    side: float
    row_gap: float
    tap: float
    ends: float
    alternate_below: float
    margins: dict
    steps: dict


@dataclasses.dataclass(frozen=True)
class Layer:
    """A wiring layer's capacitance: area and fringe to the substrate in aF/um2 and aF/um, and the
    coupling of two facing edges, sidewall L/(spacing + offset) in aF with lengths in um."""
    area: float
    fringe: float
    sidewall: float
    offset: float


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    vdd: float
    grid_um: float
    min_width_um: float
    min_length_um: float
    models: dict
    symbols: dict
    xschemrc: str
    library: str
    spiceinit: tuple
    corner_section: str
    mismatch_section: str
    length_unit: str
    op_vector: str
    op_sums: dict
    table_lengths: tuple
    table_widths: tuple
    vsb_max: float
    vsb_step: float
    pelgrom_lengths: tuple
    beta_mismatch: bool
    instance_format: tuple
    netlist_keys: dict
    op_names: dict
    narrow_finger: tuple
    lvs_format: bool
    diffusion: Diffusion
    junction_format: tuple
    zero_source_area: float
    netlist_format: str
    has_layout: bool
    layers: dict
    floorplan: Floorplan | None

    def path(self, pattern):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DesignError("PDK_ROOT is not set, so the kit's files can't be found")
        return pattern.replace("$PDK_ROOT", root)


# each table quantity as a signed sum of the model's operating-point values, where the gate and drain
# capacitances add the overlap and junction parts that the models report apart from the intrinsic ones
SKY130_SUMS = {
    "id": ((1, "id"),),
    "gm": ((1, "gm"),),
    "gds": ((1, "gds"),),
    "gmb": ((1, "gmbs"),),
    "cgg": ((1, "cgg"), (1, "cgso"), (1, "cgdo")),
    "cgd": ((-1, "cgd"), (1, "cgdo")),
    "cdd": ((1, "cdd"), (1, "cgdo"), (1, "capbd")),
    "vth": ((1, "vth"),),
}
PSP_SUMS = {
    "id": ((1, "ids"),),
    "gm": ((1, "gm"),),
    "gds": ((1, "gds"),),
    "gmb": ((1, "gmb"),),
    "cgg": ((1, "cgg"), (1, "cgsol"), (1, "cgdol")),
    "cgd": ((1, "cgd"), (1, "cgdol")),
    "cdd": ((1, "cdd"), (1, "cgdol"), (1, "cjd")),
    "vth": ((1, "vth"),),
}

KITS = {
    "sky130": Kit(
        name="sky130",
        pdk="sky130A",
        vdd=1.8,
        grid_um=0.005,
        min_width_um=0.42,
        min_length_um=0.15,
        models={"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"},
        symbols={"nmos": ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8"), "pmos": ("sky130_fd_pr/pfet_01v8.sym", "pfet_01v8")},
        xschemrc="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc",
        library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
        corner_section="{process}",
        mismatch_section="{process}_mm",
        length_unit="",
        op_vector="@m.{instance}.m{model}[{name}]",
        op_sums=SKY130_SUMS,
        table_lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0),
        table_widths=(0.42, 0.55, 0.75, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0),
        vsb_max=1.0,
        vsb_step=0.2,
        pelgrom_lengths=(0.15, 0.5, 1.0),
        beta_mismatch=False,
        instance_format=(("L", "{l}"), ("W", "{w}"), ("nf", "{nf}"), ("mult", "1")),
        netlist_keys={"w": "w", "l": "l", "nf": "nf"},
        op_names={"id": "id", "gm": "gm", "gds": "gds", "vgs": "vgs", "vds": "vds", "vth": "vth", "vdsat": "vdsat",
                  "cgg": "cgg", "capbd": "capbd", "capbs": "capbs"},
        narrow_finger=(0.0, 0.005),
        lvs_format=True,

        # the magic generator draws 0.29 um columns at the ends and between gates, and draws each half
        # of a finger on the 5 nm grid
        diffusion=Diffusion(end=0.29, inner=0.29, pad=0.29, narrow_end=None, narrow_inner=None, width_grid=0.01,
                            stretch_length=0.185, grid=0.005),
        junction_format=(("ad", "{ad:.6g}"), ("as", "{as:.6g}"), ("pd", "{pd:.6g}"), ("ps", "{ps:.6g}")),
        zero_source_area=0.0,
        netlist_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult",
        has_layout=True,

        # the nominal values of the kit's Magic technology file, extract section, each layer to the wells and its
        # sidewall rule
        layers={"li": Layer(area=36.99, fringe=40.70, sidewall=25.5, offset=0.14),
                "m1": Layer(area=25.78, fringe=40.57, sidewall=44.0, offset=0.25),
                "m2": Layer(area=17.5, fringe=37.76, sidewall=50.0, offset=0.3),
                "m3": Layer(area=12.37, fringe=40.99, sidewall=74.0, offset=0.40)},

        # measured on the drawn intent, the three attempts and one layout of short mirror, long input and
        # two-finger reset gates drawn to fill the table
        floorplan=Floorplan(segment_pitch=0.57, route_margin=0.20, channels=10.6, side=0.18, row_gap=0.30, tap=0.41,
                            ends=1.705, alternate_below=0.26,
                            margins={("mirror", "one side"): (0.845, 0.13), ("mirror", "alternate"): (0.845, 0.845),
                                     ("input", "one side"): (1.245, 1.385), ("input", "alternate"): (1.785, 1.385),
                                     ("quad", "one side"): (1.245, 1.385), ("quad", "alternate"): (1.785, 1.385),
                                     ("reset", "one side"): (0.445, 0.13), ("reset", "alternate"): (0.445, 0.445),
                                     ("load_cross", "one side"): (1.69, 0.13), ("load_cross", "alternate"): (1.69, 1.29),
                                     ("load_diode", "one side"): (1.69, 0.13), ("load_diode", "alternate"): (1.69, 1.29)},

                            # the cross rows' halves enclose the diode rows, so both loads fold into even rows
                            steps={"load_cross": 2, "load_diode": 2}),
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        vdd=1.2,
        grid_um=0.005,
        min_width_um=0.15,
        min_length_um=0.13,
        models={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
        symbols={"nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos"), "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos")},
        xschemrc="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc",
        library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        spiceinit=tuple(f"osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi'"
                        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")),
        corner_section="mos_{process}",
        mismatch_section="mos_{process}_mismatch",
        length_unit="u",
        op_vector="@n.{instance}.n{model}[{name}]",
        op_sums=PSP_SUMS,
        table_lengths=(0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0),
        table_widths=(0.15, 0.3, 0.5, 0.75, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0),
        vsb_max=0.9,
        vsb_step=0.15,
        pelgrom_lengths=(0.13, 0.5, 1.0),
        beta_mismatch=True,
        instance_format=(("l", "{l}u"), ("w", "{w}u"), ("ng", "{nf}"), ("m", "1")),
        netlist_keys={"w": "w", "l": "l", "nf": "ng"},
        op_names={"id": "ids", "gm": "gm", "gds": "gds", "vgs": "vgs", "vds": "vds", "vth": "vth", "vdsat": "vdss",
                  "cgg": "cgg", "capbd": "cjd", "capbs": "cjs"},

        # the PCell draws no contacts on a finger under 0.3 um that is not a multiple of 10 nm
        narrow_finger=(0.3, 0.01),

        # the symbols' LVS format writes M lines, which ngspice can't simulate with the kit's subcircuit models
        lvs_format=False,

        # the SG13_dev generator: 0.34 um end columns and 0.38 um between gates, and under its 0.30 um
        # contact pad 0.37 and 0.44 um
        diffusion=Diffusion(end=0.34, inner=0.38, pad=0.30, narrow_end=0.37, narrow_inner=0.44, width_grid=0.005,
                            stretch_length=0.0, grid=0.005),
        junction_format=(("ad", "{ad:.6g}p"), ("as", "{as:.6g}p"), ("pd", "{pd:.6g}u"), ("ps", "{ps:.6g}u")),

        # the models draw end columns of their own where as is zero, so a vanishing source area stands for none
        zero_source_area=1e-18,
        netlist_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m",
        has_layout=True,

        # the generator measures no wiring, so the extracted block is not predicted
        layers={},

        # one gate contact row above each diffusion, and one below as well for the input pair and the quad
        floorplan=Floorplan(segment_pitch=0.60, route_margin=0.35, channels=17.0, side=0.31, row_gap=0.30, tap=0.56,
                            ends=2.44, alternate_below=0.0,
                            margins={("mirror", "one side"): (0.54, 0.30), ("input", "one side"): (1.02, 1.02),
                                     ("quad", "one side"): (1.02, 1.02), ("reset", "one side"): (0.54, 0.30),
                                     ("load_cross", "one side"): (1.50, 0.30), ("load_diode", "one side"): (1.50, 0.30)},
                            steps={"load_cross": 2, "load_diode": 2}),
    ),
}


def kit(name):
    if name not in KITS:
        raise DesignError(f"unknown kit {name!r}; this tool builds {', '.join(sorted(KITS))}")
    return KITS[name]


@dataclasses.dataclass(frozen=True)
class Setting:
    """A kit as one run of goorc takes it: the project under root with the kit's limits file and device
    tables, and the folder of the built design. The corners are read from the limits file when first asked for."""
    kit: Kit
    root: Path
    limits: Path
    tables: Path
    build: Path

    @functools.cached_property
    def corners(self):
        return corners(self.limits)

    def under(self, place):
        """The same setting with the built design in the default build folder under place."""
        return dataclasses.replace(self, build=build_folder(place, self.kit.name))


def build_folder(root, kit_name):
    return Path(root) / "build" / kit_name


def open(name, root=".", build=None):
    """The setting of the kit called name in the project under root, with the built design in build (default: build/KIT)."""
    root = Path(root)
    return Setting(kit(name), root, root / "signoff" / f"{name}.limits.toml", root / "build" / "tables" / name,
                   Path(build) if build else build_folder(root, name))


def read_limits(limits_path):
    try:
        return tomllib.loads(Path(limits_path).read_text())
    except OSError as error:
        raise DesignError(f"{limits_path}: the limits file can't be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{limits_path}: garbled limits file ({error})") from error


def corners(limits_path):
    """The corners of a limits file, each with its process, supply and temperature."""
    limits = read_limits(limits_path)
    found = []
    for entry in limits.get("corner", []):
        try:
            found.append({"name": str(entry["name"]), "process": str(entry["process"]),
                          "vdd": float(entry["vdd"]), "temp": float(entry["temp"])})
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{limits_path}: corner {entry.get('name', '?')} lacks a name, process, vdd or temp") from error
    if not found:
        raise DesignError(f"{limits_path}: no corners")
    return found


def spiceinit(folder, kit):
    """Write the .spiceinit that every ngspice run of the project's own reads from its run folder."""
    lines = [*(kit.path(line) for line in kit.spiceinit), "set num_threads=1"]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path
