import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import CASES, ROOT
from goorc import DesignError, benches, cace, kits, schematic

KITS = ("sky130", "sg13g2")
BENCH_ROWS = {"detect": "detect", "reject": "reject_template", "reset": "reset"}


def narrowed(kit, folder):
    """A copy of the kit's datasheet with one row of each bench, at tt, that runs into folder."""
    sheet = yaml.safe_load((ROOT / "cace" / f"correlator-{kit}.yaml").read_text())
    sheet["parameters"] = {row: sheet["parameters"][row] for row in BENCH_ROWS.values()}
    for bench, row in BENCH_ROWS.items():
        parameter = sheet["parameters"][row]
        parameter["conditions"]["corner"]["enumerate"] = ["tt"]
        _, figures = benches.render(bench, "signoff", ["vdd"])
        parameter["tool"]["ngspice"]["variables"] = [figure["column"] for figure in figures]
    sheet["paths"] |= {"root": str(ROOT), "netlist": str(folder / "netlist"), "runs": str(folder / "runs")}
    path = folder / f"correlator-{kit}.yaml"
    path.write_text(yaml.safe_dump(sheet, sort_keys=False))
    return path


@pytest.fixture(scope="module", params=KITS)
def cace_at_tt(request, tmp_path_factory):
    kit = request.param
    folder = tmp_path_factory.mktemp(f"cace-{kit}")
    found = cace.run(narrowed(kit, folder), kits.kit(kit), "schematic", jobs=2, run_path=folder / "runs")
    return kit, folder, found


def test_cace_runs_the_schematic_that_signoff_simulates(cace_at_tt):
    kit, folder, _ = cace_at_tt
    ours = schematic.devices_of((folder / "netlist" / "schematic" / "correlator.spice").read_text())
    theirs = schematic.devices_of((ROOT / "build" / kit / "correlator.spice").read_text())
    assert ours == theirs


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_cace_agrees_with_signoff_at_tt(cace_at_tt, bench):
    kit, folder, found = cace_at_tt
    _, figures = benches.render(bench, "signoff", ["vdd"])
    runs = cace.run_values(Path(found["folder"]) / "parameters" / BENCH_ROWS[bench], bench,
                           [figure["column"] for figure in figures])
    assert len(runs) == 1 and runs[0][0]["corner"] == "tt"
    done = subprocess.run(["signoff", "sim", f"signoff/{kit}.toml", bench, "--schematic", "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)

    # signoff sim exits 1 where a row misses its limit on the schematic, and prints the figures either way
    assert done.returncode in (0, 1), done.stdout + done.stderr
    compared = cace.agreement(runs[0][1], cace.signoff_figures(done.stdout, bench), figures)
    assert {name for name, *_ in compared} == {figure["printed"] for figure in figures}
    for name, ours, theirs, agrees in compared:
        print(f"{kit} {bench} {name}: CACE {ours}, signoff {theirs}")
        assert agrees, f"{kit} {bench} {name}: CACE {ours} against signoff {theirs}"


def test_garbled_datasheet_fails():
    with pytest.raises(DesignError, match="garbled datasheet"):
        cace.read(CASES / "cace_garbled.yaml")
    with pytest.raises(DesignError, match="no such datasheet"):
        cace.read(CASES / "none.yaml")


def test_datasheet_without_parameters_fails(tmp_path):
    sheet = yaml.safe_load((ROOT / "cace" / "correlator-sky130.yaml").read_text())
    sheet["parameters"] = {}
    path = tmp_path / "correlator-sky130.yaml"
    path.write_text(yaml.safe_dump(sheet))
    with pytest.raises(DesignError, match="no parameters"):
        cace.read(path)


def test_missing_testbench_fails(tmp_path):
    sheet = yaml.safe_load((ROOT / "cace" / "correlator-sky130.yaml").read_text())
    templates = tmp_path / "templates"
    shutil.copytree(ROOT / "cace" / "sky130", templates)
    (templates / "reject.sch").unlink()
    sheet["paths"] |= {"root": str(ROOT), "templates": str(templates)}
    path = tmp_path / "correlator-sky130.yaml"
    path.write_text(yaml.safe_dump(sheet))
    with pytest.raises(DesignError, match=r"reject_\w+: the testbench .*reject.sch is missing"):
        cace.plan(path, cace.read(path), "schematic", kits.kit("sky130"))


def test_rows_of_a_pending_bench_are_named_with_their_fallback():
    path = ROOT / "cace" / "correlator-sky130.yaml"
    skipped = cace.plan(path, cace.read(path), "schematic", kits.kit("sky130"))
    assert set(skipped) == {"area", "comparator_offset", "sensor_resolution"}
    assert "goorc:comparator" in skipped["comparator_offset"]
    assert "signoff's area row" in skipped["area"]


def test_extracted_source_without_a_layout_fails():
    kit = dataclasses.replace(kits.kit("sg13g2"), has_layout=False)
    with pytest.raises(DesignError, match="no sg13g2 layout yet"):
        cace.run(ROOT / "cace" / "correlator-sg13g2.yaml", kit, "rcx")


@pytest.mark.parametrize("order", (1, -1))
def test_worst_picks_the_least_against_a_minimum_and_the_greatest_against_a_maximum(order):
    runs = [({"corner": "tt"}, {"aligned": 0.3}), ({"corner": "ss"}, {"aligned": 0.1})][::order]
    assert cace.worst(runs, "aligned", "minimum") == (0.1, {"corner": "ss"})
    assert cace.worst(runs, "aligned", "maximum") == (0.3, {"corner": "tt"})
    with pytest.raises(DesignError, match="no run gives"):
        cace.worst(runs, "input", "maximum")


SUMMARY = """
|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| detect | ngspice | aligned | 200 mV | 0.762 mV | \u200b | \u200b | \u200b | \u200b | Fail ❌ |
| reset | ngspice | after | \u200b | \u200b | \u200b | \u200b | 20 mV | 0.000 mV | Pass ✅ |
"""


def test_summary_statuses_read_each_row():
    assert cace.summary_statuses(SUMMARY) == {("detect", "aligned"): "missed", ("reset", "after"): "met"}


def test_summary_with_an_unknown_status_or_no_table_fails():
    with pytest.raises(DesignError, match="unknown status"):
        cace.summary_statuses(SUMMARY.replace("Pass ✅", "Maybe"))
    with pytest.raises(DesignError, match="no result table"):
        cace.summary_statuses("# CACE Summary\n")


def test_result_file_with_a_garbled_value_or_a_missing_column_fails(tmp_path):
    run = tmp_path / "run_0"
    run.mkdir()
    (run / "conditions.yaml").write_text("corner: tt\n")
    (run / "detect_0.data").write_text("0.0008 0.0014\n")
    assert cace.run_values(tmp_path, "detect", ["idd", "aligned"]) == [({"corner": "tt"}, {"idd": 0.0008, "aligned": 0.0014})]
    with pytest.raises(DesignError, match="2 values where the datasheet names 3"):
        cace.run_values(tmp_path, "detect", ["idd", "aligned", "small"])
    (run / "detect_0.data").write_text("0.0008 nothing\n")
    with pytest.raises(DesignError, match="unparsed value"):
        cace.run_values(tmp_path, "detect", ["idd", "aligned"])
    (run / "detect_0.data").unlink()
    with pytest.raises(DesignError, match="0 result files"):
        cace.run_values(tmp_path, "detect", ["idd", "aligned"])


PRINTED = "detect tt: aligned_v=0.0014018, supply_a=-0.0008178, idd_ua=817.8, aligned_mv=1.4018, offset_mv=0.28099..0.56123, aligned20_mv=0.55852"
DETECT_FIGURES = benches.Figures()
for figure in (("idd", "uA", "idd"), ("aligned", "mV", "aligned"), ("offset", "mV", "offset_early"),
               ("offset", "mV", "offset_late"), ("aligned20", "mV", "aligned20")):
    DETECT_FIGURES.add(*figure)
DETECT = DETECT_FIGURES.found
AGREEING = {"idd": 817.8e-6, "aligned": 1.4018e-3, "offset_early": 0.28099e-3, "offset_late": 0.56123e-3, "aligned20": 0.55852e-3}


def test_signoff_figures_read_single_values_and_ranges():
    found = cace.signoff_figures(PRINTED, "detect")
    assert found["aligned_mv"] == [1.4018] and found["offset_mv"] == [0.28099, 0.56123]
    with pytest.raises(DesignError, match="0 lines"):
        cace.signoff_figures(PRINTED, "reject")
    with pytest.raises(DesignError, match="unparsed"):
        cace.signoff_figures("detect tt: aligned_mv=high", "detect")


@pytest.mark.parametrize("early, late", ((0.28099e-3, 0.56123e-3), (0.56123e-3, 0.28099e-3)))
def test_agreement_holds_both_offsets_in_either_order(early, late):
    values = AGREEING | {"offset_early": early, "offset_late": late}
    assert all(agrees for *_, agrees in cace.agreement(values, cace.signoff_figures(PRINTED, "detect"), DETECT))


@pytest.mark.parametrize("factor, agrees", ((1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False), (2.0, False)))
def test_agreement_just_inside_and_past_the_tolerance(factor, agrees):
    values = AGREEING | {"aligned": 1.4018e-3 * factor}
    found = {name: ok for name, _, _, ok in cace.agreement(values, cace.signoff_figures(PRINTED, "detect"), DETECT)}
    assert found["aligned_mv"] is agrees


def test_agreement_without_a_figure_fails():
    with pytest.raises(DesignError, match="printed no figure aligned20_mv"):
        cace.agreement(AGREEING, cace.signoff_figures(PRINTED.replace(", aligned20_mv=0.55852", ""), "detect"), DETECT)
    with pytest.raises(DesignError, match="CACE gave no result idd"):
        cace.agreement({key: value for key, value in AGREEING.items() if key != "idd"},
                       cace.signoff_figures(PRINTED, "detect"), DETECT)


def test_area_is_read_from_magics_printout(tmp_path):
    (tmp_path / "magic_stdout.out").write_text("Root cell box:\n   width x height  (   llx,  lly  ), (   urx,  ury  )  area (units^2)\n\n"
                                               "microns:  19.280 x 119.195  (-9.640, -0.130), ( 9.640,  119.065)  2298.080  \n")
    assert cace.magic_area(tmp_path) == pytest.approx(19.280 * 119.195, abs=0.01)
    (tmp_path / "magic_stdout.out").write_text("lambda: 1928 x 11919\n")
    with pytest.raises(DesignError, match="0 bounding boxes"):
        cace.magic_area(tmp_path)
    (tmp_path / "magic_stdout.out").unlink()
    with pytest.raises(DesignError, match="missing"):
        cace.magic_area(tmp_path)


def test_report_gives_the_worst_run_and_fails_on_a_row_that_the_summary_lacks(tmp_path):
    sheet = {"parameters": {
        "detect": {"display": "detect", "spec": {"aligned": {"unit": "mV", "minimum": {"value": 200}}},
                   "tool": {"ngspice": {"template": "detect.sch", "variables": ["idd", "aligned"]}}},
        "reset": {"display": "reset", "spec": {"after": {"unit": "mV", "maximum": {"value": 20}}},
                  "tool": {"ngspice": {"template": "reset.sch", "variables": ["edge", "after"]}}}}}
    for row, bench, lines in (("detect", "detect", ("0.0008 0.0014", "0.0008 0.0008")), ("reset", "reset", ("0.43 1e-08", "0.44 3e-08"))):
        for index, line in enumerate(lines):
            run = tmp_path / "parameters" / row / f"run_{index}"
            run.mkdir(parents=True)
            (run / "conditions.yaml").write_text(f"corner: {('tt', 'ss')[index]}\n")
            (run / f"{bench}_{index}.data").write_text(line + "\n")
    (tmp_path / "summary.md").write_text(SUMMARY)
    rows = cace.report("datasheet.yaml", sheet, tmp_path, {})
    assert rows[0] | {"worst": round(rows[0]["worst"], 6)} == {
        "row": "detect", "result": "aligned", "status": "missed", "unit": "mV", "limit": "at least 200 mV",
        "worst": 0.8, "where": "ss", "runs": 2}
    assert rows[1]["worst"] == pytest.approx(3e-05) and rows[1]["where"] == "ss"
    (tmp_path / "summary.md").write_text(SUMMARY.replace("Pass ✅", "Error ❗"))
    with pytest.raises(DesignError, match="row reset the status error"):
        cace.report("datasheet.yaml", sheet, tmp_path, {})
    (tmp_path / "summary.md").write_text("\n".join(line for line in SUMMARY.splitlines() if "reset" not in line))
    with pytest.raises(DesignError, match="no line for row reset"):
        cace.report("datasheet.yaml", sheet, tmp_path, {})
    (tmp_path / "summary.md").unlink()
    with pytest.raises(DesignError, match="no summary.md"):
        cace.report("datasheet.yaml", sheet, tmp_path, {})
