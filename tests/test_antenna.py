import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from goorc import DesignError, antenna, kits

# wire lengths in um either side of the limit, which give the SKY130 case a metal 1 sidewall ratio of about
# 409 and 392 against 400 and the SG13G2 case a cumulative metal 1 ratio of about 205 and 195 against 200
WIRES = {"sky130": (35.5, 34.0), "sg13g2": (25.0, 23.75)}
SG13G2_STEPS = {f"Ant.b_{layer}" for layer in antenna.METAL_RATIOS}


def draw(kit, folder, wire, gate=True):
    """The case layout of tests/cases for kit, drawn into folder/correlator.gds."""
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "correlator.gds"
    environment = os.environ | {"WIRE": str(wire), "GATE": "1" if gate else "0", "HOME": str(folder)}
    if kit == "sky130":
        rcfile = kits.kit("sky130").path("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(CASES / "antenna_sky130.tcl")]
        environment["GDS_FILE"] = str(gds)
    else:
        command = ["klayout", "-b", "-r", str(CASES / "antenna_sg13g2.py")]
        environment["GDS"] = str(gds)
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
                          env=environment)
    if not gds.is_file():
        raise DesignError(f"the {kit} case drew no layout:\n{done.stdout[-1000:]}{done.stderr[-1000:]}")
    return gds


def run(kit, folder):
    return subprocess.run([sys.executable, "-m", "goorc", "antenna", kit, "--build", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def read(kit, folder):
    return antenna.read_magic(folder) if kit == "sky130" else antenna.read_klayout(folder)


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """{kit: (the command's run, its antenna folder)} of the case wire just past each kit's limit."""
    found = {}
    for kit, (past, _) in WIRES.items():
        folder = tmp_path_factory.mktemp(f"planted_{kit}")
        draw(kit, folder, past)
        found[kit] = (run(kit, folder), folder / "antenna")
    return found


def test_sky130_wire_just_past_the_limit_fails(planted):
    done, folder = planted["sky130"]
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "antenna sky130: 1 violation"
    assert "wire on metal1, ratio 409" in done.stdout
    (violation,) = read("sky130", folder)
    assert (violation.rule, violation.net, violation.limit, violation.cell) == ("metal1", "wire", 400, "correlator")
    assert 400 < violation.ratio < 420
    assert violation.place == pytest.approx((0.0, 0.0, 0.15, 0.42), abs=1e-6)


def test_sg13g2_wire_just_past_the_limit_fails_at_every_cumulative_step(planted):
    done, folder = planted["sg13g2"]
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == f"antenna sg13g2: {len(SG13G2_STEPS)} violations"
    found = read("sg13g2", folder)
    assert {violation.rule for violation in found} == SG13G2_STEPS and len(found) == len(SG13G2_STEPS)
    for violation in found:
        assert 200 < violation.ratio < 210 and violation.limit == 200 and violation.cell == "correlator"
        assert violation.place == pytest.approx((0.435, 0.0, 0.565, 0.15), abs=1e-6)


@pytest.mark.parametrize("kit", sorted(WIRES))
def test_wire_just_under_the_limit_passes(kit, tmp_path):
    draw(kit, tmp_path, WIRES[kit][1])
    done = run(kit, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == f"antenna {kit}: 0 violations"
    assert read(kit, tmp_path / "antenna") == []


@pytest.mark.parametrize("kit, name", [("sky130", "magic.err"), ("sky130", "magic.log"), ("sky130", "nets.log"),
                                       ("sg13g2", "antenna.lyrdb"), ("sg13g2", "antenna.log")])
def test_missing_report_fails(planted, tmp_path, kit, name):
    folder = shutil.copytree(planted[kit][1], tmp_path / "antenna")
    (folder / name).unlink()
    with pytest.raises(DesignError, match=name):
        read(kit, folder)


GARBLES = [
    ("sky130", "magic.err", "Antenna rect (-6 129) to (7100 136)\n", "", "cut short after its gate line"),
    ("sky130", "magic.err", "ratio 409", "ratio 4o9", "garbled antenna line"),
    ("sky130", "magic.err", "Cell: correlator\n", "Gate rect (0 0) to (30 84)\n", "out of its place"),
    ("sky130", "magic.log", "antenna done\n", "", "did not run to its end"),
    ("sky130", "magic.log", "scale 0.00", "scale x0.00", "garbled scale"),
    ("sky130", "nets.log", "net metal1 -6 129", "net metal1 -6 x129", "garbled net line"),
    ("sky130", "nets.log", "net metal1 -6 129", "net metal2 -6 129", "no net line for the violation"),
    ("sg13g2", "antenna.lyrdb", "</report-database>", "", "garbled report"),
    ("sg13g2", "antenna.lyrdb", "<name>Ant.h</name>", "<name>Ant.x</name>", "does not know"),
    ("sg13g2", "antenna.lyrdb", "[#m1_ratio] float: 2", "[#m1_ratio] float: x", "is not a number"),
    ("sg13g2", "antenna.lyrdb", "<value>polygon: (0.435,0;", "<value>edge: (0.435,0;", "neither a shape nor a number"),
    ("sg13g2", "antenna.lyrdb", "<category>'Ant.b_Metal1'</category>", "<category>'Ant.q'</category>", "does not list"),
    ("sg13g2", "antenna.log", "gatpoly_drw has", "gatpoly has", "does not count gatpoly_drw"),
]


@pytest.mark.parametrize("kit, name, old, new, words", GARBLES)
def test_garbled_report_fails(planted, tmp_path, kit, name, old, new, words):
    folder = shutil.copytree(planted[kit][1], tmp_path / "antenna")
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError, match=words):
        read(kit, folder)


@pytest.mark.parametrize("kit, tool", [("sky130", "magic"), ("sg13g2", "klayout")])
def test_missing_tool_fails(planted, monkeypatch, tmp_path, kit, tool):
    shutil.copy(planted[kit][1].parent / "correlator.gds", tmp_path / "correlator.gds")
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(DesignError, match=f"{tool} is not on the path"):
        antenna.check(kits.open(kit, build=tmp_path))


@pytest.mark.parametrize("kit, words", [("sky130", "holds no cell nocell"), ("sg13g2", "failed with exit code")])
def test_missing_top_cell_fails(planted, tmp_path, kit, words):
    shutil.copy(planted[kit][1].parent / "correlator.gds", tmp_path / "correlator.gds")
    with pytest.raises(DesignError, match=words):
        antenna.check(kits.open(kit, build=tmp_path), top="nocell")


@pytest.mark.parametrize("kit, words", [("sky130", "no transistor"), ("sg13g2", "no activ_drw")])
def test_layout_without_a_gate_fails(tmp_path, kit, words):
    draw(kit, tmp_path, WIRES[kit][0], gate=False)
    with pytest.raises(DesignError, match=words):
        antenna.check(kits.open(kit, build=tmp_path))


def test_missing_layout_fails(tmp_path):
    done = run("sky130", tmp_path)
    assert done.returncode == 1 and "no layout to check" in done.stderr
