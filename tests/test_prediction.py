import copy
import dataclasses
import json
from pathlib import Path

import pytest

from goorc import DesignError, intent, kits, operating, prediction, sizes, sizing, topology

from conftest import built, predicted_kits

ROOT = Path(__file__).parents[1]
CORNERS = {kit: [corner["name"] for corner in kits.open(kit, ROOT).corners] for kit in ("sky130", "sg13g2")}
KITS = predicted_kits(CORNERS)

TOLERANCES = {"current": 0.10, "gm": 0.10, "node_v": 0.050, "reset_on": 0.10, "supply": 0.03}

# k* within 0.01, and g_diff within 0.01 of gm_diode, the error in g_out that the same 0.01 allows
K_STAR_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 0.10

# each drawn figure against the intent's number at tt; the designs come within 1%, and a reset switch
# drawn 15% strong, as by the planted fault wide_finger, must fail
INTENT_TOLERANCE = 0.05


RUNS = {}
POINTS = {}


def simulated_point(kit, corner, folder_factory):
    """The simulated balanced point of a kit at one corner, run once for every test that asks."""
    if (kit, corner["name"]) not in POINTS:
        place = folder_factory.mktemp(f"op-{kit}-{corner['name']}")
        POINTS[kit, corner["name"]] = operating.run(kits.open(kit, ROOT, build=built(kit)), corner, place)
    return POINTS[kit, corner["name"]]


def runs(kit, folder_factory):
    """The predicted and the simulated balanced point of a kit at every corner, one ngspice run each."""
    if kit in RUNS:
        return RUNS[kit]
    setting = kits.open(kit, ROOT, build=built(kit))
    predicted = prediction.drawn(setting)
    simulated = {corner["name"]: simulated_point(kit, corner, folder_factory) for corner in setting.corners}
    figures = {name: {"predicted": {"nodes": predicted[name]["nodes"], "supply": predicted[name]["supply"],
                                    "reset_on": predicted[name]["reset_on"], "load": predicted[name]["load"],
                                    "devices": {device: {"id": values["id"], "gm": values["gm"]}
                                                for device, values in predicted[name]["devices"].items()}},
                      "simulated": {"nodes": simulated[name][1],
                                    "devices": {device: {"id": values["id"], "gm": values["gm"], "gds": values["gds"]}
                                                for device, values in simulated[name][0].items()}}}
               for name in predicted}
    (built(kit) / "prediction-figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    RUNS[kit] = predicted, simulated
    return RUNS[kit]


@pytest.mark.parametrize("kit, corner", [(kit, corner) for kit in KITS for corner in CORNERS[kit]])
def test_prediction_matches_the_operating_point(kit, corner, tmp_path_factory):
    predicted, simulated = runs(kit, tmp_path_factory)
    devices, nodes = simulated[corner]
    misses = prediction.compare(predicted[corner], devices, nodes, TOLERANCES)
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("kit", KITS)
def test_load_figures_at_tt(kit, tmp_path_factory):
    predicted, simulated = runs(kit, tmp_path_factory)
    devices, nodes = simulated["tt"]
    load = predicted["tt"]["load"]
    measured = operating.load_figures(devices)
    print(f"k*: predicted {load['k_star']:.4f}, goorc op {measured['k_star']:.4f}")
    print(f"g_diff: predicted {load['g_diff'] * 1e6:.1f} uS, goorc op {nodes['g_diff'] * 1e6:.1f} uS from the AC admittance")
    print(f"node capacitance: predicted {load['c_node'] * 1e15:.0f} fF, goorc op {nodes['c_node'] * 1e15:.0f} fF")
    assert load["k_star"] == pytest.approx(measured["k_star"], abs=K_STAR_TOLERANCE)
    assert load["g_diff"] == pytest.approx(nodes["g_diff"], abs=K_STAR_TOLERANCE * devices["MLDP"]["gm"])
    assert load["c_node"] == pytest.approx(nodes["c_node"], rel=CAPACITANCE_TOLERANCE)


@pytest.mark.parametrize("kit", KITS)
def test_drawn_figures_hold_the_intent_at_tt(kit, tmp_path_factory):
    table = sizes.load(built(kit) / "sizes.json")
    design = intent.read(ROOT / table["intent"], kits.kit(kit))
    typical = next(corner for corner in kits.open(kit, ROOT).corners if corner["name"] == "tt")
    devices, nodes = simulated_point(kit, typical, tmp_path_factory)
    wanted, found = operating.intended(design), operating.drawn(devices, nodes)
    for (group, figure), values in found.items():
        unit, scale = operating.INTENT_FIGURES[figure]
        print(f"{group} {figure} ({unit or 'ratio'}): intent {wanted[group, figure] * scale:.4g}, drawn "
              + ", ".join(f"{value * scale:.4g} ({device})" for device, value in values.items()))
    misses = operating.against_intent(wanted, found, INTENT_TOLERANCE)
    assert not misses, "\n".join(misses)


def test_supply_margin_is_wider_than_the_proved_tolerance():
    assert sizing.SUPPLY_MARGIN > TOLERANCES["supply"]


def synthetic():
    """A predicted and a simulated point that agree exactly."""
    device = {"id": 100e-6, "gm": 1e-3}
    predicted = {"devices": {"MA": dict(device), "MR": {"id": 0.0, "gm": 0.0}},
                 "nodes": {name: 0.5 for name in prediction.NODES}, "reset_on": 700e-6, "supply": 800e-6}
    devices = {"MA": dict(device), "MR": {"id": 0.0, "gm": 0.0}}
    nodes = {**{name: 0.5 for name in prediction.NODES}, "reset_on": 700e-6, "idd": 800e-6}
    return predicted, devices, nodes


def test_compare_passes_an_exact_prediction():
    assert prediction.compare(*synthetic(), TOLERANCES) == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key, change", [
    ("current", lambda p, share: p["devices"]["MA"].__setitem__("id", 100e-6 * (1 + share))),
    ("gm", lambda p, share: p["devices"]["MA"].__setitem__("gm", 1e-3 * (1 + share))),
    ("reset_on", lambda p, share: p.__setitem__("reset_on", 700e-6 * (1 + share))),
    ("supply", lambda p, share: p.__setitem__("supply", 800e-6 * (1 + share))),
])
def test_prediction_just_past_each_relative_tolerance_fails(key, change, sign):
    predicted, devices, nodes = synthetic()
    inside = copy.deepcopy(predicted)
    change(inside, sign * TOLERANCES[key] * 0.99)
    assert prediction.compare(inside, devices, nodes, TOLERANCES) == []
    change(predicted, sign * TOLERANCES[key] * 1.01)
    assert len(prediction.compare(predicted, devices, nodes, TOLERANCES)) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_node_just_past_its_tolerance_fails(sign):
    predicted, devices, nodes = synthetic()
    predicted["nodes"]["tail"] += sign * TOLERANCES["node_v"] * 0.99
    assert prediction.compare(predicted, devices, nodes, TOLERANCES) == []
    predicted["nodes"]["tail"] += sign * TOLERANCES["node_v"] * 0.02
    assert prediction.compare(predicted, devices, nodes, TOLERANCES)[0].startswith("V(tail)")


def test_missing_simulated_value_fails():
    predicted, devices, nodes = synthetic()
    del nodes["reset_on"]
    with pytest.raises(DesignError, match="lacks 'reset_on'"):
        prediction.compare(predicted, devices, nodes, TOLERANCES)


def intent_figures():
    """The intent's figures of the SKY130 design, and drawn figures that equal them."""
    wanted = operating.intended(intent.read(ROOT / "design" / "sky130" / "correlator.toml", kits.kit("sky130")))
    return wanted, {key: {"MA": value, "MB": value} for key, value in wanted.items()}


def test_drawn_figures_equal_to_the_intent_pass():
    assert operating.against_intent(*intent_figures(), INTENT_TOLERANCE) == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("key", list(intent_figures()[0]))
def test_drawn_figure_just_past_the_intent_tolerance_fails(key, sign):
    wanted, found = intent_figures()
    found[key]["MB"] = wanted[key] * (1 + sign * INTENT_TOLERANCE * 0.99)
    assert operating.against_intent(wanted, found, INTENT_TOLERANCE) == []
    found[key]["MB"] = wanted[key] * (1 + sign * INTENT_TOLERANCE * 1.01)
    misses = operating.against_intent(wanted, found, INTENT_TOLERANCE)
    assert len(misses) == 1
    group, figure = key
    assert misses[0].startswith(f"{group} {figure} of MB: drawn ")
    assert "the intent's" in misses[0] and f"{INTENT_TOLERANCE:.0%} is allowed" in misses[0]


@pytest.mark.parametrize("key", list(intent_figures()[0]))
def test_missing_drawn_figure_fails(key):
    wanted, found = intent_figures()
    del found[key]
    group, figure = key
    misses = operating.against_intent(wanted, found, INTENT_TOLERANCE)
    assert len(misses) == 1 and misses[0].startswith(f"{group} {figure}: no drawn figure to hold to the intent's")
    found[key] = {}
    assert len(operating.against_intent(wanted, found, INTENT_TOLERANCE)) == 1


def test_garbled_drawn_figure_fails():
    wanted, found = intent_figures()
    found["reset", "on-conductance"]["MA"] = float("nan")
    assert len(operating.against_intent(wanted, found, INTENT_TOLERANCE)) == 1


def test_drawn_figures_cover_the_intent():
    devices = {name: {"id": 1e-4, "gm": 1e-3} for name, *_ in topology.DEVICES}
    assert set(operating.drawn(devices, {"reset_on": 7e-4})) == set(intent_figures()[0])


def test_garbled_op_printout_fails():
    sizes = json.loads((ROOT / "build" / "sky130" / "sizes.json").read_text())
    with pytest.raises(DesignError, match="printed no"):
        operating.parse("@m.xdut.xmb.msky130_fd_pr__nfet_01v8[id] = 2.5e-05\nnot a value\n", sizes, kits.kit("sky130"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError, match="no such table"):
        prediction.drawn(dataclasses.replace(kits.open("sky130", ROOT), tables=tmp_path))


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    for corner in CORNERS["sky130"]:
        for device in ("nmos", "pmos"):
            (folder / f"{corner}-{device}.npz").write_bytes(b"garbled\n")
    with pytest.raises(DesignError, match="garbled table"):
        prediction.drawn(dataclasses.replace(kits.open("sky130", ROOT), tables=folder))
