import dataclasses
import os

from . import DesignError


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
                  "cgg": "cgg", "capbd": "capbd"},
        narrow_finger=(0.0, 0.005),
        lvs_format=True,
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
                  "cgg": "cgg", "capbd": "cjd"},

        # the PCell draws no contacts on a finger under 0.3 um that is not a multiple of 10 nm
        narrow_finger=(0.3, 0.01),

        # the symbols' LVS format writes M lines, which ngspice can't simulate with the kit's subcircuit models
        lvs_format=False,
    ),
}


def kit(name):
    if name not in KITS:
        raise DesignError(f"unknown kit {name!r}; this tool builds {', '.join(sorted(KITS))}")
    return KITS[name]


def spiceinit(folder, kit_name):
    """Write the .spiceinit that every ngspice run of the project's own reads from its run folder."""
    entry = kit(kit_name)
    lines = [*(entry.path(line) for line in entry.spiceinit), "set num_threads=1"]
    path = os.path.join(folder, ".spiceinit")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path
