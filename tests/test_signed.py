import shutil

import pytest

from goorc import DesignError, signed

from conftest import CASES


@pytest.fixture
def root(tmp_path):
    (tmp_path / "build" / "signoff" / "sg13g2" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "signed" / "values.csv", tmp_path / "build" / "signoff" / "sg13g2" / "spec" / "values.csv")
    return tmp_path


def test_worst_sample_and_smaller_offset(root):
    rows = signed.values("sg13g2", root)
    assert signed.picked(rows, "reject_template_mc", "tt", max) == pytest.approx(0.130)
    assert signed.picked(rows, "offset", "tt", min) == pytest.approx(0.007)
    assert signed.picked(rows, "detect", "ss", min) == pytest.approx(0.010)
    assert signed.picked(rows, "current", "tt", max) == pytest.approx(790e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_picks_in_either_order(root, order):
    path = root / "build" / "signoff" / "sg13g2" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *lines[1:][::order]]) + "\n")
    rows = signed.values("sg13g2", root)
    assert signed.picked(rows, "reject_template_mc", "tt", max) == pytest.approx(0.130)
    assert signed.picked(rows, "offset", "tt", min) == pytest.approx(0.007)


def test_missing_row_file_or_garbled_line_fails(root, tmp_path):
    rows = signed.values("sg13g2", root)
    with pytest.raises(DesignError, match="no reject_template_mc at ss"):
        signed.picked(rows, "reject_template_mc", "ss", max)
    with pytest.raises(DesignError, match="no sign-off figures"):
        signed.values("sky130", root)
    path = root / "build" / "signoff" / "sg13g2" / "spec" / "values.csv"
    path.write_text(path.read_text() + "detect,ff,lots,mV,schematic\n")
    with pytest.raises(DesignError, match="holds no number"):
        signed.values("sg13g2", root)
    path.write_text("row,where,value,unit,netlist\ndetect,tt,24.0,furlong,schematic\n")
    with pytest.raises(DesignError, match="a unit not read here"):
        signed.values("sg13g2", root)
    path.write_text("row,where,value\n")
    with pytest.raises(DesignError, match="header"):
        signed.values("sg13g2", root)
    with pytest.raises(DesignError, match="no load-window study"):
        signed.prediction("sg13g2", tmp_path / "nowhere")


def test_detections_of_the_named_netlist(root):
    rows = signed.values("sg13g2", root)
    assert signed.detections(rows, "schematic") == {"tt": pytest.approx(0.024), "ss": pytest.approx(0.010)}
    with pytest.raises(DesignError, match="on the schematic, not the layout"):
        signed.detections(rows, "layout")
    with pytest.raises(DesignError, match="no detect row"):
        signed.detections([row for row in rows if row["row"] != "detect"], "schematic")


@pytest.mark.parametrize("ratio, missed", [(0.86, False), (0.84, True), (1.14, False), (1.16, True)])
def test_loss_just_past_its_tolerance(ratio, missed):
    found = signed.losses({"tt": ratio * 2e-3, "ss": 1e-3}, {"tt": 2e-3, "ss": 1e-3}, 0.15)
    assert found == ({"tt": pytest.approx(ratio)} if missed else {})


@pytest.mark.parametrize("first, second", [("tt", "ss"), ("ss", "tt")])
def test_losses_name_each_missed_corner_in_either_order(first, second):
    extracted = {first: 0.5e-3, second: 0.95e-3}
    found = signed.losses(dict(reversed(list(extracted.items()))), {first: 1e-3, second: 1e-3}, 0.15)
    assert found == {first: pytest.approx(0.5)}


def test_losses_need_the_same_corners_and_a_schematic_figure():
    with pytest.raises(DesignError, match="at ss, tt and the schematic's at tt"):
        signed.losses({"tt": 1e-3, "ss": 1e-3}, {"tt": 1e-3}, 0.15)
    with pytest.raises(DesignError, match="no ratio"):
        signed.losses({"tt": 1e-3}, {"tt": 0.0}, 0.15)
