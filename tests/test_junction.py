import re

import pytest

from conftest import ROOT
from goorc import DesignError, kits, sizes, sizing, spice

KITS = ("sky130", "sg13g2")

# the junction table is read between bias steps of 50 mV and its perimeter taken beyond the drawn gate
# edges, which 3% covers, while a junction counted on the wrong side or twice misses by far more
JUNCTION_TOLERANCE = 0.03


def direct(kit, table, name, voltages, folder):
    """(drain, source) farads of one device's junctions as the layout draws them, from one ngspice operating
    point of the device with them less the same device without."""
    device = next(entry for entry in table["devices"] if entry["name"] == name)
    group = table["groups"][device["group"]]
    size = {"w": f"{group['w'] * group['nf']:.6g}", "l": f"{group['l']:.6g}", "nf": group["nf"]}
    common = " ".join(f"{key}={value.format(**size)}" for key, value in kit.instance_format)
    shapes = {"drawn": {key: device[key] for key in sizes.JUNCTION_KEYS},
              "none": {"ad": 0.0, "as": kit.zero_source_area, "pd": 0.0, "ps": 0.0}}
    corner = next(corner for corner in kits.open(kit.name, ROOT).corners if corner["name"] == "tt")
    deck = [f"* the junctions of {name} with and without the drawn geometry",
            f".lib {kit.path(kit.library)} {kit.corner_section.format(process=corner['process'])}",
            f".temp {corner['temp']:g}",
            *(f"v{net} {net} 0 {voltages[net]:.6g}" for net in sorted({device[terminal] for terminal in "dgsb"})),
            *(f"x{shape} {device['d']} {device['g']} {device['s']} {device['b']} {group['model']} {common} "
              + " ".join(f"{key}={form.format(**values)}" for key, form in kit.junction_format)
              for shape, values in shapes.items()),
            ".control", "op"]
    probes = {(shape, side): kit.op_vector.format(instance=f"x{shape}", model=group["model"], name=kit.op_names[side])
              for shape in shapes for side in ("capbd", "capbs")}
    deck += [f"print {probe}" for probe in probes.values()] + [".endc", ".end", ""]
    text = spice.run(folder, kit, "\n".join(deck), name="junction.spice")
    printed = {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$", text)}
    if any(probe.lower() not in printed for probe in probes.values()):
        raise DesignError(f"ngspice printed no junction capacitance of {name}")
    value = {key: printed[probe.lower()] for key, probe in probes.items()}
    return (value["drawn", "capbd"] - value["none", "capbd"], value["drawn", "capbs"] - value["none", "capbs"])


@pytest.mark.parametrize("name", ["MQ2", "MLDP", "MIP"])
@pytest.mark.parametrize("kit_name", KITS)
def test_junction_table_against_a_direct_run(kit_name, name, tmp_path):
    """One ngspice operating point of the device twice over, at its predicted bias at tt."""
    setting = kits.open(kit_name, ROOT)
    kit = setting.kit
    table = sizes.load(setting.build / "sizes.json")
    found = table["prediction"]["tt"]
    voltages = found["nodes"] | {"vdd": found["vdd"], "vss": 0.0, "lo_n": table["bias"]["vcm_lo"], "rf_p": table["bias"]["vcm_rf"]}
    drain, source = direct(kit, table, name, voltages, tmp_path)

    device = next(entry for entry in table["devices"] if entry["name"] == name)
    group = sizes.groups_of(table)[device["group"]]
    sign = 1 if group.polarity == "nmos" else -1
    corner = next(corner for corner in setting.corners if corner["name"] == "tt")
    junction = sizing.Devices(setting, corner).junction

    def predicted(net, area, perimeter):
        reverse = sign * (voltages[net] - voltages[device["b"]])
        return junction.capacitance(group.polarity, reverse, device[area], max(device[perimeter] - group.width, 0.0))

    print(f"{name} drain junction: table {predicted(device['d'], 'ad', 'pd') * 1e15:.2f} fF, direct {drain * 1e15:.2f} fF")
    print(f"{name} source junction: table {predicted(device['s'], 'as', 'ps') * 1e15:.2f} fF, direct {source * 1e15:.2f} fF")
    assert predicted(device["d"], "ad", "pd") == pytest.approx(drain, rel=JUNCTION_TOLERANCE)
    assert predicted(device["s"], "as", "ps") == pytest.approx(source, rel=JUNCTION_TOLERANCE)
