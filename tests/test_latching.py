import re
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from goorc import DesignError, kits, latching, sizes, sizing, spice, steps

MARGIN = sizing.K_MARGIN


def cubic_curves(slopes, scales=latching.SCALES):
    """Rest and peak curves of i = g v + 1 mS/V2 v^3 with the given g at each scale, on the sweep's grid."""
    voltage = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.005), 6)
    return {(scale, state): (voltage, slope * voltage + 1e-3 * voltage ** 3)
            for scale, slope in zip(scales, slopes) for state in ("rest", "peak")}


def entry(k, k_star):
    return {"k": k, "k_star": k_star}


def sized_in(tmp_path, kit, intent_path):
    (tmp_path / "design" / kit).mkdir(parents=True)
    shutil.copy(intent_path, tmp_path / "design" / kit / "correlator.toml")
    steps.size(kits.open(kit, ROOT).under(tmp_path), tmp_path / "design" / kit / "correlator.toml")


def test_g_diff_at_zero_output_by_hand():
    # the slope across +-5 mV reads the cubic term as 1 mS/V2 times (5 mV)^2 = 25 nS more
    slopes = latching.g_diff_at_rest(cubic_curves([120e-6, 60e-6, -5e-6]))
    assert slopes == pytest.approx([120.025e-6, 60.025e-6, -4.975e-6], rel=1e-6)


def test_missing_scale_fails():
    curves = cubic_curves([120e-6, 60e-6, -5e-6])
    del curves[latching.SCALES[-1], "rest"]
    with pytest.raises(DesignError, match="no load current sweep at rest"):
        latching.g_diff_at_rest(curves)


@pytest.mark.parametrize("slopes, expected", [
    ([100e-6, 50e-6, -50e-6], 1.01),
    ([100e-6, 0.0, -50e-6], 1.0),
    ([300e-6, 200e-6, 100e-6], 1.04),
    ([-100e-6, -200e-6, -300e-6], 0.96),
    ([40e-6, -20e-6, -140e-6], 0.98 + 0.02 * 40 / 60),
])
def test_zero_scale_inside_and_past_the_swept_scales(slopes, expected):
    assert latching.zero_scale(latching.SCALES, slopes) == pytest.approx(expected)


@pytest.mark.parametrize("slopes", [[50e-6, 50e-6, -10e-6], [-10e-6, 20e-6, 50e-6], [50e-6, -10e-6, 20e-6]])
def test_g_diff_that_does_not_fall_fails(slopes):
    with pytest.raises(DesignError, match="does not fall"):
        latching.zero_scale(latching.SCALES, slopes)


@pytest.mark.parametrize("k", [1.05, 1.15])
def test_k_just_past_the_margin_is_refused(k):
    assert latching.refusals({"tt": entry(k, k + MARGIN + 0.0005)}) == []
    problems = latching.refusals({"tt": entry(k, k + MARGIN - 0.0005)})
    assert problems == [f"drawn k = {k:.4f} at tt is not {MARGIN:g} under the swept k* = {k + MARGIN - 0.0005:.4f} at rest"]
    assert latching.refusals({"tt": entry(k, k - 0.02)})[0].startswith(f"drawn k = {k:.4f} at tt")


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_the_worst_corner_is_picked_in_either_order(order):
    margins = {"tt": 0.03, "ff": 0.02}
    found = {corner: entry(1.1, 1.1 + margins[corner]) for corner in order}
    assert latching.worst(found) == "ff"
    assert latching.refusals(found) == []

    found = {corner: entry(1.1, 1.1 + {"tt": MARGIN + 0.001, "ff": MARGIN - 0.001}[corner]) for corner in order}
    assert latching.worst(found) == "ff"
    assert [problem.split()[5] for problem in latching.refusals(found)] == ["ff"]

    found = {corner: entry(1.1, 1.1 + {"tt": -0.01, "ff": 0.005}[corner]) for corner in order}
    assert latching.worst(found) == "tt"
    assert sorted(problem.split()[5] for problem in latching.refusals(found)) == ["ff", "tt"]


@pytest.mark.parametrize("content, words", [(None, "can't be read"), (b"garbled", "no binary section")])
def test_missing_or_garbled_sweep_file_fails(tmp_path, monkeypatch, content, words):
    # no ngspice run: a stand-in writes the raw files garbled or not at all, and xschem netlists once
    def stand_in(folder, kit, text, name="sweep.spice"):
        folder.mkdir(parents=True, exist_ok=True)
        for target in re.findall(r"(?m)^write (\S+)$", text):
            if content is not None:
                (folder / target).write_bytes(content)
        return ""

    monkeypatch.setattr(spice, "run", stand_in)
    table = sizes.load(ROOT / "build" / "sky130" / "sizes.json")
    bias = (ROOT / "build" / "sky130" / "bias.spice").read_text()
    with pytest.raises(DesignError, match=words):
        latching.sweep(kits.open("sky130", ROOT), table, bias, tmp_path / "latching")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_drawn_design_is_accepted(tmp_path, capsys, kit):
    # 5 ngspice runs, one for each corner
    sized_in(tmp_path, kit, ROOT / "design" / kit / "correlator.toml")
    assert (tmp_path / "build" / kit / "sizes.json").is_file()
    assert "swept k* at rest" in capsys.readouterr().out


@pytest.mark.parametrize("kit, case, refused, latched", [
    ("sky130", "latching_sky130_short_load.toml", {"tt", "ss", "ff", "sf", "fs"}, {"tt", "ff", "fs"}),
    ("sg13g2", "latching_sg13g2_high_k.toml", {"ff"}, set()),
])
def test_load_near_its_switching_ratio_is_refused(tmp_path, kit, case, refused, latched):
    # 5 ngspice runs, one for each corner; the predicted k* lets each case through, the swept one does not
    with pytest.raises(DesignError) as refusal:
        sized_in(tmp_path, kit, CASES / case)
    text = str(refusal.value)
    assert "under the swept k*" in text and "under k* =" not in text
    found = {corner: (float(k), float(k_star))
             for k, corner, k_star in re.findall(r"drawn k = (\S+) at (\w+) is not \S+ under the swept k\* = (\S+)", text)}
    assert set(found) == refused
    assert latched <= {corner for corner, (k, k_star) in found.items() if k > k_star}
    assert not (tmp_path / "build" / kit / "sizes.json").exists()
