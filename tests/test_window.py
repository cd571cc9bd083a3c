import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from goorc import DesignError, kits, regeneration, sizes, sizing, stimulus, study as design_study, window

from conftest import built, predicted_kits

ROOT = Path(__file__).parents[1]
KITS = ("sky130", "sg13g2")
PREDICTED_KITS = predicted_kits(KITS)

# the residue is the worst of 30 mismatch samples, whose 10% to 90% spread runs from 0.79 to 1.28
# times its median, so it is held to 35%
DETECT_TOLERANCE = 0.20
RESIDUE_TOLERANCE = 0.35
K_STAR_TOLERANCE = 0.015

# the load that follows the template: detection within 15%, the regenerative part ln G within 25% and the
# echo's lag within 12%, each tight enough to catch a factor of 2
FOLLOWING_TOLERANCE = 0.15
LOG_GAIN_TOLERANCE = 0.25
LAG_TOLERANCE = 0.12

# a design with k in the upper half of the span from the drawn k to the highest
UPPER_K = {"sg13g2": 1.06}


def cubic(g, a):
    voltage = np.linspace(-0.6, 0.6, 241)
    return voltage, g * voltage + a * voltage ** 3


def test_equilibria_of_a_latching_cubic():
    # i = -100 uS v + 1 mS/V2 v^3 crosses zero at 0 and at +-0.316 V, where its slope is +200 uS
    found = window.equilibria(*cubic(-100e-6, 1e-3))
    assert len(found) == 3
    assert found[1][0] == pytest.approx(0.0, abs=1e-9) and found[1][1] == pytest.approx(-100e-6, rel=0.01)
    for v, slope in (found[0], found[2]):
        assert abs(v) == pytest.approx(math.sqrt(0.1), rel=0.01)
        assert slope == pytest.approx(200e-6, rel=0.03)


def test_regimes():
    stable = window.equilibria(*cubic(100e-6, 1e-3))
    unstable = window.equilibria(*cubic(-100e-6, 1e-3))
    assert window.regime(stable, stable) == "leaky integrator"
    assert window.regime(stable, unstable) == "template regenerates"
    assert window.regime(unstable, unstable) == "latch"
    voltage = np.linspace(-0.6, 0.6, 241)
    both = window.equilibria(voltage, voltage * (voltage - 0.2) * (voltage + 0.2) * (voltage - 0.4) * (voltage + 0.4))
    assert window.regime(both, both) == "threshold latch"


@pytest.mark.parametrize("values, expected", [([3.0, 1.0, -1.0, -3.0], 1.5), ([-3.0, -1.0, 1.0, 3.0], 1.5),
                                              ([4.0, 1.0, -3.0, -5.0], 1.25), ([1.0, 2.0, 3.0, 4.0], None)])
def test_crossing_between_unequal_neighbours_in_both_orders(values, expected):
    assert window.crossing([0.0, 1.0, 2.0, 3.0], values) == (pytest.approx(expected) if expected is not None else None)


@pytest.mark.parametrize("values, expected", [([5.0, 4.0, 3.0], 5.0), ([-3.0, -4.0, -5.0], -3.0), ([3.0, 1.0, -1.0], 1.5),
                                              ([1.0, 1.0, 1.0], None)])
def test_zero_beyond_the_sweep_on_the_end_segment(values, expected):
    assert window.line_zero([0.0, 1.0, 2.0], values) == (pytest.approx(expected) if expected is not None else None)


def test_worst_of_samples_by_hand():
    # the median of |x| is 0.6745, and of the largest of 30 it is the (1 + 0.5^(1/30))/2 = 0.98858 quantile, 2.276
    assert window.worst_of(1) == pytest.approx(0.6745, abs=1e-4)
    assert window.worst_of(30) == pytest.approx(2.276, abs=1e-3)


def test_held_output_of_a_linear_load_decays_by_tau():
    capacitance, conductance = 1e-12, 100e-6
    v = window.held(0.1, 0.0, 10e-9, capacitance, lambda v: conductance * v)
    assert v == pytest.approx(0.1 * math.exp(-1.0), rel=0.005)
    assert window.held(0.1, 5e-9, 5e-9, capacitance, lambda v: conductance * v) == 0.1


def test_offset_charge_of_a_linear_load_by_hand():
    current, capacitance, conductance = 10e-6, 1e-12, 100e-6
    v = window.settle(current, capacitance, lambda v: conductance * v, 20e-9)
    assert v == pytest.approx(current / conductance * (1 - math.exp(-2.0)), rel=0.005)


def test_signal_charge_of_ideal_hard_switching():
    # a sign switch turns the echo into a rectified sine, (vpp/2)(2/pi) times the envelope's 2 ns
    switching = window.Switching(np.array([-0.4, -1e-9, 1e-9, 0.4]), np.array([-1.0, -1.0, 1.0, 1.0]))
    charge, centroid = window.signal_charge(1e-3, switching, 0.0)
    assert charge == pytest.approx(1e-3 * 0.025 * 2 / math.pi * 2e-9, rel=0.01)
    assert centroid == pytest.approx(window.TEMPLATE_CENTER_S, abs=1e-12)
    quadrature, _ = window.signal_charge(1e-3, switching, 0.0, lag=math.pi / 2)
    assert abs(quadrature) < 0.01 * charge
    early, _ = window.signal_charge(1e-3, switching, -window.SHIFT_S)
    assert 0.2 * charge < early < 0.55 * charge


def test_source_node_by_hand():
    assert window.source_node(1e-3, 0.0) == (1.0, 0.0)
    gain, lag = window.source_node(1e-3, 2e-3 / (2 * math.pi * window.CARRIER_HZ))
    assert gain == pytest.approx(1 / math.sqrt(2)) and lag == pytest.approx(math.pi / 4)


def test_offset_current_by_hand():
    groups = {"quad": sizing.Group("quad", "nmos", 10.0, 0.25, 4), "load_diode": sizing.Group("load_diode", "pmos", 10.0, 0.5, 10),
              "load_cross": sizing.Group("load_cross", "pmos", 10.0, 0.5, 10)}
    found = {"devices": {"MQ1": {"gm": 3e-3, "id": 200e-6}, "MLDP": {"gm": 2e-3, "id": 200e-6}, "MLXP": {"gm": 2e-3, "id": 200e-6}}}
    pelgrom = {"quad": (5.0, None), "load_diode": (5.0, None), "load_cross": (5.0, None)}
    sigma, shares = window.offset_current(groups, found, pelgrom)
    quad = math.sqrt(2) * 3e-3 * 5e-3 / math.sqrt(10.0)
    load = 2e-3 * 5e-3 / math.sqrt(50.0)
    assert sigma == pytest.approx(math.sqrt(quad ** 2 + 2 * load ** 2))
    assert shares["quad"] == pytest.approx(quad ** 2 / sigma ** 2) and shares["input"] == 0.0


def test_ratio_bound_by_hand():
    ratio, area = window.ratio_bound(20.0, 10.0, 5e-6, 0.25, 5.0, 200e-6, 30, 10e-9)
    assert area == pytest.approx(10.0)
    charge = 20.0 * 400e-6 * window.hard_switching_integral()
    sigma = math.sqrt(2) * 10.0 * 200e-6 * 5e-3 / math.sqrt(10.0)
    assert ratio == pytest.approx(charge / (math.e * 10e-9 * window.worst_of(30) * sigma))


def test_mismatch_samples_of_the_limits(tmp_path):
    assert window.mismatch_samples(ROOT / "signoff" / "sky130.limits.toml") == {"tt": 30, "ss": 20, "ff": 20}
    (tmp_path / "none.toml").write_text('[[spec]]\nname = "detect"\n')
    with pytest.raises(DesignError, match="no row with mismatch samples"):
        window.mismatch_samples(tmp_path / "none.toml")


def test_missing_sweep_or_coefficient_fails(tmp_path):
    with pytest.raises(DesignError, match="no load current sweep at tt"):
        window.analyse(kits.open("sky130", ROOT), curves={})
    with pytest.raises(DesignError, match="no Pelgrom coefficients"):
        window.analyse(dataclasses.replace(kits.open("sky130", ROOT), tables=tmp_path), curves={})


STUDIES = {}


def study(kit, build=None):
    """The study of the design built in build (default: the drawn design of the kit)."""
    build = build or ROOT / "build" / kit
    if build not in STUDIES:
        STUDIES[build] = window.run(kits.open(kit, ROOT, build=build))[0]
    return STUDIES[build]


def record(kit, figures):
    """Add the compared figures to build/KIT/window-figures.json."""
    path = ROOT / "build" / kit / "window-figures.json"
    found = json.loads(path.read_text()) if path.is_file() else {}
    path.write_text(json.dumps({**found, **figures}, indent=2) + "\n")


SIMULATED = {}


def signoff_sim(kit, bench, *extra, corner="tt", root=ROOT):
    """What signoff sim prints of a bench on the schematic under root; it exits 1 when a row is missed."""
    key = (kit, bench, extra, corner, str(root))
    if key not in SIMULATED:
        done = subprocess.run(["signoff", "sim", f"signoff/{kit}.toml", bench, "--schematic", "--corner", corner, *extra],
                              cwd=root, capture_output=True, text=True)
        if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
            raise DesignError(f"signoff sim {bench} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        SIMULATED[key] = done.stdout
    return SIMULATED[key]


def detection(text, corner):
    """The aligned detection and the smaller offset output that signoff sim printed, in V."""
    line = re.search(rf"(?m)^detect {corner}: (.*)$", text)
    if not line:
        raise DesignError(f"signoff sim printed no detect line at {corner}")
    printed = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", line[1]))
    return {"detect": float(printed["aligned_mv"]) * 1e-3,
            "offset": min(abs(float(printed["early_v"])), abs(float(printed["late_v"])))}


def corner_of(kit, name):
    return next(corner for corner in kits.open(kit, ROOT).corners if corner["name"] == name)


UPPER = {}


def upper(kit):
    """The drawn design with k in the upper half of the window, built and studied under build/KIT/upper."""
    if kit not in UPPER:
        place = ROOT / "build" / kit / "upper"
        text = design_study.with_choices((ROOT / "design" / kit / "correlator.toml").read_text(),
                                         {("group.load_cross", "k"): UPPER_K[kit]})
        found = design_study.build_point(kits.open(kit, ROOT), place, text)
        (place / "signoff").mkdir(exist_ok=True)
        for name in (f"{kit}.toml", f"{kit}.limits.toml"):
            (place / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
        (place / "benches").mkdir(exist_ok=True)
        for path in (ROOT / "benches").glob("*.spice"):
            (place / "benches" / path.name).write_text(path.read_text())
        UPPER[kit] = place, found
    return UPPER[kit]


@pytest.mark.parametrize("kit", KITS)
def test_detection_against_the_schematic_at_tt(kit):
    found = study(kit)["corners"]["tt"]
    measured = detection(signoff_sim(kit, "detect"), "tt")
    record(kit, {f"{name}_{side}": value for side, figures in (("predicted", found), ("simulated", measured))
                 for name, value in figures.items() if name in measured})
    assert not window.misses(found, measured, {"detect": DETECT_TOLERANCE, "offset": DETECT_TOLERANCE})


@pytest.mark.parametrize("kit", KITS)
def test_residue_against_the_schematic_at_tt(kit):
    text = signoff_sim(kit, "reject", "--samples", "30")
    worst = float(re.search(r"(?m)^row reject_template_mc\b[^:]*: ([0-9.eE+-]+) mV", text)[1])
    record(kit, {"residue_predicted": study(kit)["corners"]["tt"]["residue"], "residue_simulated": worst * 1e-3})
    assert not window.misses(study(kit)["corners"]["tt"], {"residue": worst * 1e-3}, {"residue": RESIDUE_TOLERANCE})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tolerance", [DETECT_TOLERANCE, RESIDUE_TOLERANCE])
def test_prediction_just_past_its_tolerance_fails(sign, tolerance):
    measured = {"detect": 0.05}
    assert window.misses({"detect": 0.05 * (1 + sign * tolerance * 0.99)}, measured, {"detect": tolerance}) == []
    assert len(window.misses({"detect": 0.05 * (1 + sign * tolerance * 1.01)}, measured, {"detect": tolerance})) == 1
    with pytest.raises(DesignError, match="no residue to compare"):
        window.misses({"detect": 0.05}, measured, {"residue": tolerance})


@pytest.mark.parametrize("early, late", [(0.01, 0.02), (0.02, 0.01)])
def test_offset_takes_the_smaller_echo_in_either_order(early, late):
    assert window.offset_of({"early": {"held": early}, "late": {"held": late}}) == 0.01


@pytest.mark.parametrize("kit", PREDICTED_KITS)
def test_switching_ratio_against_the_dc_sweep(kit):
    found = study(kit, built(kit))
    table = sizes.load(built(kit) / "sizes.json")
    for corner, entry in found["regimes"].items():
        assert table["prediction"][corner]["load"]["k_star"] == pytest.approx(entry["k_star"], abs=K_STAR_TOLERANCE)


def test_stimulus_follows_the_locked_bench_file():
    suffixes = {"g": 1e9, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    values = {}
    for name, number, suffix in re.findall(r"(?m)^\.param (\w+) = ([0-9.]+)([gnpf]?)\s*$", (ROOT / "benches" / "stimulus.spice").read_text()):
        values[name] = float(number) * suffixes.get(suffix, 1.0)
    expected = {"carrier": stimulus.CARRIER_HZ, "halfwidth": stimulus.HALFWIDTH_S, "template_vpp": stimulus.TEMPLATE_VPP,
                "input_vpp": stimulus.INPUT_VPP, "template_center": stimulus.TEMPLATE_CENTER_S, "offset": stimulus.SHIFT_S,
                "t_sample": stimulus.SAMPLE_S, "reset_release": stimulus.RELEASE_S,
                "t_reject": stimulus.REJECT_S, "cload": stimulus.LOAD_CAPACITANCE}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value), name


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kit", KITS)
def test_detection_with_the_following_load_against_the_schematic(kit, corner):
    """One detect run of signoff sim, shared with the test above at tt."""
    found = study(kit)["corners"][corner]["regeneration"]
    measured = detection(signoff_sim(kit, "detect", corner=corner), corner)
    record(kit, {f"following_{name}_{corner}_{side}": figures[name] for side, figures in (("predicted", found), ("simulated", measured))
                 for name in ("detect", "offset")})
    assert not window.misses(found, measured, {"detect": FOLLOWING_TOLERANCE, "offset": FOLLOWING_TOLERANCE})


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kit", KITS)
def test_gain_against_the_schematic(kit, corner):
    """Two transients to the pulse's end, with and without the template, after a charge placed between the outputs."""
    measured, _ = regeneration.schematic_gain(kits.open(kit, ROOT), corner_of(kit, corner), ROOT / "build" / kit / "window" / f"{corner}-gain")
    predicted = study(kit)["corners"][corner]["regeneration"]["gain"]
    record(kit, {f"gain_{corner}_predicted": predicted, f"gain_{corner}_simulated": measured})
    assert not window.misses({"log_gain": math.log(predicted)}, {"log_gain": math.log(measured)}, {"log_gain": LOG_GAIN_TOLERANCE})


@pytest.mark.parametrize("kit", KITS)
def test_lag_against_the_schematic_at_tt(kit):
    """Two detect transients, the echo at zero delay and a quarter period late."""
    measured = regeneration.schematic_lag(kits.open(kit, ROOT), corner_of(kit, "tt"), ROOT / "build" / kit / "window" / "tt-lag")
    predicted = study(kit)["corners"]["tt"]["source_lag"] / (2 * math.pi * stimulus.CARRIER_HZ)
    record(kit, {"lag_predicted": predicted, "lag_simulated": measured})
    assert not window.misses({"lag": predicted}, {"lag": measured}, {"lag": LAG_TOLERANCE})


@pytest.mark.parametrize("kit", sorted(UPPER_K))
def test_upper_design_lies_in_the_upper_half_of_the_window(kit):
    # the output grows at no k under the highest one at ss, so the window runs from the drawn k to the highest
    drawn, edges = study(kit)["k_drawn"], study(kit)["window"]
    _, found = upper(kit)
    assert (drawn + edges["k_max"]) / 2 <= found["k_drawn"] <= edges["k_max"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kit", sorted(UPPER_K))
def test_detection_of_the_upper_design_against_the_schematic(kit, corner):
    """A sizing with its sweeps, the window study of the design and one detect run of signoff sim per corner."""
    place, found = upper(kit)
    measured = detection(signoff_sim(kit, "detect", corner=corner, root=place), corner)
    predicted = found["corners"][corner]["regeneration"]
    record(kit, {f"upper_detect_{corner}_predicted": predicted["detect"], f"upper_detect_{corner}_simulated": measured["detect"]})
    assert not window.misses(predicted, measured, {"detect": FOLLOWING_TOLERANCE, "offset": FOLLOWING_TOLERANCE})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tolerance", [FOLLOWING_TOLERANCE, LOG_GAIN_TOLERANCE, LAG_TOLERANCE])
def test_following_load_prediction_just_past_its_tolerance_fails(sign, tolerance):
    measured = {"lag": 25e-12}
    assert window.misses({"lag": 25e-12 * (1 + sign * tolerance * 0.99)}, measured, {"lag": tolerance}) == []
    assert len(window.misses({"lag": 25e-12 * (1 + sign * tolerance * 1.01)}, measured, {"lag": tolerance})) == 1


EDGE_STEP = 0.01


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("kit", KITS)
def test_lower_edge_at_ss_against_a_transient(kit, side):
    """One transient at ss with the cross pair scaled to a k just above or just below the swinging k* there."""
    found = study(kit)["corners"]["ss"]
    scale = (found["regeneration"]["k_star_swing"] + side * EDGE_STEP) / found["k"]
    growth = regeneration.schematic_growth(kits.open(kit, ROOT), corner_of(kit, "ss"), scale,
                                           ROOT / "build" / kit / "window" / f"ss-edge{side:+d}")
    record(kit, {f"growth_ss_{'above' if side > 0 else 'below'}": growth})
    assert (growth > 1) == (side > 0)


@pytest.mark.parametrize("kit", KITS)
def test_bound_reads_the_quad_coefficient_at_each_length(kit, monkeypatch):
    asked = []
    real = window.lookup.pelgrom

    def spy(setting, device, length):
        asked.append(length)
        return real(setting, device, length)

    monkeypatch.setattr(window.lookup, "pelgrom", spy)
    best = window.bound(kits.open(kit, ROOT))
    assert len(set(asked)) == len(asked) > 1
    assert best["quad_length_um"] in asked
    assert best["a_vt_mv_um"] == pytest.approx(real(kits.open(kit, ROOT), "nmos", best["quad_length_um"])[0])


@pytest.mark.parametrize("kit, label", [("sky130", "SKY130"), ("sg13g2", "SG13G2")])
def test_bound_matches_the_document(kit, label):
    best = window.bound(kits.open(kit, ROOT))
    row = re.search(rf"(?m)^\| {label} \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$",
                    (ROOT / "doc" / "load-window.md").read_text())
    assert row, f"doc/load-window.md has no bound row for {label}"
    printed = [float(value) for value in row.groups()]
    assert printed == pytest.approx([round(best["ratio"], 3), best["quad_length_um"], best["quad_gm_id"], best["input_gm_id"],
                                     round(best["a_vt_mv_um"], 2), round(best["factor"], 1)])
