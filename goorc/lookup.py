import dataclasses
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import DesignError

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd")
LOGARITHMIC = ("id", "gm", "gds")
POWER = ("id", "gm", "gds", "gmb", "cgg", "cdd")
AXES = ("length", "width", "vds", "vsb")

# between lengths the quantities that follow a power of L are interpolated on log scales and the rest
# linearly, between widths in 1/W, where narrow-channel effects are linear, and in VDS and VSB linearly
TRANSFORMS = {"length": math.log, "width": lambda value: 1 / value, "vds": lambda value: value, "vsb": lambda value: value}
UNITS = {"length": "um", "width": "um", "vds": "V", "vsb": "V"}
EDGE = 1e-9

# relative fall of gm/ID per volt, 3% per 25 mV step, between the SKY130 pfet's stalls and the nfet's
# shallowest fall below threshold
STALL = 1.2
THRESHOLD_MARGIN = 0.1


@dataclasses.dataclass(frozen=True)
class Point:
    gm_id: float
    vgs: float
    id_per_width: float
    gm_per_width: float
    gds_per_width: float
    gmb_per_width: float
    cgg_per_width: float
    cgd_per_width: float
    cdd_per_width: float
    vth: float

    @property
    def gm_gds(self):
        return self.gm_per_width / self.gds_per_width

    @property
    def ft(self):
        return self.gm_per_width / (2 * math.pi * self.cgg_per_width)


def bracket(axis, value, name, transform=None):
    """[(index, weight)] of the table points around value on a rising axis, refusing a value outside it."""
    low, high = axis[0], axis[-1]
    if not low * (1 - EDGE) <= value <= high * (1 + EDGE) + EDGE:
        raise DesignError(f"{name} {value:g} {UNITS[name]} is outside the table's {low:g} to {high:g} {UNITS[name]}")
    value = min(max(value, low), high)
    upper = int(np.searchsorted(axis, value, side="left"))
    if upper < len(axis) and abs(axis[upper] - value) <= EDGE * max(1.0, abs(value)):
        return [(upper, 1.0)]
    lower = upper - 1
    transform = transform or TRANSFORMS[name]
    share = (transform(value) - transform(axis[lower])) / (transform(axis[upper]) - transform(axis[lower]))
    return [(lower, 1.0 - share), (upper, share)]


def branch(gm_id, vgs, vth):
    """Index of the VGS at which the strong-inversion branch of a gm/ID curve begins.

    Below threshold the SKY130 pfet's curve stalls, or dips and rises again, before it falls for good,
    and below the stall it carries a few nA/um. The branch therefore begins after the last stall, a step
    below VTH + THRESHOLD_MARGIN that falls by less than STALL, or rises, after a steeper step. A curve
    without a stall is taken whole from its peak. A rise above threshold also begins the branch anew, so
    the branch always falls monotonically."""
    peak = int(np.argmax(gm_id))
    fall = -np.diff(gm_id[peak:]) / gm_id[peak:-1] / np.diff(vgs[peak:])
    below = vgs[peak:-1] < vth[peak:-1] + THRESHOLD_MARGIN
    start, steep = 0, False
    for k, value in enumerate(fall):
        if value < 0 or (steep and below[k] and value <= STALL):
            start = k + 1
        steep = steep or value > STALL
    return peak + start


class Table:
    """The gm/ID table of one device of one kit at one corner."""

    def __init__(self, path, kit, corner, device):
        self.path = Path(path)
        if not self.path.is_file():
            raise DesignError(f"{self.path}: no such table; run goorc tables {kit} first")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                arrays = {name: np.array(data[name]) for name in data.files}
            meta = json.loads(str(arrays.pop("meta")))
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError) as error:
            raise DesignError(f"{self.path}: garbled table ({error})") from error
        self.meta = meta
        for key, asked in (("kit", kit), ("corner", corner), ("device", device)):
            if meta.get(key) != asked:
                raise DesignError(f"{self.path}: the table is of {key} {meta.get(key)!r}, not {asked!r}")

        self.axes = {}
        for name in (*AXES, "vgs"):
            axis = arrays.get(name)
            if axis is None or axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise DesignError(f"{self.path}: garbled table, its {name} axis is missing or not rising")
            self.axes[name] = axis.astype(float)
        shape = tuple(len(self.axes[name]) for name in (*AXES[:2], "vsb", "vds", "vgs"))
        self.values = {}
        zero = arrays.get("gds0")
        if zero is None or zero.shape != shape[:3] + shape[4:] or not np.all(np.isfinite(zero)):
            raise DesignError(f"{self.path}: garbled table, gds0 is missing, of another shape or not finite")
        self.zero = zero.astype(float)
        for quantity in QUANTITIES:
            values = arrays.get(quantity)
            if values is None or values.shape != shape or not np.all(np.isfinite(values)):
                raise DesignError(f"{self.path}: garbled table, {quantity} is missing, of another shape or not finite")
            self.values[quantity] = values.astype(float)

    @classmethod
    def open(cls, setting, corner, device):
        return cls(setting.tables / f"{corner}-{device}.npz", setting.kit.name, corner, device)

    def curves(self, length, width, vds, vsb):
        """{quantity: values over the VGS axis} at one length, width, VDS and VSB, per um of width."""
        picks = [bracket(self.axes[name], value, name) for name, value in zip(AXES, (length, width, vds, vsb))]
        per_length = {}
        for i, _ in picks[0]:
            per_length[i] = {quantity: 0.0 for quantity in QUANTITIES}
            for j, wj in picks[1]:
                for quantity, values in self.bias_curves(i, j, picks[2], picks[3]).items():
                    per_length[i][quantity] = per_length[i][quantity] + wj * values
        return self.across_lengths(per_length, length)

    def across_lengths(self, per_length, length):
        """Values at a length from those at the table lengths around it."""
        power = bracket(self.axes["length"], length, "length")
        linear = bracket(self.axes["length"], length, "length", lambda value: value)
        result = {}
        for quantity in per_length[power[0][0]]:
            if quantity in POWER:
                result[quantity] = np.exp(sum(weight * np.log(np.maximum(per_length[i][quantity], 1e-30)) for i, weight in power))
            else:
                result[quantity] = sum(weight * per_length[i][quantity] for i, weight in linear)
        return result

    def bias_curves(self, i, j, vds_picks, vsb_picks):
        """Curves over VGS of one table length and width at a VDS and VSB, per um of width.

        Current and conductances are interpolated in their logarithm, since VSB moves them exponentially
        below threshold."""
        result = {quantity: np.zeros(len(self.axes["vgs"])) for quantity in QUANTITIES}
        for m, wm in vsb_picks:
            for k, wk in vds_picks:
                for quantity in QUANTITIES:
                    values = self.values[quantity][i, j, m, k]
                    if quantity in PER_WIDTH:
                        values = values / self.axes["width"][j]
                    if quantity in LOGARITHMIC:
                        values = np.log(np.maximum(values, 1e-30))
                    result[quantity] += wm * wk * values
        for quantity in LOGARITHMIC:
            result[quantity] = np.exp(result[quantity])
        return result

    def invert(self, curves, gm_id, where):
        """{quantity: value} and the VGS where a curve's gm/ID equals gm_id, on its strong-inversion branch."""
        vgs = self.axes["vgs"]
        splines = {quantity: CubicSpline(vgs, np.log(curves[quantity]) if quantity in LOGARITHMIC else curves[quantity])
                   for quantity in QUANTITIES}
        grid = curves["gm"] / curves["id"]
        start = branch(grid, vgs, curves["vth"])
        if not grid[-1] <= gm_id <= grid[start]:
            device = self.meta.get("model", self.meta["device"])
            text = (f"gm/ID {gm_id:g} /V is outside the table's {grid[-1]:.3g} to {grid[start]:.3g} /V, the strong-inversion "
                    f"branch of {device} above VGS {vgs[start]:.3g} V, at {where}")
            if grid[start] < gm_id <= grid.max():
                text += "; the curve reaches it only below that VGS, where it stalls or dips"
            raise DesignError(text)

        def excess(gate):
            return math.exp(splines["gm"](gate) - splines["id"](gate)) - gm_id

        upper = start + int(np.argmax(grid[start:] <= gm_id))
        # a gm/ID equal to the curve's value at a table VGS can round to either side of it in the spline
        if upper == start or excess(vgs[upper]) >= 0:
            gate = vgs[upper]
        else:
            gate = brentq(excess, vgs[upper - 1], vgs[upper], xtol=1e-7)
        values = {quantity: float(np.exp(splines[quantity](gate)) if quantity in LOGARITHMIC else splines[quantity](gate))
                  for quantity in QUANTITIES}
        values["vgs"] = float(gate)
        return values

    def named(self, axis, index, value):
        """An asked length or width, with the table value whose curve was used when the two differ."""
        symbol, table_value = axis[0].upper(), self.axes[axis][index]
        if abs(table_value - value) <= EDGE * value:
            return f"{symbol} {value:g} um"
        return f"{symbol} {value:g} um (table {symbol} {table_value:g} um)"

    def at(self, length, width, vds, vsb, gm_id):
        """The device at a given gm/ID.

        Each table length and width around the point is solved for gm/ID first and the results are then
        interpolated, because current per width at a fixed gm/ID hardly moves with the threshold, which
        shifts with length."""
        picks = [bracket(self.axes[name], value, name) for name, value in zip(AXES, (length, width, vds, vsb))]
        per_length = {}
        for i, _ in picks[0]:
            per_length[i] = {}
            for j, wj in picks[1]:
                where = f"{self.named('length', i, length)}, {self.named('width', j, width)}, VDS {vds:g} V, VSB {vsb:g} V"
                for quantity, value in self.invert(self.bias_curves(i, j, picks[2], picks[3]), gm_id, where).items():
                    per_length[i][quantity] = per_length[i].get(quantity, 0.0) + wj * value
        total = {quantity: float(value) for quantity, value in self.across_lengths(per_length, length).items()}
        return Point(gm_id=gm_id, vgs=total["vgs"], vth=total["vth"],
                     **{f"{quantity}_per_width": total[quantity] for quantity in PER_WIDTH})

    def at_vgs(self, length, width, vds, vsb, vgs):
        """The device at a given VGS."""
        axis = self.axes["vgs"]
        if not axis[0] <= vgs <= axis[-1]:
            raise DesignError(f"VGS {vgs:g} V is outside the table's {axis[0]:g} to {axis[-1]:g} V")
        curves = self.curves(length, width, vds, vsb)
        values = {}
        for quantity in QUANTITIES:
            if quantity in LOGARITHMIC:
                values[quantity] = float(np.exp(CubicSpline(axis, np.log(curves[quantity]))(vgs)))
            else:
                values[quantity] = float(CubicSpline(axis, curves[quantity])(vgs))
        return Point(gm_id=values["gm"] / values["id"], vgs=float(vgs), vth=values["vth"],
                     **{f"{quantity}_per_width": values[quantity] for quantity in PER_WIDTH})

    def on_conductance(self, length, width, vsb, vgs):
        """Channel conductance per um of width at zero VDS, the on-conductance of a switch."""
        axis = self.axes["vgs"]
        if not axis[0] <= vgs <= axis[-1]:
            raise DesignError(f"VGS {vgs:g} V is outside the table's {axis[0]:g} to {axis[-1]:g} V")
        picks = [bracket(self.axes[name], value, name) for name, value in (("length", length), ("width", width), ("vsb", vsb))]
        per_length = {}
        for i, _ in picks[0]:
            curve = np.zeros(len(axis))
            for j, wj in picks[1]:
                for m, wm in picks[2]:
                    curve += wj * wm * np.log(np.maximum(self.zero[i, j, m] / self.axes["width"][j], 1e-30))
            per_length[i] = {"gds": np.exp(curve)}
        curve = self.across_lengths(per_length, length)["gds"]
        return float(np.exp(CubicSpline(axis, np.log(curve))(vgs)))

    def gm_id(self, length, width, vds, vsb, vgs):
        """gm/ID at a given VGS."""
        return self.at_vgs(length, width, vds, vsb, vgs).gm_id


def pelgrom(setting, device, length):
    """(A_VT in mV um, A_beta in % um or None) at a length, interpolated in 1/L between the fitted lengths."""
    kit_name = setting.kit.name
    path = setting.tables / "pelgrom.json"
    if not path.is_file():
        raise DesignError(f"{path}: no Pelgrom coefficients; run goorc tables {kit_name} first")
    try:
        record = json.loads(path.read_text())
        if record["kit"] != kit_name:
            raise DesignError(f"{path}: the coefficients are of kit {record['kit']!r}, not {kit_name!r}")
        rows = sorted(record["devices"][device]["coefficients"], key=lambda row: row["length_um"])
        lengths = np.array([float(row["length_um"]) for row in rows])
        a_vt = [float(row["a_vt_mv_um"]) for row in rows]
        a_beta = [row["a_beta_pct_um"] for row in rows]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: garbled Pelgrom coefficients ({error!r})") from error
    if len(lengths) < 2 or not np.all(np.diff(lengths) > 0):
        raise DesignError(f"{path}: garbled Pelgrom coefficients, the lengths are too few or repeated")
    picks = bracket(lengths, length, "length", lambda value: 1 / value)
    vt = sum(weight * a_vt[index] for index, weight in picks)
    beta = None if any(a_beta[index] is None for index, _ in picks) else sum(weight * float(a_beta[index]) for index, weight in picks)
    return vt, beta


class Junction:
    """The source and drain junctions of one kit at one corner: capacitance per um2 of area and per um of
    perimeter beyond the gate edges, against reverse bias."""

    def __init__(self, path, kit, corner):
        self.path = Path(path)
        if not self.path.is_file():
            raise DesignError(f"{self.path}: no junction table; run goorc tables {kit} first")
        try:
            record = json.loads(self.path.read_text())
            if record["kit"] != kit:
                raise DesignError(f"{self.path}: the junction table is of kit {record['kit']!r}, not {kit!r}")
            entries = record["corners"][corner]
            self.curves = {}
            for polarity in ("nmos", "pmos"):
                curve = {name: np.array(entries[polarity][name], dtype=float) for name in ("reverse_v", "area", "perimeter")}
                if not (len(curve["reverse_v"]) > 1 and np.all(np.diff(curve["reverse_v"]) > 0)
                        and all(len(values) == len(curve["reverse_v"]) and np.all(np.isfinite(values)) for values in curve.values())):
                    raise ValueError(f"the {polarity} curves are not on one rising bias axis")
                self.curves[polarity] = curve
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise DesignError(f"{self.path}: garbled junction table ({error})") from error

    @classmethod
    def open(cls, setting, corner):
        return cls(setting.tables / "junction.json", setting.kit.name, corner)

    def capacitance(self, polarity, reverse, area, perimeter):
        """Farads of a junction of area um2 and perimeter um beyond its gate edges at a reverse bias in V."""
        curve = self.curves[polarity]
        axis = curve["reverse_v"]
        if not axis[0] - 1e-6 <= reverse <= axis[-1] + 1e-6:
            raise DesignError(f"a reverse bias of {reverse:.3f} V is outside the junction table's {axis[0]:g} to {axis[-1]:g} V")
        return float(np.interp(reverse, axis, curve["area"]) * area + np.interp(reverse, axis, curve["perimeter"]) * perimeter)
