import dataclasses
import json
import re
import shutil

import pytest

from conftest import CASES, ROOT
from goorc import DesignError, kits, schematic, steps

SKY130 = kits.kit("sky130")
SG13G2 = kits.kit("sg13g2")


# one sizing for the module, since each runs the swept k* check; the tests change only copies of its text
@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    project = tmp_path_factory.mktemp("project")
    (project / "design" / "sky130").mkdir(parents=True)
    shutil.copy(CASES / "intent_sky130.toml", project / "design" / "sky130" / "correlator.toml")
    setting = kits.open("sky130", ROOT).under(project)
    steps.size(setting, project / "design" / "sky130" / "correlator.toml")
    steps.draw_schematic(setting)
    folder = setting.build
    return json.loads((folder / "sizes.json").read_text()), (folder / "correlator.spice").read_text()


def test_netlist_holds_every_device_with_its_size(netlisted):
    table, text = netlisted
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert len(lines) == len(table["devices"]) == 13
    for device in table["devices"]:
        group = table["groups"][device["group"]]
        words = lines["X" + device["name"]]
        assert words[1:6] == [device["d"], device["g"], device["s"], device["b"], group["model"]]
        values = dict(word.split("=") for word in words[6:])
        assert float(values["W"]) == pytest.approx(group["w"] * group["nf"])
        assert float(values["L"]) == pytest.approx(group["l"])
        assert int(values["nf"]) == group["nf"]


def test_netlist_holds_the_junctions_that_the_layout_draws(netlisted):
    table, text = netlisted
    lines = {line.split()[0]: dict(word.split("=") for word in line.split()[6:]) for line in text.splitlines() if line.startswith("X")}
    for device in table["devices"]:
        for key in ("ad", "as", "pd", "ps"):
            assert float(lines["X" + device["name"]][key]) == pytest.approx(device[key], rel=1e-5)
    larger = re.sub(r"(?m)^(XMQ2 .* ad=)(\S+)", lambda match: f"{match[1]}{float(match[2]) * 2:g}", text)
    assert larger != text
    with pytest.raises(DesignError, match="XMQ2 has ad = .*, not the .* that the layout draws"):
        schematic.check(larger, table, SKY130)


def test_netlist_ports_are_in_the_block_order(netlisted):
    table, text = netlisted
    assert re.search(r"(?m)^\.subckt correlator (.*)$", text)[1].split() == table["ports"]


def test_missing_symbol_is_refused(project, monkeypatch):
    steps.size(kits.open("sky130", ROOT).under(project), project / "design" / "sky130" / "correlator.toml")
    sky130 = kits.KITS["sky130"]
    wrong = dataclasses.replace(sky130, symbols=sky130.symbols | {"pmos": ("sky130_fd_pr/pfet_01v9.sym", "pfet_01v9")})
    monkeypatch.setitem(kits.KITS, "sky130", wrong)
    with pytest.raises(DesignError, match="IS MISSING"):
        steps.draw_schematic(kits.open("sky130", ROOT).under(project))


def test_other_device_count_is_refused(netlisted):
    table, text = netlisted
    extra = text.replace(".ends", "XMEXTRA out_p rst out_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 m=1\n.ends")
    with pytest.raises(DesignError, match="holds 14 devices and the sizes file 13"):
        schematic.check(extra, table, SKY130)
    short = "\n".join(line for line in text.splitlines() if not line.startswith("XMR "))
    with pytest.raises(DesignError, match="holds 12 devices and the sizes file 13"):
        schematic.check(short, table, SKY130)


def test_other_size_is_refused(netlisted):
    table, text = netlisted
    drawn = re.search(r"(?m)^XMLXP .* W=(\S+) ", text)[1]
    wider = re.sub(r"(?m)^(XMLXP .* W=)\S+ ", lambda match: f"{match[1]}{float(drawn) + 2:g} ", text)
    assert wider != text
    with pytest.raises(DesignError, match=f"XMLXP has w = {float(drawn) + 2:g}, not {float(drawn):g}"):
        schematic.check(wider, table, SKY130)


def test_swapped_outputs_are_refused(netlisted):
    table, text = netlisted
    swapped = text.replace("XMLDP out_p out_p", "XMLDP out_n out_n")
    with pytest.raises(DesignError, match="XMLDP is .* on out_n out_n vdd vdd"):
        schematic.check(swapped, table, SKY130)


def test_sg13g2_netlist_is_held_to_its_sizes():
    folder = ROOT / "build" / "sg13g2"
    table = json.loads((folder / "sizes.json").read_text())
    text = (folder / "correlator.spice").read_text()
    schematic.check(text, table, SG13G2)
    drawn = re.search(r"(?m)^XMLXP .* w=(\S+)u ", text)[1]
    wider = re.sub(r"(?m)^(XMLXP .* w=)\S+u ", lambda match: f"{match[1]}{float(drawn) + 2:g}u ", text)
    with pytest.raises(DesignError, match=f"XMLXP has w = {float(drawn) + 2:g}u, not {float(drawn):g}"):
        schematic.check(wider, table, SG13G2)
    with pytest.raises(DesignError, match="IS MISSING"):
        schematic.check(text.replace("sg13_lv_pmos", "sg13_lv_pmos IS MISSING", 1), table, SG13G2)
    fingers = re.sub(r"(?m)^(XMR .* ng=)\d+", r"\g<1>7", text)
    with pytest.raises(DesignError, match="XMR has nf = 7"):
        schematic.check(fingers, table, SG13G2)
    metres = re.sub(r"(?m)^(XMLDP .* as=\S+)p ", r"\g<1>u ", text)
    with pytest.raises(DesignError, match="XMLDP has as = .*u, not the"):
        schematic.check(metres, table, SG13G2)
