import json
import math
import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import DesignError, kits, pelgrom, spice

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgd": "F", "cdd": "F", "vth": "V"}
POLARITIES = ("nmos", "pmos")
VGS_STEP = 0.025
VDS_STEP = 0.05
VDS_COARSE_ABOVE = 0.3
VDS_COARSE_STEP = 0.1


def corners(limits_path):
    """The corners of a limits file, each with its process, supply and temperature."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except OSError as error:
        raise DesignError(f"{limits_path}: the limits file can't be read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{limits_path}: garbled limits file ({error})") from error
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


def axes(kit, corner_list):
    """The sweep axes of a kit: VGS and VDS up to the highest supply of its corners."""
    top = math.ceil(max(corner["vdd"] for corner in corner_list) / VDS_STEP - 1e-9) * VDS_STEP
    vgs = np.round(np.arange(0, round(top / VGS_STEP) + 1) * VGS_STEP, 6)
    swept_vds = np.round(np.arange(1, round(top / VDS_STEP) + 1) * VDS_STEP, 6)

    # the table keeps every swept VDS up to the knee and one in two above it
    kept = (swept_vds <= VDS_COARSE_ABOVE + 1e-9) | (np.abs(swept_vds / VDS_COARSE_STEP - np.round(swept_vds / VDS_COARSE_STEP)) < 1e-6)
    return {"top": top, "vgs": vgs, "swept_vds": swept_vds, "vds_kept": kept,
            "vsb": np.round(np.arange(0, round(kit.vsb_max / kit.vsb_step) + 1) * kit.vsb_step, 6),
            "length": np.array(kit.table_lengths), "width": np.array(kit.table_widths)}


def instance(i, j):
    return f"x{i}_{j}"


def deck(kit, corner, polarity, grid):
    """One ngspice deck that sweeps VGS and VDS of every length and width at each VSB."""
    sign = 1 if polarity == "nmos" else -1
    model, unit = kit.models[polarity], kit.length_unit
    lines = [f"* {kit.name} {model} at {corner['name']}, written by goorc tables",
             f".lib {kit.path(kit.library)} {kit.corner_section.format(process=corner['process'])}",
             f".temp {corner['temp']:g}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for i, length in enumerate(grid["length"]):
        for j, width in enumerate(grid["width"]):
            lines.append(f"{instance(i, j)} d g 0 b {model} l={length:g}{unit} w={width:g}{unit}")

    lines.append(".control")
    names = sorted({name for sums in kit.op_sums.values() for _, name in sums})
    for i in range(len(grid["length"])):
        for j in range(len(grid["width"])):
            probes = [kit.op_vector.format(instance=instance(i, j), model=model, name=name) for name in names]
            lines.append("save " + " ".join(probes))
    lines.append("set filetype=binary")
    top, vgs_step, vds_step = sign * grid["top"], sign * VGS_STEP, sign * VDS_STEP
    for k, vsb in enumerate(grid["vsb"]):
        lines += [f"alter vb dc={-sign * vsb:g}", "alter vd dc=0",
                  f"dc vg 0 {top:g} {vgs_step:g}", f"write zero{k}.raw", "destroy all",
                  f"dc vg 0 {top:g} {vgs_step:g} vd {vds_step:g} {top:g} {vds_step:g}",
                  f"write sweep{k}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def collect(kit, polarity, grid, folder):
    """{quantity: array (length, width, vsb, vds, vgs)} from the raw files of one run, and gds0, the
    channel conductance at zero VDS, as an array (length, width, vsb, vgs)."""
    model = kit.models[polarity]
    shape = (len(grid["length"]), len(grid["width"]), len(grid["vsb"]), int(grid["vds_kept"].sum()), len(grid["vgs"]))
    table = {quantity: np.zeros(shape, dtype=np.float32) for quantity in QUANTITIES}
    table["gds0"] = np.zeros(shape[:3] + shape[4:], dtype=np.float32)
    points = len(grid["swept_vds"]) * len(grid["vgs"])
    for k in range(len(grid["vsb"])):
        vectors = spice.read_raw(folder / f"zero{k}.raw")
        for i in range(shape[0]):
            for j in range(shape[1]):
                (weight, name), = kit.op_sums["gds"]
                probe = kit.op_vector.format(instance=instance(i, j), model=model, name=name).lower()
                if len(vectors.get(probe, ())) != len(grid["vgs"]):
                    raise DesignError(f"{folder}: zero{k}.raw holds no {len(grid['vgs'])} points of {probe}")
                table["gds0"][i, j, k] = weight * vectors[probe]
        vectors = spice.read_raw(folder / f"sweep{k}.raw")
        for i in range(shape[0]):
            for j in range(shape[1]):
                for quantity, sums in kit.op_sums.items():
                    total = np.zeros(points)
                    for weight, name in sums:
                        probe = kit.op_vector.format(instance=instance(i, j), model=model, name=name).lower()
                        if probe not in vectors:
                            raise DesignError(f"{folder}: sweep{k}.raw has no vector {probe}")
                        if len(vectors[probe]) != points:
                            raise DesignError(f"{folder}: sweep{k}.raw holds {len(vectors[probe])} points of {probe}, not {points}")
                        total += weight * vectors[probe]

                    # the sweep's outer source is VDS and its inner one VGS
                    values = total.reshape(len(grid["swept_vds"]), len(grid["vgs"]))[grid["vds_kept"]]
                    if quantity in ("id", "vth"):
                        values = np.abs(values)
                    table[quantity][i, j, k] = values
    for quantity, values in table.items():
        if not np.all(np.isfinite(values)):
            raise DesignError(f"{folder}: ngspice wrote a non-finite {quantity}")
    return table


def table_name(corner_name, polarity):
    return f"{corner_name}-{polarity}.npz"


def build_one(kit, corner, polarity, grid, folder, version):
    """Sweep one device at one corner and write its table beside the run folder."""
    run = folder / "run" / f"{corner['name']}-{polarity}"
    spice.run(run, kit, deck(kit, corner, polarity, grid))
    table = collect(kit, polarity, grid, run)
    meta = {"kit": kit.name, "device": polarity, "model": kit.models[polarity], "corner": corner["name"],
            "process": corner["process"], "temperature_c": corner["temp"], "vdd": corner["vdd"],
            "lengths_um": grid["length"].tolist(), "widths_um": grid["width"].tolist(),
            "ngspice": version, "units": UNITS, "made_by": f"goorc tables {kit.name}"}
    path = folder / table_name(corner["name"], polarity)
    with open(path, "wb") as stream:
        np.savez(stream, meta=np.array(json.dumps(meta)), length=grid["length"], width=grid["width"],
                 vsb=grid["vsb"], vds=grid["swept_vds"][grid["vds_kept"]], vgs=grid["vgs"], **table)
    for raw in [*run.glob("sweep*.raw"), *run.glob("zero*.raw")]:
        raw.unlink()
    return path


def build(kit_name, root=".", workers=None):
    """Every table of a kit and its Pelgrom coefficients, one ngspice process per corner and device."""
    kit = kits.kit(kit_name)
    root = Path(root)
    folder = root / "build" / "tables" / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    corner_list = corners(root / "signoff" / f"{kit.name}.limits.toml")
    grid = axes(kit, corner_list)
    version = spice.version()
    workers = workers or len(os.sched_getaffinity(0))

    # the mismatch runs are the longest, so they start first
    work = [(f"mismatch {polarity} L {length:g}", pelgrom.measure,
             (kit, polarity, [(width, length) for width in pelgrom.WIDTHS], folder / "run" / f"mismatch-{polarity}-{length:g}", grid["top"]))
            for polarity in POLARITIES for length in kit.pelgrom_lengths]
    work += [(f"{corner['name']} {polarity}", build_one, (kit, corner, polarity, grid, folder, version))
             for corner in corner_list for polarity in POLARITIES]

    started = time.monotonic()
    done = []

    def step(label, action, arguments):
        begun = time.monotonic()
        result = action(*arguments)
        done.append(label)
        print(f"tables {kit.name}: {label} in {time.monotonic() - begun:.1f} s ({len(done)} of {len(work)})", flush=True)
        return result

    print(f"tables {kit.name}: {len(work)} ngspice runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(step, *entry) for entry in work]
        results = [future.result() for future in futures]

    fits = {}
    for polarity in POLARITIES:
        rows = [row for (label, _, _), result in zip(work, results) if label.startswith(f"mismatch {polarity}") for row in result]
        fits[polarity] = {"geometries": rows, "coefficients": pelgrom.coefficients(kit, rows)}
    pelgrom.write(folder / "pelgrom.json", kit, fits, version)
    seconds = time.monotonic() - started
    record = {"kit": kit.name, "workers": workers, "seconds": round(seconds, 1), "ngspice": version,
              "tables": sorted(path.name for path in folder.glob("*.npz")), "made_by": f"goorc tables {kit.name}"}
    (folder / "build.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"tables {kit.name}: {len(work)} runs in {seconds:.0f} s on {workers} workers", flush=True)
    return record
