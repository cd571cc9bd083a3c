import dataclasses
import json
import shutil

import pytest

from conftest import CASES, ROOT
from goorc import DesignError, kits, wiring

SKY130 = kits.kit("sky130")


def test_area_and_coupling_by_hand():
    record = wiring.load(CASES / "wiring_sky130.json", SKY130)

    # out_p: metal 2 at 17.5 aF/um2 and 37.76 aF/um, metal 1 at 25.78 aF/um2 and 40.57 aF/um
    ground = (17.5 * 20 + 37.76 * 100 + 25.78 * 5 + 40.57 * 30) * 1e-18
    # out_p to out_n on metal 2: 50 aF times 60 um over 0.14 um plus the 0.3 um offset
    coupling = 50 * 60 / (0.14 + 0.3) * 1e-18
    # xn to the tail on metal 2, which counts once, for one of the two nets of x
    tail = 50 * 20 / (0.14 + 0.3) * 1e-18
    source = (25.78 * 8 + 40.57 * 40) * 1e-18

    found = wiring.half_circuit(SKY130, record)
    assert found["out"] == pytest.approx(ground + 2 * coupling)
    assert found["x"] == pytest.approx(source + tail / 2)
    nets = wiring.per_net(SKY130, record)
    assert nets["out_p"] == pytest.approx(ground + coupling) and nets["tail"] == pytest.approx(tail)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="no wiring file"):
        wiring.load(tmp_path / "wiring.json", SKY130)
    table = json.loads((ROOT / "build" / "sky130" / "sizes.json").read_text())
    with pytest.raises(DesignError, match="wiring.json is missing, so the extracted block can't be predicted"):
        wiring.drawn(kits.open("sky130", build=tmp_path), table)


@pytest.mark.parametrize("change", [
    lambda record: "not json {",
    lambda record: json.dumps({key: value for key, value in record.items() if key != "couplings"}),
    lambda record: json.dumps(record | {"nets": {"out_p": {"m9": {"area": 1.0, "perimeter": 1.0}}}}),
    lambda record: json.dumps(record | {"nets": {"out_p": {"m2": {"area": -1.0, "perimeter": 1.0}}}}),
    lambda record: json.dumps(record | {"couplings": [{"nets": ["out_p"], "layer": "m2", "length": 1.0, "spacing": 0.14}]}),
    lambda record: json.dumps(record | {"couplings": [{"nets": ["out_p", "out_n"], "layer": "m2", "length": 1.0, "spacing": 0}]}),
    lambda record: json.dumps(record | {"devices": {"MQ1": {"ad": 1.0}}}),
], ids=["not-json", "no-couplings", "unknown-layer", "negative-area", "one-net", "no-spacing", "device-without-perimeter"])
def test_garbled_file_fails(change, tmp_path):
    record = json.loads((CASES / "wiring_sky130.json").read_text())
    path = tmp_path / "wiring.json"
    path.write_text(change(record))
    with pytest.raises(DesignError, match="garbled wiring file"):
        wiring.load(path, SKY130)


def test_wiring_of_another_layout_is_refused(tmp_path):
    folder = tmp_path / "build" / "sky130"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "wiring_sky130.json", folder / "wiring.json")
    devices = json.loads((CASES / "wiring_sky130.json").read_text())["devices"]
    table = {"devices": [{"name": name, **values} for name, values in devices.items()]}
    found, _ = wiring.drawn(kits.open("sky130", build=folder), table)
    assert found == wiring.half_circuit(SKY130, wiring.load(folder / "wiring.json", SKY130))
    table["devices"][4]["ad"] += 1.0
    with pytest.raises(DesignError, match="is of another layout than the sizes: MQ1 ad"):
        wiring.drawn(kits.open("sky130", build=folder), table)


def test_kit_without_layout_has_no_wiring(tmp_path):
    setting = kits.open("sg13g2", build=tmp_path)
    setting = dataclasses.replace(setting, kit=dataclasses.replace(setting.kit, has_layout=False))
    found, note = wiring.drawn(setting, {})
    assert found == {"out": 0.0, "x": 0.0}
    assert note == "sg13g2 has no layout yet, so the wiring term is zero"


def test_layout_without_wiring_measures_is_not_predicted(tmp_path):
    with pytest.raises(DesignError, match="measures no wiring"):
        wiring.drawn(kits.open("sg13g2", build=tmp_path), {})
