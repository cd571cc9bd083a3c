import dataclasses
import json
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

from . import DesignError, lookup, regeneration, sizes, sizing, spice
from . import wiring as wiring_module
from .stimulus import (CARRIER_HZ, HALFWIDTH_S, INPUT_VPP, LOAD_CAPACITANCE, RELEASE_S, REJECT_S, SAMPLE_S, SHIFT_S,
                       TEMPLATE_CENTER_S, TEMPLATE_PEAK_V, TEMPLATE_VPP)

TIME_STEP_S = 1e-12
SWITCH_POINTS = 81

# the floating-source sweeps: k from 0.9 to 1.2 times the drawn one, template at rest and at its peak
SWEEP_V = 0.6
SWEEP_STEP_V = 0.005
K_SCALES = (0.9, 0.95, 0.98, 1.0, 1.01, 1.02, 1.03, 1.04, 1.06, 1.08, 1.1, 1.13, 1.16, 1.2)
STATES = {"rest": 0.0, "peak": TEMPLATE_VPP / 2}

# the quad's four gates may take a quarter of the core area
QUAD_AREA_SHARE = 0.25


def envelope(t):
    return np.maximum(0.0, 1.0 - np.abs(t) / HALFWIDTH_S)


def pulse(t, vpp, center):
    """Differential voltage of a stimulus pulse, vpp peak to peak at the envelope peak."""
    return vpp / 2 * envelope(t - center) * np.sin(2 * math.pi * CARRIER_HZ * (t - center))


@dataclasses.dataclass(frozen=True)
class Switching:
    """The share (I_A - I_B)/(I_A + I_B) of a quad pair over its differential gate voltage."""
    voltage: np.ndarray
    share: np.ndarray

    def __call__(self, v):
        return np.interp(v, self.voltage, self.share)


def switching_curve(devices, quad, current, vcm_lo, out, peak=TEMPLATE_VPP / 2):
    """The quad pair's current share from the tables, its common source solved at each gate voltage."""
    voltage = np.linspace(-peak, peak, SWITCH_POINTS)
    share = []
    for v in voltage:
        def excess(x):
            high = devices.current(quad, vcm_lo + v / 2 - x, out - x, x)
            low = devices.current(quad, vcm_lo - v / 2 - x, out - x, x)
            return high + low - 2 * current

        x = brentq(excess, 0.0, vcm_lo + peak, xtol=1e-9)
        high = devices.current(quad, vcm_lo + v / 2 - x, out - x, x)
        low = devices.current(quad, vcm_lo - v / 2 - x, out - x, x)
        share.append((high - low) / (high + low))
    return Switching(voltage, np.array(share))


def source_node(gm_quad, capacitance):
    """Gain and phase lag at the carrier of the input current into the quad, through the pole of xp or xn.

    Two quad devices of gm_quad each take the input current at a source node of the given capacitance."""
    ratio = 2 * math.pi * CARRIER_HZ * capacitance / (2 * gm_quad)
    return 1 / math.sqrt(1 + ratio ** 2), math.atan(ratio)


def signal_charge(gm_input, switching, shift, gain=1.0, lag=0.0):
    """Charge that an echo shifted by shift brings to the outputs, and the time of its centroid.

    gain and lag are the source node's at the carrier; the lag delays the carrier under the envelope."""
    t = np.arange(TEMPLATE_CENTER_S - 3 * HALFWIDTH_S, TEMPLATE_CENTER_S + 3 * HALFWIDTH_S, TIME_STEP_S)
    delay = lag / (2 * math.pi * CARRIER_HZ)
    echo = INPUT_VPP / 2 * envelope(t - TEMPLATE_CENTER_S - shift) * np.sin(2 * math.pi * CARRIER_HZ * (t - TEMPLATE_CENTER_S - shift - delay))
    current = gm_input * gain * echo * switching(pulse(t, TEMPLATE_VPP, TEMPLATE_CENTER_S))
    charge = float(np.sum(current) * TIME_STEP_S)
    if charge == 0:
        return 0.0, TEMPLATE_CENTER_S
    return charge, float(np.sum(t * current) * TIME_STEP_S / charge)


def offset_of(charges):
    """The offset row's figure, the smaller held output of the early and the late echo."""
    return min(charges["early"]["held"], charges["late"]["held"])


def misses(predicted, measured, tolerances):
    """Lines for each figure whose prediction lies further from the measured one than its relative tolerance."""
    found = []
    for name, tolerance in tolerances.items():
        if name not in predicted or name not in measured:
            raise DesignError(f"no {name} to compare")
        if abs(predicted[name] - measured[name]) > tolerance * abs(measured[name]):
            found.append(f"{name}: predicted {predicted[name]:.4g}, measured {measured[name]:.4g}, "
                         f"{(predicted[name] - measured[name]) / measured[name]:+.1%} against {tolerance:.0%}")
    return found


def worst_of(samples):
    """The median of the largest |x| of samples standard normal draws."""
    return float(norm.ppf((1 + 0.5 ** (1 / samples)) / 2))


def offset_current(groups, found, pelgrom):
    """Standard deviation of the differential offset current at the outputs, with each group's share.

    pelgrom maps a group to its (A_VT in mV um, A_beta in % um or None). At rest each quad pair splits
    its current evenly, so a pair's threshold difference reaches the outputs as gm times that
    difference, and the input pair's difference reaches both outputs alike and cancels."""
    devices = found["devices"]
    terms = {}
    for name, device, pairs in (("quad", "MQ1", 2), ("load_diode", "MLDP", 1), ("load_cross", "MLXP", 1)):
        group = groups[name]
        area = group.width * group.l
        a_vt, a_beta = pelgrom[name]
        threshold = devices[device]["gm"] * a_vt * 1e-3 / math.sqrt(area)
        beta = devices[device]["id"] * a_beta * 1e-2 / math.sqrt(area) if a_beta is not None else 0.0
        terms[name] = pairs * (threshold ** 2 + beta ** 2)
    terms["input"] = 0.0
    terms["tail"] = 0.0
    total = sum(terms.values())
    return math.sqrt(total), {name: value / total for name, value in terms.items()}


def held(v0, start, stop, capacitance, load_current):
    """Differential output at stop from v0 at start, the load drawing load_current(v) from the node pair.

    Each output carries half the differential voltage, so C dV/dt = -i(V) on the half circuit."""
    if stop <= start:
        return v0
    steps = max(1, int(round((stop - start) / TIME_STEP_S / 10)))
    dt = (stop - start) / steps
    v = v0
    for _ in range(steps):
        v -= load_current(v) / capacitance * dt
    return v


def settle(current, capacitance, load_current, duration):
    """Differential output after a constant offset current has charged the outputs for duration."""
    return held(0.0, 0.0, duration, capacitance, lambda v: load_current(v) - current)


def sweep_deck(kit, table, netlist, bias, corner, scales, states=STATES):
    """DC sweeps of a floating source between the outputs, for each cross pair scale and template state.

    states maps a name to the differential template voltage held during the sweep."""
    lines = regeneration.scalable(netlist)
    deck = [f"* load current of the {kit.name} correlator at {corner['name']}, written by goorc window",
            f".lib {kit.path(kit.library)} {kit.corner_section.format(process=corner['process'])}",
            *lines,
            f".include {bias.resolve()}",
            ".param mcross = 1",
            f".temp {corner['temp']:g}",
            f"vvdd vdd 0 {corner['vdd']:g}", "vvss vss 0 0",
            "vrfp rf_p 0 {vcm_rf}", "vrfn rf_n 0 {vcm_rf}",
            "vlop lo_p 0 {vcm_lo}", "vlon lo_n 0 {vcm_lo}",
            "vrst rst 0 0", "iref vdd ibias {ibias}",
            f"xdut {' '.join(table['ports'])} {table['cell']}",
            "vfloat out_p out_n 0",
            ".control", "set filetype=binary"]
    vcm_lo = table["bias"]["vcm_lo"]
    for i, scale in enumerate(scales):
        deck += [f"alterparam mcross = {scale:g}", "reset"]
        for state, level in states.items():
            deck += [f"alter vlop dc={vcm_lo + level / 2:g}", f"alter vlon dc={vcm_lo - level / 2:g}",
                     f"dc vfloat {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP_V:g}", f"write load{i}-{state}.raw", "destroy all"]
    deck += ["quit", ".endc", ".end", ""]
    return "\n".join(deck)


def load_curves(setting, corner, scales=K_SCALES, folder=None, states=STATES):
    """{(scale, state): (V, i)} of the load current against the differential output, i = 2 i(source), of the
    setting's built design.

    The source carries the current of one output node, while the differential equation of the half
    circuit takes twice that, so that its slope at zero is g_diff."""
    kit = setting.kit
    build = setting.build
    table = sizes.load(build / "sizes.json")
    folder = Path(folder or build / "window" / corner["name"])
    deck = sweep_deck(kit, table, build / "correlator.spice", build / "bias.spice", corner, scales, states)
    spice.run(folder, kit, deck, name="load.spice")
    curves = {}
    for i, scale in enumerate(scales):
        for state in states:
            vectors = spice.read_raw(folder / f"load{i}-{state}.raw")
            if "v(v-sweep)" not in vectors or "i(vfloat)" not in vectors:
                raise DesignError(f"{folder}: load{i}-{state}.raw lacks the sweep or the source current")
            curves[scale, state] = (np.array(vectors["v(v-sweep)"]), -2 * np.array(vectors["i(vfloat)"]))
    return curves


def equilibria(voltage, current):
    """[(V, slope)] where the load current crosses zero; a positive slope is a stable state."""
    found = []
    for j in range(len(voltage) - 1):
        a, b = current[j], current[j + 1]
        if a == 0 or a * b < 0:
            v = voltage[j] if a == 0 else voltage[j] - a * (voltage[j + 1] - voltage[j]) / (b - a)
            found.append((float(v), float((b - a) / (voltage[j + 1] - voltage[j]))))
    return found


def regime(rest, peak):
    """The regime of the block from its equilibria with the template at rest and at its peak."""
    def classify(points):
        centre = min(points, key=lambda point: abs(point[0]), default=None)
        balanced = centre is not None and abs(centre[0]) < 2 * SWEEP_STEP_V and centre[1] > 0
        latched = [point for point in points if abs(point[0]) >= 2 * SWEEP_STEP_V and point[1] > 0]
        return balanced, bool(latched)

    rest_balanced, rest_latched = classify(rest)
    peak_balanced, _ = classify(peak)
    if rest_balanced and rest_latched:
        return "threshold latch"
    if not rest_balanced:
        return "latch"
    if not peak_balanced:
        return "template regenerates"
    return "leaky integrator"


def mismatch_samples(limits_path):
    """{corner: samples} of the mismatch rows of a limits file; a row without corners runs at tt."""
    limits = tomllib.loads(Path(limits_path).read_text())
    found = {}
    for spec in limits.get("spec", []):
        if "samples" in spec:
            for corner in spec.get("corners", ["tt"]):
                found[corner] = max(found.get(corner, 0), int(spec["samples"]))
    if not found:
        raise DesignError(f"{limits_path}: no row with mismatch samples")
    return found


def peak_k_star(devices, groups, found, vcm_lo):
    """k* with the template at its peak, quasi-static.

    One quad device of each pair then carries both currents, and as its partner is off, it stands as
    a cascode on the input device, so an output sees its conductance divided by its gain."""
    quad = groups["quad"]
    out = found["nodes"]["out_p"]
    total = 2 * found["devices"]["MQ1"]["id"]
    high = vcm_lo + TEMPLATE_VPP / 4
    x = brentq(lambda v: devices.current(quad, high - v, out - v, v) - total, 0.0, high, xtol=1e-9)
    on = devices.point(quad, high - x, out - x, x)
    off = devices.point(quad, vcm_lo - TEMPLATE_VPP / 4 - x, out - x, x).gds_per_width * quad.width
    source = found["devices"]["MIP"]["gds"]
    gds, gm, gmb = (value * quad.width for value in (on.gds_per_width, on.gm_per_width, on.gmb_per_width))
    cascode = gds * source / (gm + gmb + gds + source)
    diode, cross = found["devices"]["MLDP"], found["devices"]["MLXP"]
    return 1 + (diode["gds"] + cross["gds"] + cascode + off) / diode["gm"]


def analyse(setting, curves=None, surfaces=None, wiring=None):
    """The load-window figures of the setting's built design at every corner of its limits file.

    surfaces maps a corner to {"held": the load's Surfaces at the two scales of regeneration.LEVEL_SCALES,
    "averaged": its carrier-averaged slopes at those scales}; where given, the corner also gets the figures
    of the load that follows the template. wiring maps the nodes out and x to the drawn wiring's
    capacitance in the half circuit, for the figures of the extracted block."""
    wiring = wiring or {"out": 0.0, "x": 0.0}
    table = sizes.load(setting.build / "sizes.json")
    groups = sizes.groups_of(table)
    samples = mismatch_samples(setting.limits)
    coefficients = {name: lookup.pelgrom(setting, groups[name].polarity, groups[name].l)
                    for name in ("quad", "load_diode", "load_cross")}
    vcm_lo = table["bias"]["vcm_lo"]
    report = {}
    for corner in setting.corners:
        name = corner["name"]
        found = table["prediction"][name]
        devices = sizing.Devices(setting, corner)
        load = found["load"] | {"tau": (found["load"]["c_node"] + wiring["out"]) / found["load"]["g_diff"]}
        capacitance = load["c_node"] + wiring["out"] + LOAD_CAPACITANCE
        switching = switching_curve(devices, groups["quad"], found["devices"]["MQ1"]["id"], vcm_lo, found["nodes"]["out_p"])
        gm_input = found["devices"]["MIP"]["gm"]
        quad = found["devices"]["MQ1"]
        node = found["capacitance"]["x"]["total"] + wiring["x"]
        gain, lag = source_node(quad["gm"], node)

        if curves is None or name not in curves:
            raise DesignError(f"no load current sweep at {name}")
        voltage, current = curves[name]

        def load_current(v):
            return float(np.interp(v, voltage, current, left=current[0] + (v - voltage[0]) * load["g_out"],
                                   right=current[-1] + (v - voltage[-1]) * load["g_out"]))

        charges = {}
        for label, shift in (("aligned", 0.0), ("early", -SHIFT_S), ("late", SHIFT_S)):
            charge, centroid = signal_charge(gm_input, switching, shift, gain, lag)
            charges[label] = {"charge": charge, "centroid": centroid,
                              "small_signal": abs(charge) / capacitance * math.exp(-(SAMPLE_S - centroid) / load["tau"]),
                              "held": abs(held(abs(charge) / capacitance, centroid, SAMPLE_S, capacitance, load_current))}
        sigma, shares = offset_current(groups, found, coefficients)
        entry = {"source_gain": gain, "source_lag": lag, "source_capacitance": node,
                 "junction": {name: found["capacitance"][name]["junction"] for name in ("out", "x")},
                 "wiring": dict(wiring), "gm_diode": found["devices"]["MLDP"]["gm"],
                 "gm_cross": found["devices"]["MLXP"]["gm"], "g_out": load["g_out"], "g_diff": load["g_diff"], "k": load["k"], "k_star": load["k_star"],
                 "k_star_peak": peak_k_star(devices, groups, found, vcm_lo), "capacitance": capacitance,
                 "tau": load["tau"], "charges": charges, "detect": charges["aligned"]["held"],
                 "offset": offset_of(charges),
                 "offset_sigma": sigma, "shares": shares, "samples": samples.get(name)}
        worst = worst_of(samples[name]) * sigma if name in samples else None
        if worst is not None:
            entry["residue"] = abs(settle(worst, capacitance, load_current, REJECT_S - RELEASE_S))
            entry["residue_small_signal"] = worst / load["g_diff"] * (1 - math.exp(-(REJECT_S - RELEASE_S) / load["tau"]))
        if surfaces is not None:
            if name not in surfaces:
                raise DesignError(f"no load current sweep over the template levels at {name}")
            echoes = {label: (lambda t, shift=shift: regeneration.echo_current(t, gm_input, switching, shift, gain, lag))
                      for label, shift in (("aligned", 0.0), ("early", -SHIFT_S), ("late", SHIFT_S))}
            entry["regeneration"] = regeneration.corner_figures(*surfaces[name]["held"], capacitance, load["k"], echoes, worst,
                                                                surfaces[name]["averaged"])
        report[name] = entry
    detect = min(entry["detect"] for entry in report.values())
    residue = max(entry["residue"] for entry in report.values() if "residue" in entry)
    study = {"corners": report, "worst_detect": detect, "worst_residue": residue, "ratio": detect / residue}
    if surfaces is not None:
        figures = [entry["regeneration"] for entry in report.values()]
        study["regenerative"] = {"worst_detect": min(found["detect"] for found in figures),
                                 "worst_residue": max(found["residue"] for found in figures if "residue" in found)}
        study["regenerative"]["ratio"] = study["regenerative"]["worst_detect"] / study["regenerative"]["worst_residue"]
    return study


def sweep_all(setting, workers=None):
    """Load current sweeps of every corner of the setting's built design, one ngspice process each, side by
    side: over k at rest and at the template's peak, over the template levels at the scales of
    regeneration.LEVEL_SCALES, and the carrier-averaged slopes at those scales."""
    corners = setting.corners
    runs = setting.build / "window"
    jobs = [lambda corner=corner: regeneration.swing_slopes(setting, corner, runs / f"{corner['name']}-swing")
            for corner in corners]
    jobs += [lambda corner=corner: load_curves(setting, corner) for corner in corners]
    jobs += [lambda corner=corner: load_curves(setting, corner, regeneration.LEVEL_SCALES, runs / f"{corner['name']}-levels",
                                               regeneration.LEVEL_STATES) for corner in corners]
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(lambda job: job(), jobs))
    count = len(corners)
    curves = {corner["name"]: found for corner, found in zip(corners, results[count:2 * count])}
    surfaces = {corner["name"]: {"held": tuple(regeneration.surface(found, scale) for scale in regeneration.LEVEL_SCALES),
                                 "averaged": averaged}
                for corner, averaged, found in zip(corners, results[:count], results[2 * count:])}
    return curves, surfaces


def crossing(scales, values):
    """The scale at which values, rising or falling, first change sign, linearly between samples."""
    for j in range(len(scales) - 1):
        a, b = values[j], values[j + 1]
        if a == 0:
            return scales[j]
        if a * b < 0:
            return scales[j] - a * (scales[j + 1] - scales[j]) / (b - a)
    return None


def line_zero(scales, values):
    """The scale at which values change sign, read on the extended end segment where the sweep does not reach it.

    g_diff at zero output is linear in the cross pair's scale, so a design far under k* still has its k*."""
    found = crossing(scales, values)
    if found is not None:
        return found
    j = 0 if values[0] < 0 else len(scales) - 2
    if values[j + 1] == values[j]:
        return None
    return scales[j] - values[j] * (scales[j + 1] - scales[j]) / (values[j + 1] - values[j])


def regime_map(curves, k_drawn):
    """Per corner, the regime at each k and the switching ratios k* at rest and at the template's peak."""
    found = {}
    for corner, by_scale in curves.items():
        scales = sorted({scale for scale, _ in by_scale})
        rows, slopes = [], {state: [] for state in STATES}
        for scale in scales:
            points = {state: equilibria(*by_scale[scale, state]) for state in STATES}
            for state in STATES:
                voltage, current = by_scale[scale, state]
                j = int(np.argmin(np.abs(voltage)))
                slopes[state].append(float((current[j + 1] - current[j - 1]) / (voltage[j + 1] - voltage[j - 1])))
            latched = [abs(v) for v, slope in points["rest"] if abs(v) >= 2 * SWEEP_STEP_V and slope > 0]
            rows.append({"k": scale * k_drawn, "regime": regime(points["rest"], points["peak"]),
                         "g_diff_rest": slopes["rest"][-1], "g_diff_peak": slopes["peak"][-1],
                         "latched_v": max(latched) if latched else None})
        rest, peak = line_zero(scales, slopes["rest"]), line_zero(scales, slopes["peak"])
        found[corner] = {"rows": rows, "k_star": rest * k_drawn if rest else None, "k_star_peak": peak * k_drawn if peak else None}
    return found


def hard_switching_integral():
    """The charge per unit of input gm that ideal hard switching makes of the aligned echo, in V s."""
    return INPUT_VPP / 2 * (2 / math.pi) * HALFWIDTH_S


def ratio_bound(gm_id_input, gm_id_quad, id_per_width_quad, length_quad, a_vt, quad_current, samples, delay):
    """The largest detection over residue of a correlator whose offset is its quad's threshold mismatch.

    With tau = C/g_diff, the detection is Q/C exp(-delay/tau) and the residue z sigma_I tau/C, so their
    ratio is greatest at tau = delay, Q/(e delay z sigma_I). Q = (gm/ID)_in 2 I_q s and
    sigma_I = sqrt(2) (gm/ID)_q I_q A_VT / sqrt(W L) with W = I_q/(ID/W), so the current enters only
    through the quad's area."""
    area = quad_current / id_per_width_quad * length_quad
    charge = gm_id_input * 2 * quad_current * hard_switching_integral()
    sigma = math.sqrt(2) * gm_id_quad * quad_current * a_vt * 1e-3 / math.sqrt(area)
    return charge / (math.e * delay * worst_of(samples) * sigma), area


def bound(setting):
    """The ratio bound at the typical corner over the quad's gm/ID and length, within the current and area
    limits and a quad fT of sizing.FT_RATIO times the carrier."""
    kit = setting.kit
    limits_path = setting.limits
    limits = tomllib.loads(limits_path.read_text())
    area_limit = next(float(spec["max"]) for spec in limits["spec"] if spec["name"] == "area")
    current_limit = sizing.supply_limit(limits_path)
    table = sizes.load(setting.build / "sizes.json")
    quad_current = (current_limit * (1 - sizing.SUPPLY_MARGIN) - table["bias"]["ibias_ua"] * 1e-6) / 4
    samples = max(mismatch_samples(limits_path).values())
    typical = next(corner for corner in setting.corners if corner["name"] == "tt")
    devices = sizing.Devices(setting, typical)
    nmos = devices.tables["nmos"]
    vds, vsb = kit.vdd / 4, kit.vdd / 4
    delay = SAMPLE_S - TEMPLATE_CENTER_S

    # the input pair at the kit's shortest length, at the highest gm/ID whose fT meets the ratio
    gm_id_input = best_gm_id(nmos, kit.min_length_um, 5.0, vds, vsb)
    best = None
    for length in nmos.axes["length"]:
        gm_id_quad = best_gm_id(nmos, length, 5.0, vds, vsb)
        if gm_id_quad is None:
            continue
        point = nmos.at(length, 5.0, vds, vsb, gm_id_quad)
        pair = sizing.Group("quad", "nmos", 5.0, float(length), 1)
        try:
            switch = sizing.full_switch(devices, pair, point.id_per_width * pair.width, vds, vsb)
        except DesignError:
            continue
        if switch * sizing.SWITCH_RATIO > TEMPLATE_PEAK_V:
            continue
        a_vt, _ = lookup.pelgrom(setting, "nmos", min(max(length, kit.pelgrom_lengths[0]), kit.pelgrom_lengths[-1]))
        ratio, area = ratio_bound(gm_id_input, gm_id_quad, point.id_per_width, length, a_vt, quad_current, samples, delay)
        if 4 * area > QUAD_AREA_SHARE * area_limit:
            continue
        if best is None or ratio > best["ratio"]:
            best = {"ratio": ratio, "quad_length_um": float(length), "quad_gm_id": gm_id_quad, "quad_area_um2": area,
                    "input_gm_id": gm_id_input, "a_vt_mv_um": a_vt, "quad_current": quad_current, "samples": samples,
                    "delay": delay}
    if best is None:
        raise DesignError(f"no quad length of the {kit.name} table meets the fT ratio and the area share")
    best["factor"] = 4 / best["ratio"]
    return best


def best_gm_id(table, length, width, vds, vsb):
    """The highest gm/ID, in steps of 0.5 /V, at which the device's fT still meets sizing.FT_RATIO times the carrier."""
    found = None
    for gm_id in np.arange(4.0, 30.0, 0.5):
        try:
            point = table.at(length, width, vds, vsb, float(gm_id))
        except DesignError:
            break
        if point.ft < sizing.FT_RATIO * CARRIER_HZ:
            break
        found = float(gm_id)
    return found


def run(setting, workers=None, extracted=False):
    """Every figure of the study for the setting's built design, written to window.json in its build folder,
    or with extracted to window-extracted.json with the drawn wiring added to the node capacitances."""
    build = setting.build
    table = sizes.load(build / "sizes.json")
    drawn, note = wiring_module.drawn(setting, table) if extracted else (None, "none, the schematic's")
    curves, surfaces = sweep_all(setting, workers)
    k_drawn = sizing.drawn_k(sizes.groups_of(table), table["prediction"]["tt"])
    study = analyse(setting, curves={corner: by_scale[1.0, "rest"] for corner, by_scale in curves.items()},
                    surfaces=surfaces, wiring=drawn)
    study["wiring_note"] = note
    study["regimes"] = regime_map(curves, k_drawn)
    study["window"] = regeneration.window_edges({name: entry["regeneration"] for name, entry in study["corners"].items()},
                                                sizing.K_MARGIN)
    study["bound"] = bound(setting)
    study["k_drawn"] = k_drawn
    (build / ("window-extracted.json" if extracted else "window.json")).write_text(json.dumps(plain(study), indent=2) + "\n")
    return study, curves


def plain(value):
    """A structure of numpy scalars and arrays as plain floats and lists, for JSON."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def lines(kit_name, study):
    """The study as the text that goorc window prints."""
    corners = study["corners"]
    out = [f"Load window of the {kit_name} correlator, from goorc window {kit_name}", "",
           f"node capacitances with the source and drain junctions that the layout draws; wiring: {study.get('wiring_note', 'none')}", "",
           "| Corner | gm_diode (uS) | gm_cross (uS) | g_out (uS) | k | k* rest | k* peak | g_diff (uS) | C (fF) | tau (ns) |",
           "|---" * 10 + "|"]
    for name, entry in corners.items():
        out.append(f"| {name} | {entry['gm_diode'] * 1e6:.0f} | {entry['gm_cross'] * 1e6:.0f} | {entry['g_out'] * 1e6:.1f} | "
                   f"{entry['k']:.4f} | {entry['k_star']:.4f} | {entry['k_star_peak']:.4f} | {entry['g_diff'] * 1e6:.1f} | "
                   f"{entry['capacitance'] * 1e15:.0f} | {entry['tau'] * 1e9:.1f} |")
    out += ["", "| Corner | junction at out, x (fF) | wiring at out, x (fF) | C at x (fF) | lag at x (ps) | gain at x |",
            "|---" * 6 + "|"]
    for name, entry in corners.items():
        out.append(f"| {name} | {entry['junction']['out'] * 1e15:.1f}, {entry['junction']['x'] * 1e15:.1f} | "
                   f"{entry['wiring']['out'] * 1e15:.1f}, {entry['wiring']['x'] * 1e15:.1f} | {entry['source_capacitance'] * 1e15:.1f} | "
                   f"{entry['source_lag'] / (2 * math.pi * CARRIER_HZ) * 1e12:.1f} | {entry['source_gain']:.3f} |")
    out += ["", "| Corner | Q aligned, early, late (fC) | detect held, small-signal (mV) | offset (mV) | sigma I_os (uA) | "
            "quad, diode, cross share | samples | worst residue held, small-signal (mV) |", "|---" * 8 + "|"]
    for name, entry in corners.items():
        charges = entry["charges"]
        shares = entry["shares"]
        residue = (f"{entry['residue'] * 1e3:.1f}, {entry['residue_small_signal'] * 1e3:.1f}" if "residue" in entry else "")
        out.append(f"| {name} | {charges['aligned']['charge'] * 1e15:.1f}, {charges['early']['charge'] * 1e15:.1f}, "
                   f"{charges['late']['charge'] * 1e15:.1f} | {entry['detect'] * 1e3:.1f}, "
                   f"{charges['aligned']['small_signal'] * 1e3:.1f} | {entry['offset'] * 1e3:.1f} | "
                   f"{entry['offset_sigma'] * 1e6:.2f} | {shares['quad']:.2f}, {shares['load_diode']:.2f}, "
                   f"{shares['load_cross']:.2f} | {entry['samples'] or ''} | {residue} |")
    out += ["", f"worst detection {study['worst_detect'] * 1e3:.1f} mV, worst residue {study['worst_residue'] * 1e3:.1f} mV, "
                f"ratio {study['ratio']:.3f} against the 4 that the rows need together"]
    best = study["bound"]
    out += [f"bound of the leaky integrator: ratio at most {best['ratio']:.3f} with the quad at {best['quad_length_um']:g} um and "
            f"{best['quad_gm_id']:g} /V, the input pair at {best['input_gm_id']:g} /V; short of 4 by a factor of {best['factor']:.1f}"]
    if "regenerative" in study:
        gain = min(entry["regeneration"]["gain"] for entry in corners.values())
        out += [f"bound with the drawn design's G of {gain:.3f} at its weakest corner: ratio at most {best['ratio'] * gain:.3f}, "
                f"short of 4 by a factor of {4 / (best['ratio'] * gain):.1f}"]
    out += [""]
    out += regenerative_lines(study)
    out += ["", "| Corner | k* rest (DC) | k* peak (DC) | regime at the drawn k | regimes over k |", "|---" * 5 + "|"]
    for name, entry in study["regimes"].items():
        spans = []
        for row in entry["rows"]:
            if not spans or spans[-1][0] != row["regime"]:
                spans.append([row["regime"], row["k"], row["k"]])
            else:
                spans[-1][2] = row["k"]
        drawn = min(entry["rows"], key=lambda row: abs(row["k"] - study["k_drawn"]))["regime"]
        rest = f"{entry['k_star']:.4f}" if entry["k_star"] else "none"
        peak = f"{entry['k_star_peak']:.4f}" if entry["k_star_peak"] else "none"
        out.append(f"| {name} | {rest} | {peak} | {drawn} | " + "; ".join(f"{regime} {low:.3f} to {high:.3f}" for regime, low, high in spans) + " |")
    return out


def regenerative_lines(study):
    """The load that follows the template: gain, switching ratios, outputs and the window."""
    if "regenerative" not in study:
        return []
    out = ["", "| Corner | G | G closed form | G at 1.04 k | G held levels, full, averaged | G ceiling | "
               "g_diff rest, swinging, held peak (uS) | k* rest | k* swinging | k* held peak | output grows |", "|---" * 11 + "|"]
    for name, entry in study["corners"].items():
        found = entry["regeneration"]
        out.append(f"| {name} | {found['gain']:.3f} | {found['gain_envelope']:.3f} | {found['gain_other']:.3f} | "
                   f"{found['gain_held']:.3f}, {found['gain_held_averaged']:.3f} | {found['gain_ceiling']:.2f} | "
                   f"{found['g_diff_rest'] * 1e6:.1f}, {found['g_diff_swing'] * 1e6:.1f}, {found['g_diff_held_peak'] * 1e6:.1f} | "
                   f"{found['k_star_rest']:.4f} | {found['k_star_swing']:.4f} | {found['k_star_held']:.4f} | "
                   f"{'yes' if found['grows'] else 'no'} |")
    out += ["", "| Corner | pulse end, load following, at rest (mV) | detect following, at rest, held levels (mV) | offset (mV) | "
                "worst residue following, at rest (mV) |", "|---" * 5 + "|"]
    for name, entry in study["corners"].items():
        found = entry["regeneration"]
        aligned = found["outputs"]["aligned"]
        residue = f"{found['residue'] * 1e3:.1f}, {found['residue_rest'] * 1e3:.1f}" if "residue" in found else ""
        out.append(f"| {name} | {aligned['pulse_end'] * 1e3:.1f}, {aligned['pulse_end_rest'] * 1e3:.1f} | "
                   f"{found['detect'] * 1e3:.1f}, {abs(aligned['sample_rest']) * 1e3:.1f}, {abs(aligned['sample_held']) * 1e3:.1f} | "
                   f"{found['offset'] * 1e3:.1f} | {residue} |")
    edges, regenerative = study["window"], study["regenerative"]
    out += ["", f"with the load following the template: worst detection {regenerative['worst_detect'] * 1e3:.1f} mV, "
                f"worst residue {regenerative['worst_residue'] * 1e3:.1f} mV, ratio {regenerative['ratio']:.3f}",
            f"G moves by at most {edges['gain_change']:.2%} between k and 1.04 k, so the window is the range of k by its tau",
            f"highest k: {edges['k_max']:.4f}, {sizing.K_MARGIN:g} under k* at rest at {edges['k_max_corner']}; "
            f"k* at rest spreads by {edges['k_star_rest_spread']:.4f} over the corners",
            f"the output grows during the pulse at every corner above k = {edges['k_grows']:.4f} ({edges['k_grows_corner']}); "
            + (f"window {edges['k_grows']:.4f} to {edges['k_max']:.4f}" if edges["grows_everywhere"] else "no such k lies under the highest k")]
    return out
