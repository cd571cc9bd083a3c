import csv
import json
import math
from pathlib import Path

from . import DesignError, kits

COLUMNS = ["row", "where", "value", "unit", "netlist"]
UNITS = {"V": 1.0, "mV": 1e-3, "A": 1.0, "mA": 1e-3, "uA": 1e-6, "um2": 1.0}


def values(kit_name, root="."):
    """The rows of the sign-off's spec/values.csv of a kit, each with its value in SI units (um2 for areas)."""
    path = Path(root) / "build" / "signoff" / kit_name / "spec" / "values.csv"
    if not path.is_file():
        raise DesignError(f"{path}: no sign-off figures; run signoff run signoff/{kit_name}.toml first")
    return read(path)


def read(path):
    """The rows of a spec/values.csv, each with its value in SI units (um2 for areas)."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no sign-off figures")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DesignError(f"{path}: the header is {header}, not {COLUMNS}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise DesignError(f"{path}: line {number} has {len(fields)} fields")
            row = dict(zip(COLUMNS, fields))
            if row["unit"] not in UNITS:
                raise DesignError(f"{path}: line {number} is in {row['unit']!r}, a unit not read here")
            try:
                row["value"] = float(row["value"]) * UNITS[row["unit"]]
            except ValueError:
                raise DesignError(f"{path}: line {number} holds no number") from None
            if not math.isfinite(row["value"]):
                raise DesignError(f"{path}: line {number} holds no finite number")
            rows.append(row)
    return rows


def picked(rows, name, corner, pick):
    """The least or greatest magnitude of a row at a corner, its samples included."""
    found = [abs(row["value"]) for row in rows
             if row["row"] == name and (row["where"] == corner or row["where"].startswith(f"{corner} sample "))]
    if not found:
        raise DesignError(f"the sign-off has no {name} at {corner}")
    return pick(found)


def prediction(kit_name, root="."):
    """The load-window study that make test wrote, build/KIT/window.json."""
    return read_json(kits.build_folder(root, kit_name) / "window.json", "load-window study; make test writes it")


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: garbled {what} ({error})") from None


def detections(rows, netlist="layout"):
    """{corner: aligned detection} of the sign-off's detect row, each measured on the named netlist."""
    found = {}
    for row in rows:
        if row["row"] != "detect" or " sample " in row["where"]:
            continue
        if row["netlist"] != netlist:
            raise DesignError(f"the sign-off measured detect at {row['where']} on the {row['netlist']}, not the {netlist}")
        if row["where"] in found:
            raise DesignError(f"the sign-off holds two detect figures at {row['where']}")
        found[row["where"]] = abs(row["value"])
    if not found:
        raise DesignError("the sign-off has no detect row")
    return found


def losses(extracted, schematic, tolerance):
    """{corner: extracted / schematic} at each corner where the extracted detection is not within tolerance of the
    schematic's, in either direction."""
    if set(extracted) != set(schematic):
        raise DesignError(f"the extracted detection is at {', '.join(sorted(extracted))} and the schematic's at "
                          f"{', '.join(sorted(schematic))}")
    found = {}
    for corner, value in schematic.items():
        if value <= 0.0:
            raise DesignError(f"the schematic's detection at {corner} is {value}, which no ratio can be taken of")
        ratio = extracted[corner] / value
        if abs(ratio - 1.0) > tolerance:
            found[corner] = ratio
    return found
