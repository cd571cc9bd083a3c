import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import DesignError, pelgrom, spice

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgd": "F", "cdd": "F", "vth": "V"}
POLARITIES = ("nmos", "pmos")
VGS_STEP = 0.025
VDS_STEP = 0.05
VDS_COARSE_ABOVE = 0.3
VDS_COARSE_STEP = 0.1

# the junction table: a 10 um device with 100 um2 of drain area, or 100 um of drain perimeter beyond
# its gate edge, against one with none
JUNCTION_WIDTH_UM = 10.0
JUNCTION_AREA_UM2 = 100.0
JUNCTION_PERIMETER_UM = 100.0
JUNCTION_STEP_V = 0.05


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


def geometry(kit, ad=0.0, pd=0.0):
    """Instance parameters of a drain of ad um2 and pd um, gate edges included, and no source junction."""
    values = {"ad": ad, "as": kit.zero_source_area, "pd": pd, "ps": 0.0}
    return " ".join(f"{key}={form.format(**values)}" for key, form in kit.junction_format)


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
            lines.append(f"{instance(i, j)} d g 0 b {model} l={length:g}{unit} w={width:g}{unit} {geometry(kit)}")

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


def junction_deck(kit, corner, polarity, top):
    """The drain junction of an off device against reverse bias: none, an area, and a perimeter beyond the gate edge."""
    sign = 1 if polarity == "nmos" else -1
    model, unit = kit.models[polarity], kit.length_unit
    width, length = JUNCTION_WIDTH_UM, kit.table_lengths[-1]
    shapes = {"none": geometry(kit), "area": geometry(kit, JUNCTION_AREA_UM2, width),
              "perimeter": geometry(kit, 0.0, width + JUNCTION_PERIMETER_UM)}
    lines = [f"* {kit.name} {model} drain junction at {corner['name']}, written by goorc tables",
             f".lib {kit.path(kit.library)} {kit.corner_section.format(process=corner['process'])}",
             f".temp {corner['temp']:g}", "vg g 0 0", "vd d 0 0"]
    lines += [f"x{name} d g 0 0 {model} l={length:g}{unit} w={width:g}{unit} {text}" for name, text in shapes.items()]
    probes = [kit.op_vector.format(instance=f"x{name}", model=model, name=kit.op_names["capbd"]) for name in shapes]
    lines += [".control", "save " + " ".join(probes), "set filetype=binary",
              f"dc vd 0 {sign * top:g} {sign * JUNCTION_STEP_V:g}", "write junction.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def build_junction(kit, corner, polarity, top, folder):
    """{"reverse_v", "area", "perimeter"}: the junction capacitance per um2 and per um beyond the gate edge."""
    run = folder / "run" / f"{corner['name']}-{polarity}-junction"
    spice.run(run, kit, junction_deck(kit, corner, polarity, top), name="junction.spice")
    vectors = spice.read_raw(run / "junction.raw")
    model = kit.models[polarity]
    found = {}
    for name in ("none", "area", "perimeter"):
        probe = kit.op_vector.format(instance=f"x{name}", model=model, name=kit.op_names["capbd"]).lower()
        if probe not in vectors:
            raise DesignError(f"{run}: junction.raw has no vector {probe}")
        found[name] = np.array(vectors[probe])
    sweep = vectors.get("v(v-sweep)")
    if sweep is None or len(sweep) != len(found["none"]):
        raise DesignError(f"{run}: junction.raw has no reverse bias sweep")
    table = {"reverse_v": np.abs(sweep), "area": (found["area"] - found["none"]) / JUNCTION_AREA_UM2,
             "perimeter": (found["perimeter"] - found["none"]) / JUNCTION_PERIMETER_UM}
    if not all(np.all(np.isfinite(values)) and np.all(values > 0) for name, values in table.items() if name != "reverse_v"):
        raise DesignError(f"{run}: the junction capacitance is not finite and positive at every bias")
    (run / "junction.raw").unlink()
    return {name: [float(value) for value in values] for name, values in table.items()}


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


def build(setting, workers=None):
    """Every table of a kit and its Pelgrom coefficients, one ngspice process per corner and device."""
    kit = setting.kit
    folder = setting.tables
    folder.mkdir(parents=True, exist_ok=True)
    corner_list = setting.corners
    grid = axes(kit, corner_list)
    version = spice.version()
    workers = workers or len(os.sched_getaffinity(0))

    # the mismatch runs are the longest, so they start first
    work = [(f"mismatch {polarity} L {length:g}", pelgrom.measure,
             (kit, polarity, [(width, length) for width in pelgrom.WIDTHS], folder / "run" / f"mismatch-{polarity}-{length:g}", grid["top"]))
            for polarity in POLARITIES for length in kit.pelgrom_lengths]
    work += [(f"{corner['name']} {polarity}", build_one, (kit, corner, polarity, grid, folder, version))
             for corner in corner_list for polarity in POLARITIES]
    work += [(f"{corner['name']} {polarity} junction", build_junction, (kit, corner, polarity, grid["top"], folder))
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
    junctions = {corner["name"]: {} for corner in corner_list}
    for (label, action, arguments), result in zip(work, results):
        if action is build_junction:
            junctions[arguments[1]["name"]][arguments[2]] = result
    record = {"kit": kit.name, "ngspice": version, "made_by": f"goorc tables {kit.name}",
              "units": {"reverse_v": "V", "area": "F/um2", "perimeter": "F/um"}, "corners": junctions}
    (folder / "junction.json").write_text(json.dumps(record, indent=1) + "\n")
    seconds = time.monotonic() - started
    record = {"kit": kit.name, "workers": workers, "seconds": round(seconds, 1), "ngspice": version,
              "tables": sorted(path.name for path in folder.glob("*.npz")), "made_by": f"goorc tables {kit.name}"}
    (folder / "build.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"tables {kit.name}: {len(work)} runs in {seconds:.0f} s on {workers} workers", flush=True)
    return record
