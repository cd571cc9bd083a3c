import dataclasses
import json
import os
import subprocess

import pytest

from conftest import CASES, ROOT
from goorc import DesignError, kits, plan, sizes, sizing, topology

SKY130 = kits.kit("sky130")
DRAWN_BY_KIT = {kit: json.loads((CASES / f"drawn_boxes_{kit}.json").read_text())["designs"] for kit in ("sky130", "sg13g2")}
DRAWN = DRAWN_BY_KIT["sky130"]

# the calibrated floorplan reproduces every drawn box to the grid; this bounds its error on a new design
BOX_TOLERANCE = 0.01


def groups_from(entries):
    return {name: sizing.Group(name, topology.GROUPS[name], float(group["w"]), float(group["l"]), int(group["nf"]))
            for name, group in entries.items()}


@pytest.mark.parametrize("kit, name", [(kit, name) for kit, designs in DRAWN_BY_KIT.items() for name in designs])
def test_search_finds_the_drawn_folds_and_box(kit, name):
    design = DRAWN_BY_KIT[kit][name]
    found = plan.make(kits.kit(kit), groups_from(design["groups"]), {})
    assert found["folds"] == design["folds"]
    for side in ("width", "height"):
        assert found["box"][side] == pytest.approx(design["box"][side], rel=BOX_TOLERANCE)


def test_input_row_by_hand():
    # two one-finger dummies at 0.15 + 0.29 um, twenty fingers stretched to 0.19 um, and two breaks of 0.57 um
    groups = groups_from(DRAWN["intent"]["groups"])
    row = plan.fingers(SKY130, groups, {"input": 1})["input"][0]
    assert [len(segment) for segment in plan.segments(row)] == [1, 20, 1]
    assert plan.span(SKY130, groups["input"], row) == pytest.approx(2 * 0.44 + 20 * 0.48 + 2 * 0.57)

    # a 9.485 um finger drawn as two 4.745 um halves, with gate contacts at alternate ends
    assert plan.height(SKY130, "input", groups["input"], row) == pytest.approx(2 * 4.745 + 1.785 + 1.385)


def test_every_finger_is_planned_once():
    groups = groups_from(DRAWN["attempt 1"]["groups"])
    found = plan.make(SKY130, groups, {})
    counts = {}
    for row in found["rows"]:
        for device, *_ in row["fingers"]:
            counts[device] = counts.get(device, 0) + 1
    for name, group, *_ in topology.DEVICES:
        assert counts[name] == groups[group].nf, name


def test_load_rows_enclose_the_diode_rows():
    found = plan.make(SKY130, groups_from(DRAWN["intent"]["groups"]), {})
    stacked = [row["group"] for row in found["rows"]]
    assert stacked == ["mirror", "mirror", "input", "quad", "reset", "load_cross", "load_diode", "load_diode", "load_cross"]


def test_given_folds_are_kept():
    found = plan.make(SKY130, groups_from(DRAWN["intent"]["groups"]), {"mirror": 4, "load_diode": 4})
    assert found["folds"]["mirror"] == 4 and found["folds"]["load_diode"] == 4
    assert found["chosen"] == "least predicted area where the intent gives none"


@pytest.mark.parametrize("areas, expected", [((300.0, 200.0), 2), ((200.0, 300.0), 1), ((200.0, 200.0), 1)])
def test_search_takes_the_least_area_then_the_fewer_rows(monkeypatch, areas, expected):
    groups = groups_from(DRAWN["intent"]["groups"])

    def box(kit, groups, found):
        rows = len(found["mirror"])
        return {"area": areas[rows - 1] if rows <= 2 else 1000.0, "width": 1.0, "height": 1.0}

    monkeypatch.setattr(plan, "box", box)
    assert plan.search(SKY130, groups, {"input": 1, "load_cross": 2, "load_diode": 2})["mirror"] == expected


def test_kit_without_a_floorplan_keeps_one_row():
    kit = dataclasses.replace(kits.kit("sg13g2"), floorplan=None)
    found = plan.make(kit, groups_from(DRAWN["intent"]["groups"]), {"input": 2})
    assert found["folds"] == {"mirror": 1, "input": 2, "load_cross": 1, "load_diode": 1}
    assert found["box"] is None


BOX = """import os, pya
layout = pya.Layout()
layout.read(os.environ["GDS"])
box = layout.top_cell().dbbox()
print(f"BOX {box.width()} {box.height()}")
"""


def drawn_box(gds, folder):
    """Width and height in um of a GDS's top cell, from one batch run of KLayout."""
    if not gds.is_file():
        raise DesignError(f"{gds} is missing; make build draws it")
    (folder / "box.py").write_text(BOX)
    done = subprocess.run(["klayout", "-b", "-r", "box.py"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"HOME": str(folder), "GDS": str(gds)})
    printed = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("BOX ")]
    if not printed:
        raise DesignError(f"KLayout printed no box:\n{done.stdout[-1000:]}{done.stderr[-1000:]}")
    return float(printed[0][0]), float(printed[0][1])


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_generator_drew_the_plan(tmp_path, kit):
    layout = plan.load(ROOT / "build" / kit / "plan.json")
    drawn = json.loads((ROOT / "build" / kit / "wiring.json").read_text())["rows"]
    assert [(row["group"], row["index"]) for row in drawn] == [(row["group"], row["index"]) for row in layout["rows"]]
    for row, found in zip(layout["rows"], drawn):
        assert found["span"] == pytest.approx(row["span"], abs=1e-6)
        assert found["height"] == pytest.approx(row["height"], abs=1e-6)

    width, height = drawn_box(ROOT / "build" / kit / "correlator.gds", tmp_path)
    assert layout["box"]["width"] == pytest.approx(width, rel=BOX_TOLERANCE)
    assert layout["box"]["height"] == pytest.approx(height, rel=BOX_TOLERANCE)


def test_sizes_and_plan_agree():
    for kit in ("sky130", "sg13g2"):
        table = sizes.load(ROOT / "build" / kit / "sizes.json")
        layout = plan.load(ROOT / "build" / kit / "plan.json")
        planned = plan.fingers(kits.kit(kit), sizes.groups_of(table), layout["folds"])
        assert layout["kit"] == kit
        assert [row["fingers"] for row in layout["rows"]] == [[list(finger) for finger in planned[row["group"]][row["index"]]]
                                                              for row in layout["rows"]]


@pytest.mark.parametrize("text, words", [(None, "the layout plan is missing"), ("{", "not a layout plan"),
                                         ('{"kit": "sky130", "folds": {}, "rows": [{"group": "quad"}]}', "not a layout plan"),
                                         ('{"kit": "sky130", "folds": {}, "rows": [{"group": "quad", "array": "quad", '
                                          '"fingers": [["MX", "g", "a", "b"]], "diffusions": []}]}', "not a layout plan")])
def test_missing_or_garbled_plan_fails(tmp_path, text, words):
    path = tmp_path / "plan.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=words):
        plan.load(path)


def test_unmeasured_row_margins_are_refused():
    bare = dataclasses.replace(SKY130.floorplan, margins={})
    kit = dataclasses.replace(SKY130, floorplan=bare)
    with pytest.raises(DesignError, match="no calibrated margins"):
        plan.make(kit, groups_from(DRAWN["intent"]["groups"]), {})
