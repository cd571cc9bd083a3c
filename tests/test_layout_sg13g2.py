import json
import os
import subprocess

import pytest

from conftest import ROOT

GENERATOR = ROOT / "design" / "sg13g2" / "layout.py"


def draw(folder, sizes, layout):
    """Run the SG13G2 generator on the given sizes and plan in folder; its exit status and messages."""
    folder.mkdir(parents=True, exist_ok=True)
    if sizes is not None:
        (folder / "sizes.json").write_text(json.dumps(sizes))
    if layout is not None:
        (folder / "plan.json").write_text(json.dumps(layout))
    environment = os.environ | {"HOME": str(folder), "SIZES_FILE": str(folder / "sizes.json"),
                                "GDS_FILE": str(folder / "correlator.gds"),
                                "KLAYOUT_PATH": os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")}
    done = subprocess.run(["klayout", "-zz", "-r", str(GENERATOR)], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def built():
    return (json.loads((ROOT / "build" / "sg13g2" / "sizes.json").read_text()),
            json.loads((ROOT / "build" / "sg13g2" / "plan.json").read_text()))


def changed(built, group, **values):
    """Copies of the built sizes and plan, with one group's finger changed."""
    sizes, layout = json.loads(json.dumps(built))
    sizes["groups"][group] |= values
    return sizes, layout


@pytest.mark.parametrize("group, values, words", [("bias_diode", {"w": 2.0}, "mixes finger shapes"),
                                                   ("quad", {"w": 1.0}, "too narrow for its tracks")])
def test_unplaceable_row_is_refused(tmp_path, built, group, values, words):
    code, printed = draw(tmp_path, *changed(built, group, **values))
    assert code == 1 and words in printed
    assert not (tmp_path / "correlator.gds").exists()


def test_missing_plan_is_refused(tmp_path, built):
    code, printed = draw(tmp_path, built[0], None)
    assert code == 1 and "plan.json" in printed


def test_narrow_switch_takes_its_tracks_below(tmp_path, built):
    sizes, layout = changed(built, "reset", w=0.15, nf=1)
    for row in layout["rows"]:
        if row["group"] == "reset":
            row["fingers"] = [["MR", "rst", "out_p", "out_n"]]
            row["diffusions"] = [[{"net": "out_p", "beside": [["MR", "d"]]}, {"net": "out_n", "beside": [["MR", "s"]]}]]
    code, printed = draw(tmp_path, sizes, layout)
    assert code == 0, printed
    rows = json.loads((tmp_path / "wiring.json").read_text())["rows"]
    reset = next(row for row in rows if row["group"] == "reset")

    # the finger, two tracks 0.96 um apart below it and the gate rail above
    assert reset["height"] == pytest.approx(0.15 + 0.40 + 0.96 + 0.12 + 0.42 + 0.12, abs=0.011)
