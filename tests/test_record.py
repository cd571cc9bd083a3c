import json
import os
import shutil
import subprocess

import pytest

from goorc import DesignError, kits, record, signed

from conftest import ROOT

RESIDUE = {"name": "reject_template_mc", "min": None, "max": 50, "unit": "mV"}
DETECT = {"name": "detect", "min": 200, "max": None, "unit": "mV"}


def rows(*entries):
    return [{"row": name, "where": where, "value": value * 1e-3, "unit": "mV", "netlist": "schematic"} for name, where, value in entries]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest_magnitude_in_either_order(order):
    found = rows(("reject_template_mc", "tt sample 1", 30.0), ("reject_template_mc", "tt sample 2", -61.0),
                 ("reject_template_mc", "ff sample 1", 55.0))[::order]
    worst = record.worst(found, RESIDUE)
    assert worst["value"] == pytest.approx(0.061) and worst["where"] == "tt sample 2"
    assert record.judged(RESIDUE, worst, 1e-3)["factor"] == pytest.approx(61.0 / 50)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least_value_in_either_order(order):
    found = rows(("detect", "tt", 24.0), ("detect", "ss", 10.0), ("detect", "ff", 48.0))[::order]
    worst = record.worst(found, DETECT)
    assert worst["value"] == pytest.approx(0.010) and worst["where"] == "ss"
    assert record.judged(DETECT, worst, 1e-3)["factor"] == pytest.approx(20.0)


def test_negative_figure_of_a_min_row_is_its_worst():
    worst = record.worst(rows(("offset", "tt", 7.5), ("offset", "tt", -7.0)), DETECT | {"name": "offset"})
    assert worst["value"] == pytest.approx(-0.007)
    assert not record.judged(DETECT, worst, 1e-3)["met"]


def test_missing_row_has_no_worst_and_is_not_met():
    found = rows(("detect", "tt", 24.0))
    assert record.worst(found, RESIDUE) is None
    assert record.judged(RESIDUE, None, 1e-3) == {"met": False, "factor": None, "shown": None}


@pytest.mark.parametrize("text, message", [("row,where,value\n", "header"),
                                           ("row,where,value,unit,netlist\ndetect,tt,lots,mV,schematic\n", "holds no number"),
                                           ("row,where,value,unit,netlist\ndetect,tt,nan,mV,schematic\n", "no finite number"),
                                           ("row,where,value,unit,netlist\ndetect,tt,24.0,mV\n", "has 4 fields")])
def test_garbled_values_fail(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(DesignError, match=message):
        signed.read(tmp_path / "values.csv")


def corner(k_star, tau, residue=None):
    regeneration = {"k_star_rest": k_star, "gain": 1.2, "detect": 0.020, "offset": 0.006}
    if residue is not None:
        regeneration["residue"] = residue
    return {"k": 1.05, "tau": tau, "capacitance": 1.5e-12, "g_diff": 1.5e-12 / tau, "offset_sigma": 10e-6,
            "samples": 30 if residue is not None else None, "shares": {"quad": 0.9},
            "charges": {"aligned": {"charge": 100e-15}, "early": {"charge": 30e-15}, "late": {"charge": 40e-15}},
            "regeneration": regeneration}


@pytest.fixture
def attempt(tmp_path):
    """An attempt with a study, sizes, a sign-off run and figures, the sign-off lacking the input-alone mismatch row."""
    root = tmp_path
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "sky130.limits.toml", root / "signoff" / "sky130.limits.toml")
    (root / "design" / "sky130" / "attempts").mkdir(parents=True)
    (root / "design" / "sky130" / "attempts" / "1.toml").write_text("# the bound's optimum\nkit = \"sky130\"\n")
    build = root / "build" / "sky130" / "attempts" / "1"
    build.mkdir(parents=True)
    study = {"corners": {"tt": corner(1.07, 20e-9, 0.2), "ss": corner(1.10, 10e-9, 0.1)},
             "regenerative": {"worst_detect": 0.020, "worst_residue": 0.2, "ratio": 0.1},
             "window": {"k_max": 1.06, "k_max_corner": "tt", "k_star_rest_spread": 0.03}, "k_drawn": 1.05,
             "bound": {"ratio": 0.57}, "regimes": {"tt": {"k_star": 1.07}, "ss": {"k_star": 1.10}}}
    (build / "window.json").write_text(json.dumps(study))
    group = {"model": "m", "w": 1.0, "l": 0.15, "nf": 1}
    sizes = {"choices": {"reset": {"on_conductance_us": 700, "l": 0.15, "nf": 1}},
             "groups": {"reset": group, "tail": group}, "bias": {"itail_ua": 800, "ibias_ua": 25, "vcm_rf": 1.0, "vcm_lo": 1.2}}
    (build / "sizes.json").write_text(json.dumps(sizes))
    (build / "signoff-run.json").write_text(json.dumps({"command": "signoff run", "commit": "abc1234", "cores": 1, "wall_s": 60.0,
                                                        "verdict": "FAIL"}))
    folder = root / "build" / "signoff" / "sky130-attempt-1" / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", "detect,tt,20.0,mV,rc", "detect,ss,10.0,mV,rc", "offset,tt,6.0,mV,rc",
             "offset,ss,-3.0,mV,rc", "reject_template,tt,1.0,mV,rc", "reject_input,tt,1.0,mV,rc",
             "reject_template_mc,tt sample 1,180.0,mV,rc", "reject_template_mc_extremes,ss sample 1,90.0,mV,rc",
             "reject_input_mc_extremes,ss sample 1,90.0,mV,rc", "reset,tt,1.0,mV,rc", "current,tt,830.0,uA,rc",
             "area,tt,2000.0,um2,rc"]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    items = [{"name": "detect", "status": "fail", "text": "10 mV", "pending": "listed"},
             {"name": "pending/reject_input_mc", "status": "fail", "text": "nothing fails under the pending row"},
             {"name": "current", "status": "pass", "text": "830 uA"}]
    (folder.parent / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {"spec": {"items": items}}}))
    return root


def test_record_keeps_a_missing_row_unmet(attempt):
    text = "\n".join(record.lines(kits.open("sky130", attempt), 1))
    assert "| reject_input_mc | at most 50 mV | no figure |" in text
    assert "| reject_input_mc | no figure | | | not measured, so not shown out of reach |" in text
    assert "| reject_template_mc | at most 50 mV | 180 mV | tt sample 1 | rc | no |" in text
    assert "| detect | at least 200 mV | 10 mV | ss | rc | no |" in text
    assert "| current | at most 900 uA | 830 uA | tt | rc | yes |" in text
    assert "no pending row to cover them are `spec:pending/reject_input_mc`." in text
    assert "an echo 2 ns off keeps 30% of the charge" in text
    assert "| offset | -3 mV at ss | 200 mV | wrong sign |" in text


def test_record_without_a_study_or_reason_fails(attempt):
    (attempt / "design" / "sky130" / "attempts" / "1.toml").write_text("kit = \"sky130\"\n")
    with pytest.raises(DesignError, match="no comment line"):
        record.lines(kits.open("sky130", attempt), 1)
    (attempt / "build" / "sky130" / "attempts" / "1" / "window.json").write_text("{garbled")
    with pytest.raises(DesignError, match="garbled load-window study"):
        record.lines(kits.open("sky130", attempt), 1)


def test_sign_off_keeps_its_command_commit_cores_and_verdict(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\necho \"checks of $*\"\necho 'SIGNOFF OPEN sg13g2-attempt-2 (not signed off)'\n")
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    root = tmp_path / "project"
    (root / "build" / "sg13g2" / "attempts" / "2").mkdir(parents=True)
    for command in (["init", "-q"], ["-c", "user.name=goorc", "-c", "user.email=goorc@localhost", "commit", "-q", "--allow-empty", "-m", "start"]):
        subprocess.run(["git", *command], cwd=root, check=True)
    run, code = record.sign_off(kits.open("sg13g2", root), 2)
    assert code == 0 and run["verdict"] == "OPEN" and run["cores"] == len(os.sched_getaffinity(0))
    assert run["command"] == "signoff run signoff/attempts/sg13g2.toml -D attempt=2" and not run["commit"].endswith("+")
    assert json.loads((root / "build" / "sg13g2" / "attempts" / "2" / "signoff-run.json").read_text()) == run
