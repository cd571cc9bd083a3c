import pytest

from goorc import DesignError, study

INTENT = """kit = "sky130"

[group.load_diode]
gm_id = 14
l = 0.5
nf = 18

[group.load_cross]
k = 1.048
nf = 18
"""


def test_choices_replace_inside_their_table_only():
    text = study.with_choices(INTENT, {("group.load_diode", "l"): 0.25, ("group.load_cross", "nf"): 20})
    assert "l = 0.25\nnf = 18\n\n[group.load_cross]\nk = 1.048\nnf = 20" in text
    with pytest.raises(DesignError, match=r"no l in \[group.load_cross\]"):
        study.with_choices(INTENT, {("group.load_cross", "l"): 0.25})


def row(setting, k_star, other=0.0, **extra):
    return {"scale": setting, "step": other, "k": 1.05, "k_star": k_star, "gm_diode": 2e-3, "gm_input": 6e-3,
            "quad_gds": 50e-6, "capacitance": 1.4e-12, **extra}


CODES = {"tt": [row(0.8, 1.070), row(1.0, 1.073), row(1.2, 1.076)],
         "ss": [row(0.8, 1.090), row(1.0, 1.100), row(1.2, 1.110)]}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_recentring_in_either_order(order):
    found = study.recentred({corner: CODES[corner] for corner in order}, study.TAIL, 1.0)
    assert found["spread"] == pytest.approx(0.027)
    assert found["chosen"] == {"tt": 1.2, "ss": 0.8}
    assert found["least_spread"] == pytest.approx(0.014)


def test_recentring_without_a_usable_setting_fails():
    with pytest.raises(DesignError, match="no usable scale setting at ss"):
        study.recentred({"tt": CODES["tt"], "ss": [row(1.0, 1.1, refused="outside the table")]}, study.TAIL, 1.0)


def test_rescaled_rows_by_hand():
    # the drawn setting everywhere with k already at the window's top leaves every figure as it was
    codes = {"tt": [row(1.0, 1.073, k=1.063)], "ss": [row(1.0, 1.100, k=1.063)]}
    window_study = {"corners": {"tt": {"regeneration": {"gain": 1.2, "detect": 0.05, "residue": 0.2}},
                                "ss": {"regeneration": {"gain": 1.1, "detect": 0.03}}}}
    found = study.rescaled(codes, study.TAIL, {"chosen": {"tt": 1.0, "ss": 1.0}}, 1.0, window_study, 0.01)
    assert found["k"] == pytest.approx(1.063)
    assert found["worst_detect"] == pytest.approx(0.03) and found["worst_residue"] == pytest.approx(0.2)
    assert found["corners"]["tt"]["tau"] == pytest.approx(1.4e-12 / (2e-3 * 0.01))


def point(gains, ratio, detect, spread):
    return {"gain": gains, "ratio": ratio, "worst_detect": detect, "spread": spread}


@pytest.mark.parametrize("order", [1, -1])
def test_topology_bound_picks_the_largest_in_either_order(order):
    points = dict(list({"0.25": point({"tt": 1.5, "ss": 1.3}, 0.05, 0.010, 0.03), "0.5": point({"tt": 1.2, "ss": 1.25}, 0.08, 0.020, 0.01),
                        "0.15": {"refused": "outside the table"}}.items())[::order])
    found = study.topology_bound({"ratio": 0.5}, points, 0.01)
    assert found["gain"] == pytest.approx(1.3) and found["gain_length"] == "0.25"
    assert found["without_spread"] == pytest.approx(0.65)
    # 0.5 x 1.3 x 0.01/0.04 = 0.1625 against 0.5 x 1.2 x 0.01/0.02 = 0.3
    assert found["closed"] == pytest.approx(0.3) and found["closed_length"] == "0.5"
    assert found["factor"] == pytest.approx(4 / 0.3)
    assert found["map_ratio_length"] == "0.5" and found["map_detect"] == pytest.approx(0.020)


def test_topology_bound_without_a_built_point_fails():
    with pytest.raises(DesignError, match="no point of the load map"):
        study.topology_bound({"ratio": 0.5}, {"0.15": {"refused": "outside the table"}}, 0.01)


def test_rescaled_gain_follows_the_quad_conductance():
    # twice the quad's gds over the same C doubles ln G, and the input's gm scales the residue alike
    codes = {"tt": [row(1.0, 1.073, k=1.063), row(1.2, 1.073, k=1.063, quad_gds=100e-6, gm_input=7.2e-3)]}
    window_study = {"corners": {"tt": {"regeneration": {"gain": 1.2, "detect": 0.05, "residue": 0.2}}}}
    found = study.rescaled(codes, study.TAIL, {"chosen": {"tt": 1.2}}, 1.0, window_study, 0.01)
    assert found["corners"]["tt"]["gain"] == pytest.approx(1.44)
    assert found["corners"]["tt"]["detect"] == pytest.approx(0.05 * 1.2 * 1.2)
    assert found["corners"]["tt"]["residue"] == pytest.approx(0.2 * 1.2)
