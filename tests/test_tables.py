import json
import math
import re
from pathlib import Path

import pytest

from goorc import DesignError, kits, lookup, pelgrom, spice, sweeps

ROOT = Path(__file__).parents[1]
CURRENT_TOLERANCE = 0.02
FT_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.02

# 400 pairs give a sigma with a 3.5% rms error and the coefficient was fitted from two such sets, so
# 15% is about three and a half times the combined error
MISMATCH_TOLERANCE = 0.15
MISMATCH_SEED = 2
MISMATCH_GEOMETRY = (4.0, 0.5)
PROBE_HZ = 1e6

POINTS = [
    ("sky130", "nmos", {"length": 0.15, "width": 4.75, "vds": 0.62, "vsb": 0.13, "gm_id": 12.0}),
    ("sky130", "pmos", {"length": 0.5, "width": 9.65, "vds": 0.55, "vsb": 0.0, "gm_id": 10.0}),
    ("sg13g2", "nmos", {"length": 0.13, "width": 3.3, "vds": 0.45, "vsb": 0.1, "gm_id": 14.0}),
    ("sg13g2", "pmos", {"length": 0.3, "width": 6.0, "vds": 0.4, "vsb": 0.05, "gm_id": 9.0}),
]


@pytest.fixture(scope="module")
def figures():
    found = {}
    yield found
    path = ROOT / "build" / "tables" / "test-figures.json"
    if path.parent.is_dir():
        old = json.loads(path.read_text()) if path.is_file() else {}
        path.write_text(json.dumps({**old, **found}, indent=2) + "\n")


def operating_point(kit, device, point, vgs, folder):
    """Operating-point values of one device at a bias, and its gate capacitance from an AC run."""
    sign = 1 if device == "nmos" else -1
    model, unit = kit.models[device], kit.length_unit
    names = sorted({name for sums in kit.op_sums.values() for _, name in sums})
    probes = [kit.op_vector.format(instance="x1", model=model, name=name) for name in names]
    deck = [f"* one {model} at a lookup point",
            f".lib {kit.path(kit.library)} {kit.corner_section.format(process='tt')}",
            ".temp 27",
            f"vg g 0 {sign * vgs:.9g} ac 1", f"vd d 0 {sign * point['vds']:g}", f"vb b 0 {-sign * point['vsb']:g}",
            f"x1 d g 0 b {model} l={point['length']:g}{unit} w={point['width']:g}{unit}",
            ".control", "op", *[f"print {probe}" for probe in probes],
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", f"let cgg_ac = -imag(i(vg))/(2*pi*{PROBE_HZ:g})", "print cgg_ac",
            ".endc", ".end", ""]
    text = spice.run(folder, kit, "\n".join(deck), name="point.spice")
    printed = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$", text)}
    values = {}
    for name, probe in zip(names, probes):
        if probe.lower() not in printed:
            raise DesignError(f"ngspice printed no {probe}")
        values[name] = printed[probe.lower()]
    if "cgg_ac" not in printed:
        raise DesignError("ngspice printed no cgg_ac")
    sums = {quantity: sum(weight * values[name] for weight, name in parts) for quantity, parts in kit.op_sums.items()}
    sums["id"] = abs(sums["id"])
    sums["cgg_ac"] = printed["cgg_ac"]
    return sums


@pytest.mark.parametrize("kit_name, device, point", POINTS, ids=[f"{kit}-{device}" for kit, device, _ in POINTS])
def test_lookup_against_a_fresh_operating_point(kit_name, device, point, tmp_path, figures):
    kit = kits.kit(kit_name)
    table = lookup.Table.open(kits.open(kit_name, ROOT), "tt", device)
    found = table.at(point["length"], point["width"], point["vds"], point["vsb"], point["gm_id"])
    op = operating_point(kit, device, point, found.vgs, tmp_path)

    current = found.id_per_width * point["width"]
    transconductance = found.gm_per_width * point["width"]
    ft_op = op["gm"] / (2 * math.pi * op["cgg"])
    figures[f"{kit_name}-{device}"] = {
        **point, "vgs": found.vgs, "id_lookup_ua": current * 1e6, "id_op_ua": op["id"] * 1e6,
        "gm_lookup_us": transconductance * 1e6, "gm_op_us": op["gm"] * 1e6,
        "ft_lookup_ghz": found.ft / 1e9, "ft_op_ghz": ft_op / 1e9,
        "cgg_op_ff": op["cgg"] * 1e15, "cgg_ac_ff": op["cgg_ac"] * 1e15}
    assert current == pytest.approx(op["id"], rel=CURRENT_TOLERANCE)
    assert transconductance == pytest.approx(op["gm"], rel=CURRENT_TOLERANCE)
    assert found.ft == pytest.approx(ft_op, rel=FT_TOLERANCE)
    assert op["cgg"] == pytest.approx(op["cgg_ac"], rel=CAPACITANCE_TOLERANCE)


@pytest.mark.parametrize("kit_name, device", [(kit, device) for kit in ("sky130", "sg13g2") for device in ("nmos", "pmos")])
def test_pelgrom_against_a_separate_mismatch_set(kit_name, device, tmp_path, figures):
    setting = kits.open(kit_name, ROOT)
    kit = setting.kit
    width, length = MISMATCH_GEOMETRY
    a_vt, a_beta = lookup.pelgrom(setting, device, length)
    top = sweeps.axes(kit, setting.corners)["top"]
    measured = pelgrom.measure(kit, device, [MISMATCH_GEOMETRY], tmp_path, top, seed=MISMATCH_SEED)[0]
    predicted = a_vt / math.sqrt(width * length)
    figures[f"{kit_name}-{device}-mismatch"] = {
        "width_um": width, "length_um": length, "pairs": measured["pairs"], "seed": MISMATCH_SEED,
        "a_vt_mv_um": a_vt, "sigma_vt_predicted_mv": predicted, "sigma_vt_measured_mv": measured["sigma_vt_mv"],
        "a_beta_pct_um": a_beta, "sigma_beta_measured_pct": measured["sigma_beta_pct"]}
    assert measured["sigma_vt_mv"] == pytest.approx(predicted, rel=MISMATCH_TOLERANCE)
    if a_beta is not None:
        assert measured["sigma_beta_pct"] == pytest.approx(a_beta / math.sqrt(width * length), rel=MISMATCH_TOLERANCE)


# the kits' own threshold mismatch of one device in mV um, which a pair carries times the root of 2
MODEL_CARDS = {("sky130", "pmos"): 5.856, ("sg13g2", "nmos"): 3.9, ("sg13g2", "pmos"): 2.2}
CARD_TOLERANCE = 0.10


@pytest.mark.parametrize("kit_name, device", list(MODEL_CARDS), ids=[f"{kit}-{device}" for kit, device in MODEL_CARDS])
def test_pelgrom_against_the_model_card(kit_name, device, figures):
    # these three scale the threshold mismatch by the area alone, while the SKY130 nfet adds factors of W and L
    a_vt, _ = lookup.pelgrom(kits.open(kit_name, ROOT), device, 1.0)
    expected = MODEL_CARDS[kit_name, device] * math.sqrt(2)
    figures[f"{kit_name}-{device}-card"] = {"length_um": 1.0, "a_vt_mv_um": a_vt, "card_times_root_2_mv_um": expected}
    assert a_vt == pytest.approx(expected, rel=CARD_TOLERANCE)
