from pathlib import Path

import pytest

from goorc import DesignError, intent, kits, plan, sizes, sizing
from conftest import CASES

ROOT = Path(__file__).parents[1]
SKY130 = kits.kit("sky130")


def test_reads_the_case():
    design = intent.read(CASES / "intent_sky130.toml", SKY130)
    assert design.groups["input"] == {"gm_id": 15.0, "l": 0.15, "nf": 8}
    assert design.groups["load_cross"] == {"k": 1.05, "nf": 4}
    assert design.bias["reference_current_ua"] == 50


def test_missing_intent_fails(tmp_path):
    with pytest.raises(DesignError, match="design intent is missing"):
        intent.read(tmp_path / "correlator.toml", SKY130)


def test_garbled_intent_fails():
    with pytest.raises(DesignError, match="not valid TOML"):
        intent.read(CASES / "intent_garbled.toml", SKY130)


def test_length_off_grid_is_refused():
    with pytest.raises(DesignError, match=r"group.quad.l = 0.252 um is off the kit's 5 nm grid"):
        intent.read(CASES / "intent_off_grid.toml", SKY130)


def test_length_under_minimum_is_refused():
    with pytest.raises(DesignError, match=r"group.reset.l = 0.145 um is under the kit's minimum of 0.15 um"):
        intent.read(CASES / "intent_under_minimum.toml", SKY130)


def test_length_at_minimum_is_taken():
    assert intent.read(CASES / "intent_sky130.toml", SKY130).groups["reset"]["l"] == 0.15


def test_unknown_kit_is_refused():
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        kits.open("nokit", ROOT)
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        kits.kit("nokit")


def test_intent_of_another_kit_is_refused():
    with pytest.raises(DesignError, match="kit = 'nokit', but it was read for sky130"):
        intent.read(CASES / "intent_nokit.toml", SKY130)


@pytest.mark.parametrize("key, value, message", [
    ("nf = 8", "nf = 2.5", "group.input.nf must be a whole number"),
    ("k = 1.05\nnf = 4", "k = 1.05\nnf = 0", "group.load_cross.nf must be a whole number"),
    ("k = 1.05", "k = -1.05", "group.load_cross.k must be positive"),
    ("gm_id = 15\nl = 0.15", "gm_id = 31\nl = 0.15", "group.input.gm_id = 31 /V lies outside 3 to 30 /V"),
    ("gm_id = 15\nl = 0.15", "gm_id = 2.9\nl = 0.15", "group.input.gm_id = 2.9 /V lies outside"),
    ("gm_id = 15\nl = 0.15", "w = 2.0\nl = 0.15", "unknown keys in group input: w"),
    ("on_conductance_us = 400\n", "", "group.reset.on_conductance_us .* is missing"),
    ("vcm_lo = 1.25", "vcm_lo = 1.9", "bias.vcm_lo = 1.9 V lies outside the supply"),
    ("vcm_lo = 1.25", "vcm_lo = \"high\"", "bias.vcm_lo must be a number"),
    ("[group.reset]", "[group.switch]", "unknown groups switch"),
    ("reference_current_ua = 50\n", "", "bias.reference_current_ua .* is missing"),
])
def test_bad_entries_are_refused(tmp_path, key, value, message):
    text = (CASES / "intent_sky130.toml").read_text()
    assert key in text
    (tmp_path / "correlator.toml").write_text(text.replace(key, value, 1))
    with pytest.raises(DesignError, match=message):
        intent.read(tmp_path / "correlator.toml", SKY130)


def test_rows_are_read_where_given():
    assert intent.read(CASES / "intent_sky130.toml", SKY130).rows == {}
    drawn = intent.read(ROOT / "design" / "sky130" / "correlator.toml", SKY130)
    assert drawn.rows == {"mirror": 2, "input": 1, "load_cross": 2, "load_diode": 2}


@pytest.mark.parametrize("rows, message", [
    ("[layout.rows]\nquad = 2\n", "unknown row groups in \\[layout\\] rows: quad"),
    ("[layout.rows]\ninput = 0\n", "layout.rows.input must be a whole number of rows, 1 to 4, not 0"),
    ("[layout.rows]\ninput = 1.5\n", "layout.rows.input must be a whole number of rows"),
    ("[layout]\nfold = 2\n", "\\[layout\\] holds only a table of rows"),
])
def test_bad_rows_are_refused(tmp_path, rows, message):
    (tmp_path / "correlator.toml").write_text((CASES / "intent_sky130.toml").read_text() + "\n" + rows)
    with pytest.raises(DesignError, match=message):
        intent.read(tmp_path / "correlator.toml", SKY130)


@pytest.fixture(scope="module")
def sized():
    design = intent.read(CASES / "intent_sky130.toml", SKY130)
    groups, layout, predictions, limit = sizing.run(design, kits.open("sky130", ROOT))
    return design, groups, layout, predictions, limit


def test_tail_carries_the_stated_current(sized):
    # one tail finger carries about a ninth of the current here, so the count rounds to within 6%
    design, groups, _, predictions, _ = sized
    assert groups["tail"].w == groups["bias_diode"].w and groups["tail"].l == groups["bias_diode"].l
    assert predictions["tt"]["devices"]["MT"]["id"] == pytest.approx(400e-6, rel=0.07)


def test_sizes_and_bias_are_written(tmp_path, sized):
    design, groups, layout, predictions, limit = sized
    table = sizes.load(sizes.write(design, groups, layout, predictions, tmp_path))
    assert plan.load(tmp_path / "plan.json")["folds"] == layout["folds"]
    assert len(table["devices"]) == 13
    assert table["groups"]["tail"]["nf"] == groups["tail"].nf and table["groups"]["tail"]["model"] == "sky130_fd_pr__nfet_01v8"
    assert set(table["prediction"]) == {"tt", "ss", "ff", "sf", "fs"}
    assert sizes.groups_of(table) == groups
    deck = (tmp_path / "bias.spice").read_text()
    assert ".param ibias = 50u" in deck and ".param vcm_lo = 1.25" in deck


def test_garbled_sizes_fail(tmp_path):
    (tmp_path / "sizes.json").write_text('{"kit": "sky130", "devices": [{"name": "MB"}]')
    with pytest.raises(DesignError, match="not a sizes file"):
        sizes.load(tmp_path / "sizes.json")
    with pytest.raises(DesignError, match="sizes file is missing"):
        sizes.load(tmp_path / "absent.json")
