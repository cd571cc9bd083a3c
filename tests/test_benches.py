import tomllib

import pytest
import yaml
from cace.common.spiceunits import spice_unit_convert

from conftest import ROOT
from goorc import DesignError, benches, kits

KITS = ("sky130", "sg13g2")


@pytest.mark.parametrize("kit", KITS)
def test_committed_benches_are_rendered_from_the_templates(kit):
    for name, text in benches.rendered(kits.open(kit, ROOT)).items():
        path = ROOT / name
        assert path.is_file(), f"{name} is missing; run python3 -m goorc benches {kit}"
        assert path.read_text() == text, f"{name} differs from its rendering; run python3 -m goorc benches {kit}"


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_both_forms_report_the_same_figures(bench):
    ports = ["vdd", "vss", "rf_p", "rf_n", "lo_p", "lo_n", "rst", "ibias", "out_p", "out_n"]
    signed, signed_figures = benches.render(bench, "signoff", ports)
    cace, cace_figures = benches.render(bench, "cace", ports, ["ibias"])
    assert signed_figures == cace_figures
    assert signed.startswith(f"correlator ") and "CACE" not in signed
    assert ".include stimulus.spice" in signed and "xdut " + " ".join(ports) + " correlator" in signed
    assert "CACE{root}/benches/stimulus.spice" in cace and "xdut" not in cace
    for figure in signed_figures:
        assert f"print {figure['printed']}" in signed
        assert f"${figure['column']}" in cace


def test_signoff_deck_scales_each_figure_into_its_unit():
    deck, _ = benches.render("detect", "signoff", ["vdd"])
    assert "let idd_ua = -1e6*supply_a" in deck
    assert "let aligned_mv = 1000*aligned_v" in deck


def test_testbench_escapes_the_deck_for_xschem():
    symbol = "B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}\n"
    text = benches.testbench("detect", 'vvdd vdd 0 {vdd}\necho "$x" > CACE{simpath}/f.data\n', symbol, ["vdd"])
    assert 'vvdd vdd 0 \\{vdd\\}' in text
    assert 'echo \\\\"$x\\\\" > CACE\\{simpath\\}/f.data' in text
    assert "C {lab_pin.sym} 0 -160 0 0 {name=p1 sig_type=std_logic lab=vdd}" in text
    with pytest.raises(DesignError, match="backslash"):
        benches.testbench("detect", "a \\ b", symbol, ["vdd"])
    with pytest.raises(DesignError, match="no pins"):
        benches.testbench("detect", "deck", "", ["vdd"])


def test_unknown_form_and_unit_fail():
    with pytest.raises(DesignError, match="unknown bench form"):
        benches.render("detect", "hspice", ["vdd"])
    with pytest.raises(DesignError, match="no such bench template"):
        benches.render("comparator", "signoff", ["vdd"])
    with pytest.raises(DesignError, match="do not scale"):
        benches.Figures().add("gain", "dB", "gain")


def test_design_parameters_of_a_garbled_bias_deck_fail(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text("* bias\n.param ibias = 25u\nvcm_lo 1.2\n")
    with pytest.raises(DesignError, match="unparsed line"):
        benches.design_parameters(path)
    path.write_text(".param ibias = 25u\n")
    with pytest.raises(DesignError, match="no design parameter vcm_lo, vcm_rf"):
        benches.design_parameters(path)
    with pytest.raises(DesignError, match="missing"):
        benches.design_parameters(tmp_path / "none.spice")


@pytest.mark.parametrize("kit", KITS)
def test_datasheet_holds_every_row_of_the_limits_file(kit):
    limits = tomllib.loads((ROOT / "signoff" / f"{kit}.limits.toml").read_text())
    sheet = yaml.safe_load((ROOT / "cace" / f"correlator-{kit}.yaml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    assert [row["name"] for row in limits["spec"]] == list(sheet["parameters"])
    for row in limits["spec"]:
        parameter = sheet["parameters"][row["name"]]
        specs = [spec for result, spec in parameter["spec"].items() if result != "edge"]
        assert specs
        for spec in specs:
            for key, limit in (("min", "minimum"), ("max", "maximum")):
                assert (limit in spec) == (key in row)
                if key in row:
                    assert spec[limit]["value"] == row[key]
                    assert spec[limit].get("fail", True) == (not row.get("stretch", False))
            assert spec["unit"] == benches.CACE_UNITS.get(row.get("unit", ""), row.get("unit", ""))
        if parameter["tool"] == "magic_area":
            continue
        conditions = parameter["conditions"]
        wanted = row.get("corners", ["tt"] if "samples" in row else corners)
        assert conditions["corner"]["enumerate"] == wanted
        if "samples" in row:
            assert conditions["sample"]["enumerate"] == list(range(1, row["samples"] + 1))
            assert conditions["models"]["enumerate"] == ["mismatch"]
        else:
            assert "sample" not in conditions


def test_testbench_of_a_symbol_whose_pins_are_out_of_order_fails():
    symbol = ("B 5 137.5 -22.5 142.5 -17.5 {name=out_p dir=out}\n"
              "B 5 137.5 17.5 142.5 22.5 {name=out_n dir=out}\n")
    assert "lab=out_n" in benches.testbench("detect", "deck", symbol, ["out_p", "out_n"])
    with pytest.raises(DesignError, match="not the ports out_n out_p in order"):
        benches.testbench("detect", "deck", symbol, ["out_n", "out_p"])


@pytest.mark.parametrize("kit", KITS)
def test_cace_converts_each_limit_into_the_si_unit_of_its_figure(kit):
    sheet = yaml.safe_load((ROOT / "cace" / f"correlator-{kit}.yaml").read_text())
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / f"{kit}.limits.toml").read_text())["spec"]}
    si = {"mV": 1e-3, "uA": 1e-6, "um2": 1e-12}
    for name, parameter in sheet["parameters"].items():
        row = limits[name]
        for result, spec in parameter["spec"].items():
            for limit in ("minimum", "maximum"):
                if limit in spec and result != "edge" and row.get("unit") in si:
                    converted = float(spice_unit_convert((spec["unit"], str(spec[limit]["value"]))))
                    assert converted == pytest.approx(spec[limit]["value"] * si[row["unit"]]), f"{name} {result}"


def test_limits_file_without_rows_or_with_a_garbled_row_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(DesignError, match="no spec rows"):
        benches.limit_rows(path)
    path.write_text('[[spec]]\nname = "detect"\nfigure = "aligned_mv"\n')
    with pytest.raises(DesignError, match="BENCH.FIGURE"):
        benches.limit_rows(path)
    path.write_text('[[spec]\n')
    with pytest.raises(DesignError, match="garbled limits file"):
        benches.limit_rows(path)
