import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from . import DesignError, sizes, spice
from .stimulus import (CARRIER_HZ, HALFWIDTH_S, INPUT_VPP, RELEASE_S, REJECT_S, SAMPLE_S, TEMPLATE_CENTER_S,
                       TEMPLATE_PEAK_V, TEMPLATE_VPP)

# differential template levels of the floating-source sweeps, and the cross pair scales they run at
LEVELS = tuple(round(TEMPLATE_PEAK_V * j / 8, 4) for j in range(9))
LEVEL_STATES = {f"level{j}": level for j, level in enumerate(LEVELS)}
LEVEL_SCALES = (1.0, 1.04)

FINE_STEP_S = 1e-12
COARSE_STEP_S = 10e-12

# the probe charge of the gain: 1 mV, linear on both kits
PROBE_V = 1e-3
PROBE_START_S = TEMPLATE_CENTER_S - HALFWIDTH_S - 1e-9
PULSE_END_S = TEMPLATE_CENTER_S + HALFWIDTH_S

# the schematic's probe: a 100 ps current pulse between the outputs 1 ns before the probe start
PROBE_AT_S = PROBE_START_S - 1e-9
PROBE_WIDTH_S = 100e-12
PROBE_CURRENT = 20e-6

# the span at the top of the envelope over which the output's growth is judged
TOP_S = 1e-9


@dataclasses.dataclass(frozen=True)
class Surface:
    """The load's differential current i(V, |v_lo|) on a uniform grid of output and template voltages."""
    levels: np.ndarray
    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        if self.current.shape != (len(self.levels), len(self.voltage)):
            raise DesignError(f"load current of shape {self.current.shape} on {len(self.levels)} levels and "
                              f"{len(self.voltage)} voltages")
        for name, axis in (("level", self.levels), ("voltage", self.voltage)):
            steps = np.diff(axis)
            if len(axis) < 2 or not np.allclose(steps, steps[0], rtol=1e-6, atol=1e-12) or steps[0] <= 0:
                raise DesignError(f"the {name} axis of the load current is not a rising uniform grid")
        if self.levels[0] != 0.0:
            raise DesignError("the load current has no sweep with the template at rest")

    def slope(self, level_index):
        """g_diff at zero output with the template at a swept level, from the two points around zero."""
        j = int(np.argmin(np.abs(self.voltage)))
        row = self.current[level_index]
        return float((row[j + 1] - row[j - 1]) / (self.voltage[j + 1] - self.voltage[j - 1]))

    def slopes(self):
        return np.array([self.slope(i) for i in range(len(self.levels))])

    def function(self):
        """A fast i(v, level) for the integrator, bilinear inside the grid and linear beyond its voltage edges."""
        v_first, v_step, v_count = float(self.voltage[0]), float(self.voltage[1] - self.voltage[0]), len(self.voltage)
        l_step, l_count = float(self.levels[1] - self.levels[0]), len(self.levels)
        rows = [list(map(float, row)) for row in self.current]
        edge = [((row[1] - row[0]) / v_step, (row[-1] - row[-2]) / v_step) for row in rows]

        def along(i, v):
            row = rows[i]
            x = (v - v_first) / v_step
            if x <= 0:
                return row[0] + x * v_step * edge[i][0]
            if x >= v_count - 1:
                return row[-1] + (x - v_count + 1) * v_step * edge[i][1]
            j = int(x)
            share = x - j
            return row[j] + share * (row[j + 1] - row[j])

        def current(v, level):
            y = min(abs(level) / l_step, l_count - 1)
            i = min(int(y), l_count - 2)
            share = y - i
            if share == 0.0:
                return along(i, v)
            return (1 - share) * along(i, v) + share * along(i + 1, v)

        return current


def surface(curves, scale):
    """The Surface of one cross pair scale from {(scale, 'levelJ'): (V, i)} of window.load_curves."""
    rows = []
    for j in range(len(LEVELS)):
        if (scale, f"level{j}") not in curves:
            raise DesignError(f"no load current sweep at template level {LEVELS[j] * 1e3:g} mV and scale {scale:g}")
        voltage, current = curves[scale, f"level{j}"]
        rows.append(np.asarray(current))
    return Surface(np.array(LEVELS), np.asarray(voltage), np.array(rows))


def scaled(first, second, first_scale, second_scale, scale):
    """The Surface at another cross pair scale, linear between two swept ones.

    The cross pair's current at given output voltages is proportional to its width, so the load current is
    linear in the scale but for the small shift of the output common mode."""
    share = (scale - first_scale) / (second_scale - first_scale)
    return Surface(first.levels, first.voltage, first.current + share * (second.current - first.current))


def envelope(t):
    return np.maximum(0.0, 1.0 - np.abs(t) / HALFWIDTH_S)


def template(t):
    """The differential template voltage."""
    return TEMPLATE_VPP / 2 * envelope(t - TEMPLATE_CENTER_S) * np.sin(2 * math.pi * CARRIER_HZ * (t - TEMPLATE_CENTER_S))


def echo_current(t, gm_input, switching, shift, gain, lag):
    """Differential current of an echo shifted by shift at the outputs, through the source node's gain and lag."""
    delay = lag / (2 * math.pi * CARRIER_HZ)
    echo = INPUT_VPP / 2 * envelope(t - TEMPLATE_CENTER_S - shift) * np.sin(
        2 * math.pi * CARRIER_HZ * (t - TEMPLATE_CENTER_S - shift - delay))
    return gm_input * gain * echo * switching(template(t))


def held_level(times):
    return np.abs(template(times))


def amplitude(times):
    return TEMPLATE_PEAK_V * envelope(times - TEMPLATE_CENTER_S)


def integrate(load, capacitance, start, stop, v0=0.0, signal=None, offset=0.0, swing=True, level=held_level):
    """Differential output at stop under C dV/dt = i_signal(t) + i_offset - i(V, level(t)), from v0 at start.

    load is Surface.function() with level the template's instantaneous |v_lo|, or averaged() with level its
    amplitude; signal maps an array of times to the signal current. Steps are fine while the template
    stands and coarse elsewhere; with swing False the load stays at rest throughout."""
    low, high = TEMPLATE_CENTER_S - HALFWIDTH_S, TEMPLATE_CENTER_S + HALFWIDTH_S
    v = v0
    for first, last, step, inside in ((start, min(stop, low), COARSE_STEP_S, False),
                                      (max(start, low), min(stop, high), FINE_STEP_S, True),
                                      (max(start, high), stop, COARSE_STEP_S, False)):
        if last <= first:
            continue
        count = max(1, int(round((last - first) / step)))
        dt = (last - first) / count
        times = first + (np.arange(count) + 0.5) * dt
        levels = level(times) if inside and swing else np.zeros(count)
        drive = np.full(count, offset)
        if inside and signal is not None:
            drive = drive + signal(times)
        for value, current in zip(levels.tolist(), drive.tolist()):
            v += (current - load(v, value)) / capacitance * dt
    return v


def gain(load, capacitance, level=held_level):
    """The regenerative gain G: a small charge placed before the pulse, held through it with the template
    against the same with the load at rest."""
    held = integrate(load, capacitance, PROBE_START_S, PULSE_END_S, PROBE_V, level=level)
    rest = integrate(load, capacitance, PROBE_START_S, PULSE_END_S, PROBE_V, swing=False)
    return held / rest


def averaged(surface, slopes):
    """i(V, amplitude) of the carrier-averaged load: the load at rest, less the fall of its averaged slope
    at the amplitude times V."""
    rest = surface.function()
    levels = [float(value) for value in LEVELS]
    falls = [float(slopes[0] - value) for value in slopes]

    def current(v, level):
        return rest(v, 0.0) - float(np.interp(level, levels, falls)) * v

    return current


def top_slope(slopes, levels, points=401):
    """The carrier-averaged g_diff over the nanosecond at the top of the envelope, where the output grows
    first as k rises."""
    t = np.linspace(TEMPLATE_CENTER_S - TOP_S / 2, TEMPLATE_CENTER_S + TOP_S / 2, points)
    return float(np.mean(np.interp(amplitude(t), levels, slopes)))


def averaged_held_gain(slopes, levels, capacitance, points=401):
    """G of the held-level load averaged over each carrier cycle, to set against its full integration."""
    t = np.linspace(TEMPLATE_CENTER_S - HALFWIDTH_S, TEMPLATE_CENTER_S + HALFWIDTH_S, points)
    cycle = np.linspace(0.0, 1 / CARRIER_HZ, 200, endpoint=False)
    phase = np.abs(np.sin(2 * math.pi * CARRIER_HZ * cycle))
    mean = np.array([np.mean(np.interp(value * phase, levels, slopes)) for value in amplitude(t)])
    return float(math.exp(np.trapezoid(slopes[0] - mean, t) / capacitance))


def small_signal_gain(slopes, levels, capacitance, points=20000):
    """G in closed form, exp of the integral over the pulse of the fall in g_diff below its rest value, over C."""
    t = np.linspace(TEMPLATE_CENTER_S - HALFWIDTH_S, TEMPLATE_CENTER_S + HALFWIDTH_S, points)
    fall = slopes[0] - np.interp(np.abs(template(t)), levels, slopes)
    return float(math.exp(np.trapezoid(fall, t) / capacitance))


def gain_ceiling(slopes, capacitance):
    """G if the fall in g_diff with the template held at its peak lasted the whole pulse."""
    return math.exp((slopes[0] - slopes[-1]) * 2 * HALFWIDTH_S / capacitance)


def swing_conductance(slopes, levels, points=2000):
    """g_diff at zero output averaged over one carrier cycle at the top of the envelope."""
    t = np.linspace(0.0, 1 / CARRIER_HZ, points, endpoint=False)
    return float(np.mean(np.interp(np.abs(TEMPLATE_PEAK_V * np.sin(2 * math.pi * CARRIER_HZ * t)), levels, slopes)))


def k_star(first, second, first_scale, second_scale):
    """The scale at which a g_diff linear in the scale, given at two scales, falls to zero."""
    if first == second:
        raise DesignError("g_diff does not move with the cross pair's width")
    return first_scale - first * (second_scale - first_scale) / (second - first)


def corner_figures(first, second, capacitance, k_drawn, echoes, worst_current, swing):
    """The regenerative figures of one corner.

    first and second are the held-level Surfaces at the two scales of LEVEL_SCALES, swing their
    carrier-averaged slopes. echoes maps a label to the signal current function of that echo;
    worst_current is the worst sample's offset current or None where the corner has no mismatch row."""
    first_scale, second_scale = LEVEL_SCALES
    levels = first.levels
    slopes, other = first.slopes(), second.slopes()
    averaged_slopes, averaged_other = swing[first_scale], swing[second_scale]
    load = averaged(first, averaged_slopes)
    found = {"gain": gain(load, capacitance, amplitude),
             "gain_other": gain(averaged(second, averaged_other), capacitance, amplitude),
             "gain_envelope": envelope_gain(averaged_slopes, levels, capacitance),
             "gain_held": gain(first.function(), capacitance),
             "gain_held_averaged": averaged_held_gain(slopes, levels, capacitance),
             "gain_ceiling": gain_ceiling(slopes, capacitance),
             "g_diff_rest": float(slopes[0]), "g_diff_swing": top_slope(averaged_slopes, levels),
             "g_diff_held_peak": float(slopes[-1]),
             "k_star_rest": k_star(slopes[0], other[0], first_scale, second_scale) * k_drawn,
             "k_star_swing": k_star(top_slope(averaged_slopes, levels), top_slope(averaged_other, levels),
                                    first_scale, second_scale) * k_drawn,
             "k_star_held": k_star(slopes[-1], other[-1], first_scale, second_scale) * k_drawn,
             "grows": top_slope(averaged_slopes, levels) < 0, "averaged_slopes": averaged_slopes}
    outputs = {}
    for label, signal in echoes.items():
        outputs[label] = {"pulse_end": integrate(load, capacitance, RELEASE_S, PULSE_END_S, signal=signal, level=amplitude),
                          "pulse_end_rest": integrate(load, capacitance, RELEASE_S, PULSE_END_S, signal=signal, swing=False),
                          "sample": integrate(load, capacitance, RELEASE_S, SAMPLE_S, signal=signal, level=amplitude),
                          "sample_rest": integrate(load, capacitance, RELEASE_S, SAMPLE_S, signal=signal, swing=False),
                          "sample_held": integrate(first.function(), capacitance, RELEASE_S, SAMPLE_S, signal=signal)}
    found["outputs"] = outputs
    found["detect"] = abs(outputs["aligned"]["sample"])
    found["offset"] = min(abs(outputs["early"]["sample"]), abs(outputs["late"]["sample"]))
    if worst_current is not None:
        residue = integrate(load, capacitance, RELEASE_S, REJECT_S, offset=worst_current, level=amplitude)
        rest = integrate(load, capacitance, RELEASE_S, REJECT_S, offset=worst_current, swing=False)
        found["residue"] = abs(residue)
        found["residue_rest"] = abs(rest)
        found["residue_gain"] = abs(residue) / abs(rest)
    return found


def scalable(netlist):
    """The netlist's lines with the cross pair's m set by the parameter mcross.

    The scale multiplies m, with the widths left as written: on the SKY130 ss corner a width given as a
    parameter expression models a different device than the same width written out."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XMLXP", "XMLXN"):
            if not any(word.lower() == "m=1" for word in words):
                raise DesignError(f"{netlist}: {words[0]} has no m=1 to scale")
            line = " ".join("m={mcross}" if word.lower() == "m=1" else word for word in words)
        lines.append(line)
    return lines


def transient_deck(kit, table, netlist, bias, stimulus, corner, runs, stop):
    """Transients of the schematic with the locked stimulus, one for each run of parameter settings.

    Each run prints the differential output at every time of its list as name_jJ."""
    deck = [f"* transients of the {kit.name} correlator at {corner['name']}, written by goorc window",
            f".lib {kit.path(kit.library)} {kit.corner_section.format(process=corner['process'])}",
            *scalable(netlist),
            f".include {bias.resolve()}",
            f".include {stimulus.resolve()}",
            ".options trtol=0.02",
            ".param echo_delay = 0", ".param echo_on = 1", ".param template_on = 1", ".param probe = 0", ".param mcross = 1",
            f".temp {corner['temp']:g}",
            f"vvdd vdd 0 {corner['vdd']:g}", "vvss vss 0 0", "iref vdd ibias {ibias}",
            f"vrst rst 0 pwl(0 {corner['vdd']:g} {{reset_release}} {corner['vdd']:g} {{reset_release + edge}} 0)",
            "xlo lo_p lo_n pulse_source vcm={vcm_lo} vpp={template_on*template_vpp} center={template_center}",
            "xrf rf_p rf_n pulse_source vcm={vcm_rf} vpp={echo_on*input_vpp} center={template_center + echo_delay}",
            f"xdut {' '.join(table['ports'])} {table['cell']}",
            "cp out_p 0 {cload}", "cn out_n 0 {cload}",
            f"iprobe out_n out_p pulse(0 {{probe}} {PROBE_AT_S:g} 10p 10p {PROBE_WIDTH_S - 10e-12:g} 1)",
            ".control", "set filetype=binary"]
    for name, settings, times in runs:
        deck += [f"alterparam {key} = {value:g}" for key, value in settings.items()]
        deck += ["reset", f"tran 10p {max(times):g} 0 200p", "let vdiff = v(out_p) - v(out_n)"]
        deck += [f"meas tran {name}_j{j} find vdiff at={time:g}" for j, time in enumerate(times)]
    deck += ["quit", ".endc", ".end", ""]
    return "\n".join(deck)




def transients(setting, corner, runs, stop, folder):
    """{name: [differential output at each time]} of transient runs on the setting's built schematic."""
    kit = setting.kit
    build = setting.build
    table = sizes.load(build / "sizes.json")
    stimulus = Path(__file__).parents[1] / "benches" / "stimulus.spice"
    deck = transient_deck(kit, table, build / "correlator.spice", build / "bias.spice", stimulus, corner, runs, stop)
    text = spice.run(folder, kit, deck, name="transient.spice")
    found = {}
    for name, _, times in runs:
        values = []
        for j in range(len(times)):
            match = re.search(rf"(?m)^{name}_j{j}\s*=\s*(\S+)", text)
            if not match:
                raise DesignError(f"{folder}: no {name}_j{j} in the transient's printout")
            values.append(float(match[1]))
        found[name] = values
    return found


def full(settings):
    return {"echo_delay": 0.0, "echo_on": 1.0, "template_on": 1.0, "probe": 0.0, "mcross": 1.0} | settings


def schematic_lag(setting, corner, folder):
    """The echo's lag behind the template in seconds, from the detection of the schematic at two echo delays.

    Detection follows A cos(w (d - d0)) in the echo's delay d, so the delays 0 and a quarter period give
    A cos(w d0) and A sin(w d0), and the lag is -d0."""
    quarter = 1 / (4 * CARRIER_HZ)
    runs = [("zero", full({}), [SAMPLE_S]), ("quarter", full({"echo_delay": quarter}), [SAMPLE_S])]
    found = transients(setting, corner, runs, SAMPLE_S, folder)
    return -math.atan2(found["quarter"][0], found["zero"][0]) / (2 * math.pi * CARRIER_HZ)


def schematic_gain(setting, corner, folder):
    """G of the schematic: a charge placed between the outputs before the pulse with the echo off, its
    growth to the pulse's end with the template against the same without it."""
    times = [PROBE_START_S, PULSE_END_S]
    runs = [("held", full({"echo_on": 0.0, "probe": PROBE_CURRENT}), times),
            ("rest", full({"echo_on": 0.0, "template_on": 0.0, "probe": PROBE_CURRENT}), times)]
    found = transients(setting, corner, runs, PULSE_END_S, folder)
    return (found["held"][1] / found["held"][0]) / (found["rest"][1] / found["rest"][0]), found


def window_edges(figures, margin):
    """The load window from the regenerative figures of every corner.

    The highest k that the design may take lies margin under the smallest k* at rest; above the largest
    k* with the template swinging, the output grows during the pulse at every corner."""
    if not figures:
        raise DesignError("no corner to take the window from")
    rest = min(figures, key=lambda name: figures[name]["k_star_rest"])
    swing = max(figures, key=lambda name: figures[name]["k_star_swing"])
    high = figures[rest]["k_star_rest"] - margin
    low = figures[swing]["k_star_swing"]
    spread = max(found["k_star_rest"] for found in figures.values()) - figures[rest]["k_star_rest"]
    change = max(abs(found["gain_other"] / found["gain"] - 1) for found in figures.values())
    return {"k_max": high, "k_max_corner": rest, "k_grows": low, "k_grows_corner": swing, "grows_everywhere": low < high,
            "k_star_rest_spread": spread, "gain_change": change}


def schematic_growth(setting, corner, scale, folder):
    """The growth over the nanosecond around the envelope's top of a charge placed between the outputs,
    with the echo off and the cross pair scaled; above 1 the output grows during the pulse."""
    times = [TEMPLATE_CENTER_S - TOP_S / 2, TEMPLATE_CENTER_S + TOP_S / 2]
    runs = [("growth", full({"echo_on": 0.0, "probe": PROBE_CURRENT, "mcross": scale}), times)]
    found = transients(setting, corner, runs, times[-1], folder)["growth"]
    return found[1] / found[0]


# the carrier-averaged load: the template swings at a steady amplitude while a floating source holds the
# outputs apart, and the source current is averaged over eight carrier cycles after the first nanosecond
SWING_SETTLE_S = 1e-9
SWING_STOP_S = 3e-9
SWING_OUTPUT_V = 0.005


def swing_deck(kit, table, netlist, bias, corner, scales):
    """Transients at each cross pair scale and template amplitude of LEVELS, printing the averaged source current."""
    deck = [f"* carrier-averaged load of the {kit.name} correlator at {corner['name']}, written by goorc window",
            f".lib {kit.path(kit.library)} {kit.corner_section.format(process=corner['process'])}",
            *scalable(netlist),
            f".include {bias.resolve()}",
            ".param mcross = 1", ".param amplitude = 0",
            f".temp {corner['temp']:g}",
            f"vvdd vdd 0 {corner['vdd']:g}", "vvss vss 0 0",
            "vrfp rf_p 0 {vcm_rf}", "vrfn rf_n 0 {vcm_rf}",
            f"blop lo_p 0 v = {{vcm_lo}} + {{amplitude}}/2*sin({2 * math.pi * CARRIER_HZ:.10g}*time)",
            f"blon lo_n 0 v = {{vcm_lo}} - {{amplitude}}/2*sin({2 * math.pi * CARRIER_HZ:.10g}*time)",
            "vrst rst 0 0", "iref vdd ibias {ibias}",
            f"xdut {' '.join(table['ports'])} {table['cell']}",
            f"vfloat out_p out_n {SWING_OUTPUT_V:g}",
            ".control"]
    for i, scale in enumerate(scales):
        for j, level in enumerate(LEVELS):
            deck += [f"alterparam mcross = {scale:g}", f"alterparam amplitude = {level:g}", "reset",
                     f"tran 1p {SWING_STOP_S:g} 0 1p",
                     f"meas tran s{i}l{j} avg i(vfloat) from={SWING_SETTLE_S:g} to={SWING_STOP_S:g}"]
    deck += ["quit", ".endc", ".end", ""]
    return "\n".join(deck)


def swing_slopes(setting, corner, folder, scales=LEVEL_SCALES):
    """{scale: g_diff at zero output averaged over the carrier, at each template amplitude of LEVELS}, of the
    setting's built design.

    By symmetry the averaged current is zero at zero output, so one output voltage gives the slope."""
    kit = setting.kit
    build = setting.build
    table = sizes.load(build / "sizes.json")
    text = spice.run(folder, kit, swing_deck(kit, table, build / "correlator.spice", build / "bias.spice", corner, scales),
                     name="swing.spice")
    found = {}
    for i, scale in enumerate(scales):
        slopes = []
        for j in range(len(LEVELS)):
            match = re.search(rf"(?m)^s{i}l{j}\s*=\s*(\S+)", text)
            if not match:
                raise DesignError(f"{folder}: no averaged current at scale {scale:g} and amplitude {LEVELS[j] * 1e3:g} mV")
            slopes.append(-2 * float(match[1]) / SWING_OUTPUT_V)
        found[scale] = np.array(slopes)
    return found


def envelope_gain(slopes, levels, capacitance, points=4001):
    """G from carrier-averaged slopes: exp of the integral over the envelope of the fall below rest, over C."""
    t = np.linspace(TEMPLATE_CENTER_S - HALFWIDTH_S, TEMPLATE_CENTER_S + HALFWIDTH_S, points)
    amplitude = TEMPLATE_PEAK_V * envelope(t - TEMPLATE_CENTER_S)
    fall = slopes[0] - np.interp(amplitude, levels, slopes)
    return float(math.exp(np.trapezoid(fall, t) / capacitance))
