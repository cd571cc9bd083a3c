import json
import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from goorc import DesignError, diffusion, kits, plan, sizes, sizing, topology, wiring


def groups_from(entries):
    return {name: sizing.Group(name, topology.GROUPS[name], float(group["w"]), float(group["l"]), int(group["nf"]))
            for name, group in entries.items()}


def test_rule_matches_the_drawn_sky130_layout():
    drawn = json.loads((CASES / "drawn_sky130.json").read_text())
    groups = groups_from(drawn["groups"])
    found = diffusion.geometry(kits.kit("sky130"), groups, plan.make(kits.kit("sky130"), groups, drawn["rows"]))
    assert diffusion.differences(found, drawn["devices"]) == []


def test_sky130_columns_by_hand():
    # the input pair's gates of 0.15 um sit at the pitch of 0.19 um gates, so its columns are 0.33 um
    # between gates and 0.31 um at the ends; each source column lies between a finger of each device
    groups = groups_from(json.loads((CASES / "drawn_sky130.json").read_text())["groups"])
    rows = {"mirror": 2, "input": 1, "load_cross": 2, "load_diode": 2}
    found = diffusion.geometry(kits.kit("sky130"), groups, plan.make(kits.kit("sky130"), groups, rows))
    width = 9.54
    assert found["MIP"]["as"] == pytest.approx(10 * 0.33 * width / 2)
    assert found["MIP"]["ad"] == pytest.approx((2 * 0.31 + 4 * 0.33) * width)
    assert found["MIN"]["ad"] == pytest.approx(5 * 0.33 * width)
    assert found["MIP"]["pd"] == pytest.approx(2 * 2 * (0.31 + width) + 4 * 2 * (0.33 + width))

    # the reset switch's one finger of 1.905 um is drawn 1.91 um wide, with 0.29 um end columns
    assert found["MR"] == pytest.approx({"ad": 0.29 * 1.91, "as": 0.29 * 1.91, "pd": 2 * (0.29 + 1.91), "ps": 2 * (0.29 + 1.91)})


def test_sg13g2_columns_by_hand():
    groups = groups_from(json.loads((CASES / "drawn_sky130.json").read_text())["groups"])
    groups["reset"] = sizing.Group("reset", "nmos", 14.62, 0.13, 2)
    found = diffusion.geometry(kits.kit("sg13g2"), groups, plan.make(kits.kit("sg13g2"), groups, {}))
    assert found["MR"]["ad"] == pytest.approx(2 * 0.34 * 14.62)
    assert found["MR"]["as"] == pytest.approx(0.38 * 14.62)
    assert found["MR"]["ps"] == pytest.approx(2 * (0.38 + 14.62))

    # a finger under the 0.30 um contact pad takes 0.37 um end columns with the pad standing out 0.05 um each side
    groups["reset"] = sizing.Group("reset", "nmos", 0.2, 0.13, 1)
    found = diffusion.geometry(kits.kit("sg13g2"), groups, plan.make(kits.kit("sg13g2"), groups, {}))
    assert found["MR"]["ad"] == pytest.approx(0.37 * 0.2 + 0.30 * 0.1)
    assert found["MR"]["pd"] == pytest.approx(2 * (0.37 + 0.2) + 2 * 0.1)


PCELL = """import json, os, sys
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [root, root + "/pycell4klayout-api/source/python/"]
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
activ, gate = layout.layer(1, 0), layout.layer(5, 0)
found = []
for name, w, l, ng in json.loads(os.environ["SHAPES"]):
    cell = layout.create_cell(name, "SG13_dev", {"w": w * ng * 1e-6, "l": l * 1e-6, "ng": ng})
    columns = pya.Region(cell.begin_shapes_rec(activ)) - pya.Region(cell.begin_shapes_rec(gate))
    found.append(sorted([p.bbox().left * layout.dbu, p.area() * layout.dbu ** 2, p.perimeter() * layout.dbu]
                        for p in columns.each_merged()))
print("COLUMNS " + json.dumps(found))
"""


def test_sg13g2_columns_against_the_kit_generator(tmp_path):
    """One KLayout run of the kit's SG13_dev generator, its Activ less GatPoly measured column by column."""
    shapes = [["nmos", 2.0, 0.5, 3], ["pmos", 9.295, 0.5, 2], ["nmos", 0.2, 0.13, 1]]
    (tmp_path / "pcell.py").write_text(PCELL)
    done = subprocess.run(["klayout", "-b", "-r", "pcell.py"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"HOME": str(tmp_path), "SHAPES": json.dumps(shapes)})
    printed = [line for line in done.stdout.splitlines() if line.startswith("COLUMNS ")]
    if not printed:
        raise DesignError(f"KLayout printed no columns:\n{done.stdout[-1000:]}{done.stderr[-1000:]}")
    diffusion_of = kits.kit("sg13g2").diffusion
    for (_, w, l, ng), columns in zip(shapes, json.loads(printed[0].removeprefix("COLUMNS "))):
        assert len(columns) == ng + 1
        for j, (_, area, perimeter) in enumerate(columns):
            assert (area, perimeter) == pytest.approx(diffusion.column(diffusion_of, w, l, ng, j in (0, ng)), abs=1e-6)


@pytest.mark.parametrize("rows, words", [({"input": 2, "nowhere": 1}, "no row group nowhere"),
                                         ({"input": 6}, "input folds into 1, 2, 3, 4 rows, not 6"),
                                         ({"load_cross": 3}, "load_cross folds into 2, 4 rows, not 3")])
def test_impossible_rows_are_refused(rows, words):
    groups = groups_from(json.loads((CASES / "drawn_sky130.json").read_text())["groups"])
    with pytest.raises(DesignError, match=words):
        plan.make(kits.kit("sky130"), groups, rows)


def test_sizes_carry_the_rule():
    for kit in ("sky130", "sg13g2"):
        table = sizes.load(ROOT / "build" / kit / "sizes.json")
        layout = plan.load(ROOT / "build" / kit / "plan.json")
        expected = diffusion.geometry(kits.kit(kit), sizes.groups_of(table), layout)
        assert diffusion.differences(expected, sizes.junction_of(table)) == []


EXTRACT = """gds read correlator.gds
load correlator
flatten flat
load flat
extract all
ext2spice format ngspice
ext2spice cthresh infinite
ext2spice
quit -noprompt
"""


def test_rule_matches_an_extraction_of_the_built_layout(tmp_path):
    """One flat Magic extraction of build/sky130/correlator.gds, its fingers summed per device.

    The layout is extracted flat, because a pfet that only the parent's well makes carries its node's whole
    area in a hierarchical extraction as well as its own share."""
    gds = ROOT / "build" / "sky130" / "correlator.gds"
    if not gds.is_file():
        raise DesignError(f"{gds} is missing; make build KIT=sky130 draws it")
    shutil.copy(gds, tmp_path / "correlator.gds")
    (tmp_path / "extract.tcl").write_text(EXTRACT)
    rcfile = kits.kit("sky130").path("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                   capture_output=True, text=True, timeout=300, env=os.environ | {"HOME": str(tmp_path)})
    netlist = tmp_path / "flat.spice"
    if not netlist.is_file():
        raise DesignError(f"Magic wrote no extraction in {tmp_path}")
    found = diffusion.extracted(netlist.read_text(), set(topology.PORTS))
    table = sizes.load(ROOT / "build" / "sky130" / "sizes.json")
    assert diffusion.differences(sizes.junction_of(table), found) == []


def test_rule_matches_the_wiring_file_of_the_layout():
    path = ROOT / "build" / "sky130" / "wiring.json"
    record = wiring.load(path, kits.kit("sky130"))
    table = sizes.load(ROOT / "build" / "sky130" / "sizes.json")
    assert diffusion.differences(sizes.junction_of(table), record["devices"]) == []
