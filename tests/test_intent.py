import pytest

from goorc import DesignError, intent, kits, sizes
from conftest import CASES


def test_reads_the_case():
    design = intent.read(CASES / "intent_sky130.toml", "sky130")
    assert design.groups["input"].width == pytest.approx(20.0)
    assert design.bias["reference_current_ua"] == 50


def test_missing_intent_fails(tmp_path):
    with pytest.raises(DesignError, match="design intent is missing"):
        intent.read(tmp_path / "correlator.toml", "sky130")


def test_garbled_intent_fails():
    with pytest.raises(DesignError, match="not valid TOML"):
        intent.read(CASES / "intent_garbled.toml", "sky130")


def test_finger_width_off_grid_is_refused():
    with pytest.raises(DesignError, match=r"group.quad.w = 2.502 um is off the kit's 5 nm grid"):
        intent.read(CASES / "intent_off_grid.toml", "sky130")


def test_finger_width_under_minimum_is_refused():
    with pytest.raises(DesignError, match=r"group.reset.w = 0.415 um is under the kit's minimum of 0.42 um"):
        intent.read(CASES / "intent_under_minimum.toml", "sky130")


def test_finger_width_at_minimum_is_taken():
    assert intent.read(CASES / "intent_at_minimum.toml", "sky130").groups["reset"].w == 0.42


def test_unknown_kit_is_refused():
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        intent.read(CASES / "intent_nokit.toml", "nokit")
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


def test_intent_of_another_kit_is_refused():
    with pytest.raises(DesignError, match="kit = 'nokit', but it was read for sky130"):
        intent.read(CASES / "intent_nokit.toml", "sky130")


@pytest.mark.parametrize("key, value, message", [
    ("nf = 16", "nf = 2.5", "group.tail.nf must be a whole number"),
    ("l = 0.3\nnf = 5", "l = 0.3\nnf = 0", "group.load_cross.nf must be a whole number"),
    ("vcm_lo = 1.3", "vcm_lo = 1.9", "bias.vcm_lo = 1.9 V lies outside the supply"),
    ("vcm_lo = 1.3", "vcm_lo = \"high\"", "bias.vcm_lo must be a number"),
    ("[group.reset]", "[group.switch]", "unknown groups switch"),
    ("reference_current_ua = 50\n", "", "bias.reference_current_ua .* is missing"),
])
def test_bad_entries_are_refused(tmp_path, key, value, message):
    text = (CASES / "intent_sky130.toml").read_text()
    assert key in text
    (tmp_path / "correlator.toml").write_text(text.replace(key, value, 1))
    with pytest.raises(DesignError, match=message):
        intent.read(tmp_path / "correlator.toml", "sky130")


@pytest.mark.parametrize("tail_current, accepted", [(400, True), (403.9, True), (404.1, False), (396.1, True), (395.9, False)])
def test_mirror_ratio_follows_the_widths(tmp_path, tail_current, accepted):
    text = (CASES / "intent_sky130.toml").read_text().replace("tail_current_ua = 400", f"tail_current_ua = {tail_current}")
    (tmp_path / "correlator.toml").write_text(text)
    if accepted:
        intent.read(tmp_path / "correlator.toml", "sky130")
    else:
        with pytest.raises(DesignError, match="mirror ratio"):
            intent.read(tmp_path / "correlator.toml", "sky130")


def test_sizes_and_bias_are_written(tmp_path):
    design = intent.read(CASES / "intent_sky130.toml", "sky130")
    table = sizes.load(sizes.write(design, tmp_path))
    assert len(table["devices"]) == 13
    assert table["groups"]["tail"] == {"model": "sky130_fd_pr__nfet_01v8", "w": 2.0, "l": 0.5, "nf": 16}
    deck = (tmp_path / "bias.spice").read_text()
    assert ".param ibias = 50u" in deck and ".param vcm_lo = 1.3" in deck


def test_garbled_sizes_fail(tmp_path):
    (tmp_path / "sizes.json").write_text('{"kit": "sky130", "devices": [{"name": "MB"}]')
    with pytest.raises(DesignError, match="not a sizes file"):
        sizes.load(tmp_path / "sizes.json")
    with pytest.raises(DesignError, match="sizes file is missing"):
        sizes.load(tmp_path / "absent.json")
