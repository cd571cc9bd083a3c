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

    def path(self, pattern):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DesignError("PDK_ROOT is not set, so the kit's files can't be found")
        return pattern.replace("$PDK_ROOT", root)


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
    ),
}


def kit(name):
    if name not in KITS:
        raise DesignError(f"unknown kit {name!r}; this tool builds {', '.join(sorted(KITS))}")
    return KITS[name]


def spiceinit(folder, kit_name):
    """Write the .spiceinit that every ngspice run of the project's own reads from its run folder."""
    lines = [*kit(kit_name).spiceinit, "set num_threads=1"]
    path = os.path.join(folder, ".spiceinit")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path
