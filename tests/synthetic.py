import json
import math

import numpy as np

from goorc import lookup

AXES = {
    "length": np.array([0.15, 0.25, 0.5, 1.0]),
    "width": np.array([0.42, 1.0, 5.0]),
    "vsb": np.array([0.0, 0.4, 0.8]),
    "vds": np.array([0.05, 0.1, 0.2, 0.4, 0.9, 1.8]),
    "vgs": np.round(np.arange(0, 73) * 0.025, 6),
}
SLOPE = 1.3
THERMAL = 0.02585
MOBILITY_COX = 300e-6
CHANNEL_MODULATION = 0.1


def threshold(vsb):
    return 0.45 + 0.2 * (np.sqrt(0.7 + vsb) - math.sqrt(0.7))


def device(length, width, vds, vsb, vgs, narrow=0.3):
    """EKV drain current and its derivatives per um of width; narrow sets how ID/W moves with 1/W."""
    specific = 2 * SLOPE * MOBILITY_COX * THERMAL ** 2 / length * (1 + narrow / width)
    x = (vgs - threshold(vsb)) / (2 * SLOPE * THERMAL)
    soft = np.logaddexp(0, x)
    drive = 1 + CHANNEL_MODULATION * vds
    current = specific * soft ** 2 * drive
    gm = specific * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL) * drive
    return {"id": current, "gm": gm, "gds": specific * soft ** 2 * CHANNEL_MODULATION, "gmb": 0.2 * gm,
            "cgg": 8e-15 * length + 0 * vgs, "cgd": 0.3e-15 + 0 * vgs, "cdd": 0.5e-15 + 0 * vgs, "vth": threshold(vsb) + 0 * vgs}


def write(path, kit="sky130", corner="tt", device_name="nmos", narrow=0.3):
    """A small table of the EKV device in the form goorc tables writes."""
    shape = tuple(len(AXES[name]) for name in ("length", "width", "vsb", "vds", "vgs"))
    values = {quantity: np.zeros(shape, dtype=np.float32) for quantity in lookup.QUANTITIES}
    for i, length in enumerate(AXES["length"]):
        for j, width in enumerate(AXES["width"]):
            for m, vsb in enumerate(AXES["vsb"]):
                for k, vds in enumerate(AXES["vds"]):
                    point = device(length, width, vds, vsb, AXES["vgs"], narrow)
                    for quantity in lookup.QUANTITIES:
                        scale = width if quantity in lookup.PER_WIDTH else 1
                        values[quantity][i, j, m, k] = point[quantity] * scale
    # the channel conductance at zero VDS follows from the current's slope at the first VDS
    values["gds0"] = (values["id"][:, :, :, 0, :] / AXES["vds"][0]).astype(np.float32)
    meta = {"kit": kit, "device": device_name, "corner": corner, "made_by": "tests/synthetic.py"}
    with open(path, "wb") as stream:
        np.savez(stream, meta=np.array(json.dumps(meta)), **AXES, **values)
    return path


def raw_bytes(names, values, flags="real"):
    lines = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()


LEAK_SHARE = 0.01
LEAK_SHIFT = 0.35


def leak(length, vsb, vgs):
    """A parallel channel with a threshold LEAK_SHIFT lower and LEAK_SHARE of the current factor, in EKV form."""
    specific = LEAK_SHARE * 2 * SLOPE * MOBILITY_COX * THERMAL ** 2 / length
    x = (vgs - threshold(vsb) + LEAK_SHIFT) / (2 * SLOPE * THERMAL)
    soft = np.logaddexp(0, x)
    gm = specific * 2 * soft / (1 + np.exp(-x)) / (2 * SLOPE * THERMAL)
    return {"id": specific * soft ** 2, "gm": gm, "gds": specific * soft ** 2 * CHANNEL_MODULATION, "gmb": 0.2 * gm}


def dipped(length, width, vds, vsb, vgs, narrow=0.3):
    """The EKV device with the leak beside it, whose gm/ID dips below threshold and rises again before it falls."""
    point = device(length, width, vds, vsb, vgs, narrow)
    for quantity, values in leak(length, vsb, vgs).items():
        scale = 1 + CHANNEL_MODULATION * vds if quantity in ("id", "gm", "gmb") else 1
        point[quantity] = point[quantity] + values * scale
    return point


def write_dipped(path, kit="sky130", corner="tt", device_name="pmos"):
    """A table of the dipped device in the form goorc tables writes."""
    write(path, kit, corner, device_name)
    with np.load(path) as data:
        arrays = {name: np.array(data[name]) for name in data.files}
    for i, length in enumerate(AXES["length"]):
        for j, width in enumerate(AXES["width"]):
            for m, vsb in enumerate(AXES["vsb"]):
                for k, vds in enumerate(AXES["vds"]):
                    point = dipped(length, width, vds, vsb, AXES["vgs"])
                    for quantity in ("id", "gm", "gds", "gmb"):
                        arrays[quantity][i, j, m, k] = point[quantity] * width
    arrays["gds0"] = (arrays["id"][:, :, :, 0, :] / AXES["vds"][0]).astype(np.float32)
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)
    return path
