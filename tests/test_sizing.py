import copy
from pathlib import Path

import pytest

from goorc import DesignError, intent, kits, sizing, study

LIMIT = 900e-6


def design():
    """Groups and a one-corner prediction that meet every check with room to spare."""
    groups = {"load_diode": sizing.Group("load_diode", "pmos", 10.0, 0.5, 10),
              "load_cross": sizing.Group("load_cross", "pmos", 10.5, 0.5, 10)}
    devices = {name: {"vds": 0.4, "vdsat": 0.1} for name in ("MT", "MIP", "MQ1")}
    devices["MLDP"] = {"gm": 2e-3, "width": 100.0}
    devices["MLXP"] = {"gm": 2.1e-3, "width": 105.0}
    found = {"devices": devices, "load": {"k_star": 1.2}, "supply": 700e-6, "quad_ft": 10e9, "quad_switch": 0.2}
    return groups, {"tt": found}


class Intent:
    kit = kits.kit("sg13g2")


def test_a_sound_design_passes():
    groups, predictions = design()
    assert sizing.check(Intent, groups, predictions, LIMIT) == []


@pytest.mark.parametrize("width, refused", [(0.29, False), (0.295, True), (0.3, False), (0.305, False), (0.15, False)])
def test_narrow_finger_off_the_coarse_grid_is_refused(width, refused):
    groups, predictions = design()
    groups["reset"] = sizing.Group("reset", "nmos", width, 0.13, 1)
    problems = sizing.check(Intent, groups, predictions, LIMIT)
    assert bool(problems) == refused
    assert sizing.finger(Intent.kit, "reset", 0.296, 1) == pytest.approx(0.3)
    assert sizing.finger(Intent.kit, "reset", 0.284, 1) == pytest.approx(0.28)


@pytest.mark.parametrize("name, margin", [("MT", sizing.TAIL_MARGIN_V), ("MIP", 0.0), ("MQ1", 0.0)])
def test_vds_just_under_saturation_is_refused(name, margin):
    groups, predictions = design()
    device = predictions["tt"]["devices"][name]
    device["vds"] = device["vdsat"] + margin + 0.001
    assert sizing.check(Intent, groups, predictions, LIMIT) == []
    device["vds"] = device["vdsat"] + margin - 0.001
    assert [problem.split(":")[0] for problem in sizing.check(Intent, groups, predictions, LIMIT)] == [f"{name} at tt"]


@pytest.mark.parametrize("key, inside, outside, words", [
    ("supply", LIMIT * (1 - sizing.SUPPLY_MARGIN) * 0.999, LIMIT * (1 - sizing.SUPPLY_MARGIN) * 1.001, "supply current"),
    ("quad_ft", sizing.FT_RATIO * sizing.CARRIER_HZ * 1.001, sizing.FT_RATIO * sizing.CARRIER_HZ * 0.999, "quad fT"),
    ("quad_switch", sizing.TEMPLATE_PEAK_V / sizing.SWITCH_RATIO * 0.999, sizing.TEMPLATE_PEAK_V / sizing.SWITCH_RATIO * 1.001,
     "the quad switches fully"),
])
def test_each_limit_just_past_is_refused(key, inside, outside, words):
    groups, predictions = design()
    predictions["tt"][key] = inside
    assert sizing.check(Intent, groups, predictions, LIMIT) == []
    predictions["tt"][key] = outside
    problems = sizing.check(Intent, groups, predictions, LIMIT)
    assert len(problems) == 1 and problems[0].startswith(words)


def test_drawn_k_just_over_the_switching_ratio_is_refused():
    groups, predictions = design()
    k = sizing.drawn_k(groups, predictions["tt"])
    assert k == pytest.approx(1.05 * (2.1 / 105) / (2.0 / 100))
    predictions["tt"]["load"]["k_star"] = k + sizing.K_MARGIN + 0.001
    assert sizing.check_k(groups, predictions) == []
    predictions["tt"]["load"]["k_star"] = k + sizing.K_MARGIN - 0.001
    assert sizing.check_k(groups, predictions)[0].startswith("drawn k =")


def test_the_worst_corner_is_named_in_either_order():
    groups, predictions = design()
    low = copy.deepcopy(predictions["tt"])
    low["load"]["k_star"] = 1.0
    values = {"tt": predictions["tt"], "ff": low}
    for order in (("tt", "ff"), ("ff", "tt")):
        both = {name: values[name] for name in order}
        problems = sizing.check_k(groups, both)
        assert len(problems) == 1 and " at ff " in problems[0]



def test_a_quad_that_cannot_carry_its_current_is_refused(tmp_path):
    root = Path(__file__).parents[1]
    text = study.with_choices((root / "design" / "sg13g2" / "correlator.toml").read_text(),
                              {("group.quad", "l"): 0.35, ("group.quad", "gm_id"): 10, ("bias", "vcm_rf"): 0.72, ("bias", "vcm_lo"): 0.85,
                               ("group.input", "gm_id"): 18, ("group.input", "nf"): 30})
    (tmp_path / "intent.toml").write_text(text)
    design = intent.read(tmp_path / "intent.toml", kits.kit("sg13g2"))
    with pytest.raises(DesignError, match="no balanced operating point at ss"):
        sizing.run(design, kits.open("sg13g2", root))
