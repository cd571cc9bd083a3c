import json
import subprocess

import pytest

from goorc import DesignError, kits, operating, steps
from conftest import CASES, ROOT


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    root = tmp_path_factory.mktemp("op")
    (root / "design" / "sky130").mkdir(parents=True)
    (root / "design" / "sky130" / "correlator.toml").write_text((CASES / "intent_sky130.toml").read_text())
    setting = kits.open("sky130", ROOT).under(root)
    steps.size(setting, root / "design" / "sky130" / "correlator.toml")
    steps.draw_schematic(setting)
    devices, nodes = operating.run(setting)
    return json.loads((setting.build / "sizes.json").read_text()), devices, nodes, setting


def lone_device(folder, group, gate, drain, source):
    """ID and gm of one device of the group alone, at the given terminal voltages, body at 0 V."""
    kit = kits.kit("sky130")
    kits.spiceinit(folder, kit)
    (folder / "lone.spice").write_text("\n".join([
        "* one input device alone",
        f".lib {kit.path(kit.library)} tt",
        ".temp 27",
        f"xm d g s 0 {group['model']} L={group['l']} W={group['w'] * group['nf']} nf={group['nf']}",
        f"vd d 0 {drain}", f"vg g 0 {gate}", f"vs s 0 {source}",
        ".control", "op",
        f"print @m.xm.m{group['model']}[id]", f"print @m.xm.m{group['model']}[gm]",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "lone.spice"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder), "SPICE_USERINIT_DIR": str(folder)})
    values = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("@m.xm"))
    return float(values[f"@m.xm.m{group['model']}[id]"]), float(values[f"@m.xm.m{group['model']}[gm]"])


def test_input_device_matches_a_lone_device(point, tmp_path):
    sizes, devices, nodes, _ = point
    vcm_rf = sizes["bias"]["vcm_rf"]
    current, gm = lone_device(tmp_path, sizes["groups"]["input"], vcm_rf, nodes["xp"], nodes["tail"])
    assert devices["MIP"]["id"] == pytest.approx(current, rel=0.01)
    assert devices["MIP"]["gm"] == pytest.approx(gm, rel=0.01)
    assert devices["MIP"]["vgs"] == pytest.approx(vcm_rf - nodes["tail"], abs=1e-3)


def test_supply_current_is_reference_plus_tail(point):
    _, devices, nodes, _ = point
    assert devices["MB"]["id"] == pytest.approx(50e-6, rel=1e-3)
    assert nodes["idd"] == pytest.approx(devices["MB"]["id"] + devices["MT"]["id"], rel=1e-3)


def test_tail_current_splits_into_the_pair_and_the_quad(point):
    _, devices, nodes, _ = point
    assert devices["MT"]["id"] == pytest.approx(devices["MIP"]["id"] + devices["MIN"]["id"], rel=1e-3)
    assert devices["MIP"]["id"] == pytest.approx(devices["MQ1"]["id"] + devices["MQ2"]["id"], rel=1e-3)


def test_operating_point_table_is_written(point):
    _, _, _, setting = point
    steps.operating_point(setting)
    table = (setting.build / "op.md").read_text()
    assert "| MT |" in table and "| supply current, reference included |" in table


def test_garbled_printout_fails(point):
    sizes = point[0]
    with pytest.raises(DesignError, match="printed no id of MB"):
        operating.parse("@m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm] = 1e-3\nv(out_p) = 1.0\n", sizes, kits.kit("sky130"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="correlator.spice is missing"):
        operating.run(kits.open("sky130", build=tmp_path))


def test_differential_conductance_matches_the_small_signal_sum(point):
    _, devices, nodes, _ = point
    load = operating.load_figures(devices)
    assert nodes["g_diff"] == pytest.approx(load["g_diff"], rel=0.03)
    assert load["k_star"] == pytest.approx(1 + load["g_out"] / devices["MLDN"]["gm"], rel=1e-6)


def test_node_capacitance_matches_the_gates_and_junctions_on_it(point):
    _, devices, nodes, _ = point
    gates = devices["MLDP"]["cgg"] + devices["MLXN"]["cgg"]
    junctions = sum(devices[name]["capbd"] for name in ("MLDP", "MLXP", "MQ2", "MQ3", "MR"))
    assert nodes["c_node"] == pytest.approx(gates + junctions, rel=0.2)
