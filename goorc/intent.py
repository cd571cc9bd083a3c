import dataclasses
import math
import tomllib
from pathlib import Path

from . import DesignError, kits, topology

BIAS_KEYS = {"tail_current_ua": "tail current in uA", "reference_current_ua": "reference current in uA",
             "vcm_rf": "echo common mode in V", "vcm_lo": "template common mode in V"}
GROUP_KEYS = ("w", "l", "nf")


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


@dataclasses.dataclass(frozen=True)
class Intent:
    path: Path
    kit: kits.Kit
    bias: dict
    groups: dict


def read(path, kit_name):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: the design intent is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    kit = kits.kit(kit_name)
    if table.get("kit") != kit_name:
        raise DesignError(f"{path}: kit = {table.get('kit')!r}, but it was read for {kit_name}")
    if unknown := set(table) - {"kit", "bias", "group"}:
        raise DesignError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    bias = _bias(path, table.get("bias"), kit)
    groups = _groups(path, table.get("group"), kit)
    _mirror(path, bias, groups)
    return Intent(path, kit, bias, groups)


def _number(path, where, value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {where} must be a number ({what}), not {value!r}")
    return float(value)


def _bias(path, table, kit):
    if not isinstance(table, dict):
        raise DesignError(f"{path}: the [bias] table is missing")
    if unknown := set(table) - set(BIAS_KEYS):
        raise DesignError(f"{path}: unknown keys in [bias]: {', '.join(sorted(unknown))}")
    bias = {}
    for key, what in BIAS_KEYS.items():
        if key not in table:
            raise DesignError(f"{path}: bias.{key} ({what}) is missing")
        bias[key] = _number(path, f"bias.{key}", table[key], what)
    for key in ("tail_current_ua", "reference_current_ua"):
        if bias[key] <= 0:
            raise DesignError(f"{path}: bias.{key} must be positive")
    for key in ("vcm_rf", "vcm_lo"):
        if not 0 < bias[key] < kit.vdd:
            raise DesignError(f"{path}: bias.{key} = {bias[key]:g} V lies outside the supply, 0 to {kit.vdd:g} V")
    return bias


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def _groups(path, table, kit):
    if not isinstance(table, dict):
        raise DesignError(f"{path}: the [group.NAME] tables are missing")
    if unknown := set(table) - set(topology.GROUPS):
        raise DesignError(f"{path}: unknown groups {', '.join(sorted(unknown))}")
    groups = {}
    for name, polarity in topology.GROUPS.items():
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: the group {name} is missing")
        if unknown := set(entry) - set(GROUP_KEYS):
            raise DesignError(f"{path}: unknown keys in group {name}: {', '.join(sorted(unknown))}")
        for key in GROUP_KEYS:
            if key not in entry:
                raise DesignError(f"{path}: group.{name}.{key} is missing")
        w = _number(path, f"group.{name}.w", entry["w"], "finger width in um")
        l = _number(path, f"group.{name}.l", entry["l"], "length in um")
        nf = entry["nf"]
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise DesignError(f"{path}: group.{name}.nf must be a whole number of fingers, 1 or more, not {nf!r}")
        for key, value, least in (("w", w, kit.min_width_um), ("l", l, kit.min_length_um)):
            if value < least - 1e-9:
                raise DesignError(f"{path}: group.{name}.{key} = {value:g} um is under the kit's minimum of {least:g} um")
            if not on_grid(value, kit.grid_um):
                raise DesignError(f"{path}: group.{name}.{key} = {value:g} um is off the kit's {kit.grid_um * 1000:g} nm grid")
        groups[name] = Group(name, polarity, round(w, 6), round(l, 6), nf)
    return groups


def _mirror(path, bias, groups):
    """The tail current is set by the mirror, so the stated currents must follow its width ratio."""
    diode, tail = groups["bias_diode"], groups["tail"]
    if not math.isclose(diode.l, tail.l):
        raise DesignError(f"{path}: the bias diode and the tail device need one length to mirror, not {diode.l:g} and {tail.l:g} um")
    stated = bias["tail_current_ua"] / bias["reference_current_ua"]
    drawn = tail.width / diode.width
    if not math.isclose(stated, drawn, rel_tol=0.01):
        raise DesignError(f"{path}: the currents give a mirror ratio of {stated:.4g}, the widths {drawn:.4g}")
