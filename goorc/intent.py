import dataclasses
import math
import tomllib
from pathlib import Path

from . import DesignError, kits, plan

BIAS_KEYS = {"tail_current_ua": "tail current in uA", "reference_current_ua": "reference current in uA",
             "vcm_rf": "echo common mode in V", "vcm_lo": "template common mode in V"}

# the choices of each group, none for the tail, which repeats the bias diode
CHOICES = {
    "bias_diode": {"gm_id": "gm/ID in 1/V", "l": "length in um", "nf": "finger count"},
    "input": {"gm_id": "gm/ID in 1/V", "l": "length in um", "nf": "finger count"},
    "quad": {"gm_id": "gm/ID in 1/V", "l": "length in um", "nf": "finger count"},
    "load_diode": {"gm_id": "gm/ID in 1/V", "l": "length in um", "nf": "finger count"},
    "load_cross": {"k": "gm ratio to the diode pair", "nf": "finger count"},
    "reset": {"on_conductance_us": "on-conductance in uS", "l": "length in um", "nf": "finger count"},
}
GM_ID_RANGE = (3.0, 30.0)


@dataclasses.dataclass(frozen=True)
class Intent:
    path: Path
    kit: kits.Kit
    bias: dict
    groups: dict
    rows: dict


def read(path, kit):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: the design intent is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    if table.get("kit") != kit.name:
        raise DesignError(f"{path}: kit = {table.get('kit')!r}, but it was read for {kit.name}")
    if unknown := set(table) - {"kit", "bias", "group", "layout"}:
        raise DesignError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    bias = _bias(path, table.get("bias"), kit)
    groups = _groups(path, table.get("group"), kit)
    return Intent(path, kit, bias, groups, _rows(path, table.get("layout", {})))


def _rows(path, table):
    """The rows that the intent fixes for a row group; the layout plan folds the others to the least area."""
    if not isinstance(table, dict) or set(table) - {"rows"} or not isinstance(table.get("rows", {}), dict):
        raise DesignError(f"{path}: [layout] holds only a table of rows")
    rows = table.get("rows", {})
    if unknown := set(rows) - set(plan.FOLDED):
        raise DesignError(f"{path}: unknown row groups in [layout] rows: {', '.join(sorted(unknown))}")
    for name, count in rows.items():
        if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= plan.MAX_ROWS:
            raise DesignError(f"{path}: layout.rows.{name} must be a whole number of rows, 1 to {plan.MAX_ROWS}, not {count!r}")
    return dict(rows)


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
    if unknown := set(table) - set(CHOICES):
        raise DesignError(f"{path}: unknown groups {', '.join(sorted(unknown))}")
    groups = {}
    for name, keys in CHOICES.items():
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: the group {name} is missing")
        if unknown := set(entry) - set(keys):
            raise DesignError(f"{path}: unknown keys in group {name}: {', '.join(sorted(unknown))}")
        choice = {}
        for key, what in keys.items():
            if key not in entry:
                raise DesignError(f"{path}: group.{name}.{key} ({what}) is missing")
            if key == "nf":
                nf = entry["nf"]
                if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
                    raise DesignError(f"{path}: group.{name}.nf must be a whole number of fingers, 1 or more, not {nf!r}")
                choice["nf"] = nf
                continue
            value = _number(path, f"group.{name}.{key}", entry[key], what)
            if key == "l":
                if value < kit.min_length_um - 1e-9:
                    raise DesignError(f"{path}: group.{name}.l = {value:g} um is under the kit's minimum of {kit.min_length_um:g} um")
                if not on_grid(value, kit.grid_um):
                    raise DesignError(f"{path}: group.{name}.l = {value:g} um is off the kit's {kit.grid_um * 1000:g} nm grid")
                value = round(value, 6)
            elif key == "gm_id" and not GM_ID_RANGE[0] <= value <= GM_ID_RANGE[1]:
                raise DesignError(f"{path}: group.{name}.gm_id = {value:g} /V lies outside {GM_ID_RANGE[0]:g} to {GM_ID_RANGE[1]:g} /V")
            elif value <= 0:
                raise DesignError(f"{path}: group.{name}.{key} must be positive")
            choice[key] = value
        groups[name] = choice
    return groups
