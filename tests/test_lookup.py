import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

import synthetic
from goorc import DesignError, kits, lookup, pelgrom, spice, sweeps

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "sky130.limits.toml"

# the SKY130 pfet carries a few nA/um where its gm/ID dips below threshold and hundreds above it
STRONG_SIDE_A_PER_UM = 100e-9


@pytest.fixture
def table_root(tmp_path):
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    synthetic.write(folder / "tt-nmos.npz")
    return tmp_path


def exact(length, width, vds, vsb, gm_id, narrow=0.3):
    """ID/W of the EKV device at the VGS where its gm/ID equals gm_id."""
    from scipy.optimize import brentq

    def ratio(vgs):
        point = synthetic.device(length, width, vds, vsb, np.array([vgs]), narrow)
        return float(point["gm"][0] / point["id"][0]) - gm_id

    vgs = brentq(ratio, 0.0, 1.8, xtol=1e-9)
    return vgs, float(synthetic.device(length, width, vds, vsb, np.array([vgs]), narrow)["id"][0])


def test_bracket_weights_in_log_length():
    picks = lookup.bracket(np.array([0.15, 0.18, 0.25]), 0.2, "length")
    share = math.log(0.2 / 0.18) / math.log(0.25 / 0.18)
    assert [index for index, _ in picks] == [1, 2]
    assert picks[0][1] == pytest.approx(1 - share) and picks[1][1] == pytest.approx(share)


def test_bracket_weights_in_one_over_width():
    picks = lookup.bracket(np.array([1.0, 2.0, 5.0]), 3.0, "width")
    share = (1 / 3.0 - 1 / 2.0) / (1 / 5.0 - 1 / 2.0)
    assert [index for index, _ in picks] == [1, 2]
    assert picks[0][1] == pytest.approx(1 - share) and picks[1][1] == pytest.approx(share)


def test_bracket_on_a_table_point_takes_that_point():
    assert lookup.bracket(np.array([0.05, 0.1, 0.2]), 0.1, "vds") == [(1, 1.0)]
    assert lookup.bracket(np.array([0.0, 0.4, 0.8]), 0.0, "vsb") == [(0, 1.0)]


@pytest.mark.parametrize("narrow", [0.3, -0.3])
def test_width_between_unequal_neighbours_in_both_orders(tmp_path, narrow):
    # narrow = 0.3 makes ID/W fall with width and -0.3 makes it rise, so a swapped bracket or weight shows
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    synthetic.write(folder / "tt-nmos.npz", narrow=narrow)
    table = lookup.Table.open(kits.open("sky130", tmp_path), "tt", "nmos")
    point = table.at(0.25, 2.0, 0.4, 0.0, 15.0)
    vgs, current = exact(0.25, 2.0, 0.4, 0.0, 15.0, narrow)
    assert point.id_per_width == pytest.approx(current, rel=2e-3)
    assert point.vgs == pytest.approx(vgs, abs=1e-3)


@pytest.mark.parametrize("vds", [0.15, 0.7])
def test_vds_between_unequal_neighbours(table_root, vds):
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    _, current = exact(0.5, 1.0, vds, 0.0, 12.0)
    assert table.at(0.5, 1.0, vds, 0.0, 12.0).id_per_width == pytest.approx(current, rel=2e-3)


def test_length_between_table_lengths(table_root):
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    _, current = exact(0.3, 1.0, 0.9, 0.0, 10.0)
    assert table.at(0.3, 1.0, 0.9, 0.0, 10.0).id_per_width == pytest.approx(current, rel=2e-3)


def test_vsb_between_table_points(table_root):
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    vgs, current = exact(0.5, 1.0, 0.9, 0.3, 10.0)
    point = table.at(0.5, 1.0, 0.9, 0.3, 10.0)
    assert point.id_per_width == pytest.approx(current, rel=0.01)
    assert point.vgs == pytest.approx(vgs, abs=2e-3)


def test_on_conductance_between_table_points(table_root):
    # the synthetic gds0 is ID/VDS at the first VDS, so a point between widths and VSB values has that too
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    truth = synthetic.device(0.5, 2.0, 0.05, 0.2, np.array([1.2]))["id"][0] / 0.05
    assert table.on_conductance(0.5, 2.0, 0.2, 1.2) == pytest.approx(float(truth), rel=0.01)
    with pytest.raises(DesignError, match="width .* is outside the table"):
        table.on_conductance(0.5, 5.01, 0.0, 1.2)


def test_figures_of_a_point(table_root):
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    point = table.at(0.5, 1.0, 0.9, 0.0, 10.0)
    truth = synthetic.device(0.5, 1.0, 0.9, 0.0, np.array([point.vgs]))
    assert point.gm_per_width / point.id_per_width == pytest.approx(10.0, rel=1e-4)
    assert point.gm_gds == pytest.approx(float(truth["gm"][0] / truth["gds"][0]), rel=5e-3)
    assert point.ft == pytest.approx(float(truth["gm"][0]) / (2 * math.pi * 8e-15 * 0.5), rel=5e-3)
    assert point.cgg_per_width == pytest.approx(4e-15, rel=1e-4)
    assert table.gm_id(0.5, 1.0, 0.9, 0.0, point.vgs) == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("axis, low, high", [("length", 0.149, 1.001), ("width", 0.419, 5.001),
                                             ("vds", 0.049, 1.801), ("vsb", -0.001, 0.801)])
def test_point_just_past_each_edge_refused(table_root, axis, low, high):
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    point = {"length": 0.5, "width": 1.0, "vds": 0.9, "vsb": 0.0}
    for value in (low, high):
        with pytest.raises(DesignError, match=f"{axis} .* is outside the table"):
            table.at(**{**point, axis: value}, gm_id=10.0)


def test_gm_id_and_vgs_past_the_curve_refused(table_root):
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    top = table.gm_id(0.5, 1.0, 0.9, 0.0, 0.0)
    bottom = table.gm_id(0.5, 1.0, 0.9, 0.0, 1.8)
    with pytest.raises(DesignError, match="gm/ID .* is outside the table"):
        table.at(0.5, 1.0, 0.9, 0.0, top * 1.001)
    with pytest.raises(DesignError, match="gm/ID .* is outside the table"):
        table.at(0.5, 1.0, 0.9, 0.0, bottom * 0.999)
    for vgs in (-0.001, 1.801):
        with pytest.raises(DesignError, match="VGS .* is outside the table"):
            table.gm_id(0.5, 1.0, 0.9, 0.0, vgs)


def ratio_on_grid(table, length, width, vds, vsb):
    curves = table.curves(length, width, vds, vsb)
    return curves["gm"] / curves["id"], curves["id"], curves["vth"]


@pytest.mark.parametrize("axis_point", [(0.5, 1.0, 0.9, 0.0), (0.15, 5.0, 0.05, 0.8)])
def test_gm_id_a_hair_inside_each_edge_accepted_and_outside_refused(table_root, axis_point):
    # a hair is a thousandth of the last VGS step at each end of the curve
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    vgs = table.axes["vgs"]
    ratio, _, vth = ratio_on_grid(table, *axis_point)
    top, bottom = 0, len(vgs) - 1
    assert lookup.branch(ratio, vgs, vth) == top
    cases = [(ratio[top] - 1e-3 * (ratio[top] - ratio[top + 1]), (vgs[top], vgs[top + 1])),
             (ratio[bottom] + 1e-3 * (ratio[bottom - 1] - ratio[bottom]), (vgs[bottom - 1], vgs[bottom]))]
    for gm_id, (low, high) in cases:
        point = table.at(*axis_point, gm_id)
        assert low <= point.vgs <= high
        assert point.gm_per_width / point.id_per_width == pytest.approx(gm_id, rel=1e-6)
    for gm_id in (ratio[top] + 1e-3 * (ratio[top] - ratio[top + 1]), ratio[bottom] - 1e-3 * (ratio[bottom - 1] - ratio[bottom])):
        with pytest.raises(DesignError, match="gm/ID .* is outside the table"):
            table.at(*axis_point, gm_id)


def test_gm_id_at_a_table_vgs_taken_there(table_root):
    # the spline and the table value of gm/ID can round to either side of each other at a table VGS
    table = lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")
    for vgs in table.axes["vgs"][1:-1]:
        gm_id = table.gm_id(0.5, 1.0, 0.9, 0.0, float(vgs))
        assert table.at(0.5, 1.0, 0.9, 0.0, gm_id).vgs == pytest.approx(vgs, abs=1e-6)


@pytest.fixture
def dipped_root(tmp_path):
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    synthetic.write_dipped(folder / "tt-pmos.npz")
    return tmp_path


def dip_of(length, vds, vsb):
    """(VGS and gm/ID of the dip, VGS and gm/ID of the hump after it) of the exact dipped device."""
    vgs = np.linspace(0.0, 1.0, 10001)
    point = synthetic.dipped(length, 1.0, vds, vsb, vgs)
    ratio = point["gm"] / point["id"]
    dip = int(np.argmin(ratio[:int(np.argmax(vgs >= synthetic.threshold(vsb)))]))
    hump = dip + int(np.argmax(ratio[dip:]))
    return vgs[dip], ratio[dip], vgs[hump], ratio[hump]


@pytest.mark.parametrize("length, vds, vsb", [(0.5, 0.9, 0.0), (0.25, 0.05, 0.8), (0.3, 0.7, 0.2)])
def test_dipped_curve_answered_above_its_hump(dipped_root, length, vds, vsb):
    table = lookup.Table.open(kits.open("sky130", dipped_root), "tt", "pmos")
    dip_vgs, dip_ratio, hump_vgs, hump_ratio = dip_of(length, vds, vsb)
    gm_id = 14.0
    assert dip_ratio < gm_id < hump_ratio - 1.0

    def ratio(vgs):
        point = synthetic.dipped(length, 1.0, vds, vsb, np.array([vgs]))
        return float(point["gm"][0] / point["id"][0]) - gm_id

    from scipy.optimize import brentq
    weak = brentq(ratio, 0.0, dip_vgs, xtol=1e-9)
    strong = brentq(ratio, hump_vgs, 1.8, xtol=1e-9)
    current = float(synthetic.dipped(length, 1.0, vds, vsb, np.array([strong]))["id"][0])
    point = table.at(length, 1.0, vds, vsb, gm_id)
    assert point.vgs == pytest.approx(strong, abs=2e-3) and point.vgs > weak + 0.2
    assert point.id_per_width == pytest.approx(current, rel=0.01)


@pytest.mark.parametrize("length, table_length, named", [(0.5, 0.5, "L 0.5 um,"), (0.3, 0.25, r"L 0.3 um \(table L 0.25 um\),")])
def test_dipped_curve_refuses_a_gm_id_only_its_weak_side_holds(dipped_root, length, table_length, named):
    table = lookup.Table.open(kits.open("sky130", dipped_root), "tt", "pmos")
    _, dip_ratio, _, hump_ratio = dip_of(table_length, 0.9, 0.0)
    with pytest.raises(DesignError, match=f"gm/ID 20 /V is outside the table's .* branch of pmos above VGS .* at {named} W 1 um, "
                                          "VDS 0.9 V, VSB 0 V; the curve reaches it only below that VGS") as refusal:
        table.at(length, 1.0, 0.9, 0.0, 20.0)
    low, high = map(float, re.search(r"table's ([0-9.]+) to ([0-9.]+) /V", str(refusal.value)).groups())
    assert dip_ratio < high <= hump_ratio
    last = synthetic.dipped(table_length, 1.0, 0.9, 0.0, np.array([1.8]))
    assert low == pytest.approx(float(last["gm"][0] / last["id"][0]), rel=5e-3)


def test_dipped_curve_edges(dipped_root):
    table = lookup.Table.open(kits.open("sky130", dipped_root), "tt", "pmos")
    vgs = table.axes["vgs"]
    ratio, _, vth = ratio_on_grid(table, 0.5, 1.0, 0.9, 0.0)
    start = lookup.branch(ratio, vgs, vth)
    _, _, hump_vgs, _ = dip_of(0.5, 0.9, 0.0)
    assert hump_vgs - 0.025 <= vgs[start] <= hump_vgs + 0.1 and ratio[:start].max() > ratio[start]
    inside = ratio[start] - 1e-3 * (ratio[start] - ratio[start + 1])
    assert vgs[start] <= table.at(0.5, 1.0, 0.9, 0.0, inside).vgs <= vgs[start + 1]
    with pytest.raises(DesignError, match="the curve reaches it only below that VGS"):
        table.at(0.5, 1.0, 0.9, 0.0, ratio[start] + 1e-3 * (ratio[start] - ratio[start + 1]))


STEP = 0.025
CRAFTED = {
    # name: (gm/ID over VGS in 25 mV steps, VTH, index at which the branch begins)
    "falling": ([30, 29.9, 29.5, 28, 25, 20, 15, 11, 8, 6], 1.0, 0),
    "leak at low VGS": ([5, 20, 29, 30, 28, 24, 18, 12, 8, 6], 1.0, 3),
    "dip with the left peak higher": ([25, 22, 18, 14, 13.5, 14, 15, 14.8, 13, 10, 7, 5], 1.0, 7),
    "dip with the hump higher": ([14, 13, 12, 12.5, 14, 17, 20, 19.9, 17, 13, 9, 6], 1.0, 6),
    "stall without a rise": ([30, 29, 26, 22, 19, 18.9, 18.8, 18.7, 17, 13, 9, 6], 1.0, 7),
    "stall above threshold": ([30, 29, 26, 22, 19, 18.9, 18.8, 18.7, 17, 13, 9, 6], 0.0, 0),
    "rise above threshold": ([30, 29, 26, 18, 12, 9, 8, 7.5, 7.6, 7.0, 6.5, 6.1], 0.0, 8),
}


@pytest.mark.parametrize("name", list(CRAFTED))
def test_branch_of_crafted_curves(name):
    values, threshold, start = CRAFTED[name]
    ratio = np.array(values, dtype=float)
    assert lookup.branch(ratio, np.arange(len(ratio)) * STEP, np.full(len(ratio), threshold)) == start
    assert np.all(np.diff(ratio[start:]) <= 0)


@pytest.fixture(scope="module")
def sky130_pfet():
    return lookup.Table.open(kits.open("sky130", ROOT), "tt", "pmos")


@pytest.mark.parametrize("length, gm_id", [(0.15, 15.0), (0.5, 20.0)])
@pytest.mark.parametrize("width", [0.42, 2.0, 15.0])
@pytest.mark.parametrize("vds", [0.05, 0.9, 1.8])
def test_sky130_pfet_dip_answered_on_the_strong_side_or_refused(sky130_pfet, length, gm_id, width, vds):
    # the curve first reaches the gm/ID below its stall, at a few nA/um, which the lookup must not take
    ratio, current, _ = ratio_on_grid(sky130_pfet, length, width, vds, 0.0)
    peak = int(np.argmax(ratio))
    weak = peak + int(np.argmax(ratio[peak:] <= gm_id))
    assert ratio[peak] > gm_id and current[weak] < 10e-9
    try:
        point = sky130_pfet.at(length, width, vds, 0.0, gm_id)
    except DesignError as error:
        assert re.search(rf"gm/ID {gm_id:g} /V is outside the table's [0-9.]+ to [0-9.]+ /V, the strong-inversion branch of "
                         rf"sky130_fd_pr__pfet_01v8 above VGS [0-9.]+ V, at L {length:g} um,", str(error))
    else:
        assert point.id_per_width > STRONG_SIDE_A_PER_UM


@pytest.mark.parametrize("damage", ["bytes", "truncated", "quantity", "axis", "zero"])
def test_garbled_table_refused(table_root, damage):
    path = table_root / "build" / "tables" / "sky130" / "tt-nmos.npz"
    if damage == "bytes":
        path.write_bytes(b"this is not a table\n")
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:5000])
    else:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
        if damage == "quantity":
            del arrays["gm"]
        elif damage == "zero":
            arrays["gds0"] = arrays["gds0"][:, :, :, :-1]
        else:
            arrays["vds"] = arrays["vds"][::-1]
        with open(path, "wb") as stream:
            np.savez(stream, **arrays)
    with pytest.raises(DesignError, match="garbled table"):
        lookup.Table.open(kits.open("sky130", table_root), "tt", "nmos")


def test_missing_table_refused(tmp_path):
    with pytest.raises(DesignError, match="no such table; run goorc tables sky130"):
        lookup.Table.open(kits.open("sky130", tmp_path), "tt", "nmos")


@pytest.mark.parametrize("field, written", [("kit", "sg13g2"), ("corner", "ss"), ("device_name", "pmos")])
def test_table_of_another_kit_corner_or_device_refused(tmp_path, field, written):
    folder = tmp_path / "build" / "tables" / "sky130"
    folder.mkdir(parents=True)
    synthetic.write(folder / "tt-nmos.npz", **{field: written})
    with pytest.raises(DesignError, match=f"not '{ {'device_name': 'nmos', 'kit': 'sky130', 'corner': 'tt'}[field] }'"):
        lookup.Table.open(kits.open("sky130", tmp_path), "tt", "nmos")


def test_nokit_refused(tmp_path):
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        kits.open("nokit", tmp_path)


def pelgrom_record(path, rows, kit="sky130"):
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"kit": kit, "devices": {"nmos": {"coefficients": [
        {"length_um": length, "a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta} for length, a_vt, a_beta in rows]}}}
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("values", [(8.0, 5.0), (5.0, 8.0)])
def test_pelgrom_between_unequal_neighbours_in_both_orders(tmp_path, values):
    pelgrom_record(tmp_path / "build" / "tables" / "sky130" / "pelgrom.json",
                   [(0.15, values[0], 1.0), (0.5, values[1], 2.0)])
    share = (1 / 0.3 - 1 / 0.15) / (1 / 0.5 - 1 / 0.15)
    a_vt, a_beta = lookup.pelgrom(kits.open("sky130", tmp_path), "nmos", 0.3)
    assert a_vt == pytest.approx(values[0] + share * (values[1] - values[0]))
    assert a_beta == pytest.approx(1.0 + share)


def test_pelgrom_without_beta_coefficient(tmp_path):
    pelgrom_record(tmp_path / "build" / "tables" / "sky130" / "pelgrom.json", [(0.15, 8.0, None), (0.5, 5.0, None)])
    assert lookup.pelgrom(kits.open("sky130", tmp_path), "nmos", 0.15) == (8.0, None)


def test_pelgrom_refusals(tmp_path):
    path = tmp_path / "build" / "tables" / "sky130" / "pelgrom.json"
    with pytest.raises(DesignError, match="no Pelgrom coefficients"):
        lookup.pelgrom(kits.open("sky130", tmp_path), "nmos", 0.5)
    pelgrom_record(path, [(0.15, 8.0, None), (0.5, 5.0, None)])
    for length in (0.149, 0.501):
        with pytest.raises(DesignError, match="length .* is outside the table"):
            lookup.pelgrom(kits.open("sky130", tmp_path), "nmos", length)
    path.write_text('{"kit": "sky130", "devices": {"nmos": ')
    with pytest.raises(DesignError, match="garbled Pelgrom coefficients"):
        lookup.pelgrom(kits.open("sky130", tmp_path), "nmos", 0.5)
    pelgrom_record(path, [(0.15, 8.0, None), (0.5, 5.0, None)], kit="sg13g2")
    with pytest.raises(DesignError, match="of kit 'sg13g2', not 'sky130'"):
        lookup.pelgrom(kits.open("sky130", tmp_path), "nmos", 0.5)


def pairs(shift_vt, shift_beta, count=20):
    """EKV curves of pairs whose second device is shifted by the given threshold and current factor."""
    vgs = np.round(np.arange(0, 361) * 0.005, 6)
    first = [synthetic.device(0.5, 1.0, 0.9, 0.0, vgs) for _ in range(count)]
    second = [synthetic.device(0.5, 1.0, 0.9, 0.0, vgs - shift_vt) for _ in range(count)]
    return (vgs, np.array([row["id"] for row in first]), np.array([row["id"] * (1 + shift_beta) for row in second]),
            np.array([row["gm"] for row in first]), np.array([row["gm"] * (1 + shift_beta) for row in second]))


@pytest.mark.parametrize("shift_vt, shift_beta", [(0.004, 0.0), (0.0, 0.02), (-0.003, 0.01)])
def test_decompose_recovers_known_shifts(shift_vt, shift_beta):
    # the second device is the shifted one, and a pair's mismatch is first minus second
    threshold, beta = pelgrom.decompose(*pairs(shift_vt, shift_beta))
    assert np.mean(threshold) == pytest.approx(-shift_vt, abs=2e-4)
    assert np.mean(beta) == pytest.approx(-shift_beta, abs=2e-3)


def test_decompose_refuses_a_dead_device():
    vgs, current_a, current_b, gm_a, gm_b = pairs(0.0, 0.0)
    current_b[3] = 0.0
    with pytest.raises(DesignError, match="not positive"):
        pelgrom.decompose(vgs, current_a, current_b, gm_a, gm_b)


def test_raw_file_read(tmp_path):
    values = np.array([[0.0, 1.0, 2.0], [0.5, 3.0, 4.0]])
    path = tmp_path / "a.raw"
    path.write_bytes(synthetic.raw_bytes(["v(v-sweep)", "i(@m.x1.mnfet[id])", "@m.x1.mnfet[gm]"], values))
    vectors = spice.read_raw(path)
    assert list(vectors) == ["v(v-sweep)", "@m.x1.mnfet[id]", "@m.x1.mnfet[gm]"]
    assert vectors["@m.x1.mnfet[gm]"].tolist() == [2.0, 4.0]


@pytest.mark.parametrize("damage", ["truncated", "complex", "no binary", "variable line", "missing"])
def test_garbled_raw_file_refused(tmp_path, damage):
    values = np.array([[0.0, 1.0], [0.5, 3.0]])
    path = tmp_path / "a.raw"
    text = synthetic.raw_bytes(["v(v-sweep)", "@m.x1.mnfet[gm]"], values, "complex" if damage == "complex" else "real")
    if damage == "truncated":
        text = text[:-4]
    elif damage == "no binary":
        text = text.replace(b"Binary:\n", b"Values:\n")
    elif damage == "variable line":
        text = text.replace(b"\t1\t@m", b"\t7\t@m")
    if damage != "missing":
        path.write_bytes(text)
    with pytest.raises(DesignError):
        spice.read_raw(path)


def test_corners_from_the_limits_file(tmp_path):
    found = kits.corners(LIMITS)
    assert [corner["name"] for corner in found] == ["tt", "ss", "ff", "sf", "fs"]
    assert found[1] == {"name": "ss", "process": "ss", "vdd": 1.62, "temp": 85.0}
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = ")
    (tmp_path / "short.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    (tmp_path / "none.toml").write_text('kind = "analog"\n')
    for name, message in (("garbled.toml", "garbled limits file"), ("short.toml", "lacks a name, process, vdd or temp"),
                          ("none.toml", "no corners"), ("absent.toml", "can't be read")):
        with pytest.raises(DesignError, match=message):
            kits.corners(tmp_path / name)
    with pytest.raises(DesignError, match="can't be read"):
        kits.open("sky130", tmp_path).corners


def test_sweep_axes_cover_the_highest_supply():
    grid = sweeps.axes(kits.kit("sky130"), kits.corners(LIMITS))
    assert grid["top"] == pytest.approx(2.0)
    assert grid["vgs"][-1] == pytest.approx(2.0) and len(grid["vgs"]) == 81
    kept = grid["swept_vds"][grid["vds_kept"]]
    assert kept[:7].tolist() == pytest.approx([0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4])
    assert kept[-1] == pytest.approx(2.0) and len(kept) == 23
    assert grid["vsb"].tolist() == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])


def test_sweep_deck_signs_for_pmos():
    kit = kits.kit("sky130")
    grid = sweeps.axes(kit, kits.corners(LIMITS))
    text = sweeps.deck(kit, {"name": "ss", "process": "ss", "vdd": 1.62, "temp": 85.0}, "pmos", grid)
    assert "dc vg 0 -2 -0.025 vd -0.05 -2 -0.05" in text
    assert "alter vb dc=1" in text and "alter vb dc=0\n" in text
    assert ".temp 85" in text and text.count(" sky130_fd_pr__pfet_01v8 l=") == len(kit.table_lengths) * len(kit.table_widths)
    assert "sky130.lib.spice ss\n" in text


def test_collect_puts_vds_outside_and_vgs_inside(tmp_path):
    # each vector holds 1000 VDS + VGS, so a swapped sweep order or a wrong kept VDS shows in the table
    kit = kits.kit("sky130")
    grid = {"length": np.array([0.15]), "width": np.array([1.0]), "vsb": np.array([0.0, 0.4]),
            "vgs": np.array([0.0, 0.5, 1.0]), "swept_vds": np.array([0.1, 0.2, 0.3, 0.4]),
            "vds_kept": np.array([True, False, True, True])}
    vds, vgs = np.meshgrid(grid["swept_vds"], grid["vgs"], indexing="ij")
    pattern = (1000 * vds + vgs).ravel()
    names = sorted({name for sums in kit.op_sums.values() for _, name in sums})
    probes = [kit.op_vector.format(instance="x0_0", model=kit.models["nmos"], name=name) for name in names]
    gds = kit.op_vector.format(instance="x0_0", model=kit.models["nmos"], name="gds")
    for k, vsb in enumerate(grid["vsb"]):
        columns = [pattern] + [pattern * (1 + vsb) if name == "id" else np.zeros_like(pattern) for name in names]
        (tmp_path / f"sweep{k}.raw").write_bytes(synthetic.raw_bytes(["v(v-sweep)", *probes], np.array(columns).T))
        zero = np.array([grid["vgs"], 7 * grid["vgs"] + k]).T
        (tmp_path / f"zero{k}.raw").write_bytes(synthetic.raw_bytes(["v(v-sweep)", gds], zero))
    table = sweeps.collect(kit, "nmos", grid, tmp_path)
    assert table["gds0"][0, 0, 1].tolist() == pytest.approx([1.0, 4.5, 8.0])
    assert table["id"].shape == (1, 1, 2, 3, 3)
    assert table["id"][0, 0, 0, :, 1].tolist() == pytest.approx([100.5, 300.5, 400.5])
    assert table["id"][0, 0, 1, 2, :].tolist() == pytest.approx([560.0, 560.7, 561.4])


def test_collect_refuses_a_missing_vector(tmp_path):
    kit = kits.kit("sky130")
    grid = {"length": np.array([0.15]), "width": np.array([1.0]), "vsb": np.array([0.0]),
            "vgs": np.array([0.0, 0.5]), "swept_vds": np.array([0.1]), "vds_kept": np.array([True])}
    gds = kit.op_vector.format(instance="x0_0", model=kit.models["nmos"], name="gds")
    (tmp_path / "zero0.raw").write_bytes(synthetic.raw_bytes(["v(v-sweep)"], np.array([[0.0], [0.5]])))
    with pytest.raises(DesignError, match="zero0.raw holds no 2 points"):
        sweeps.collect(kit, "nmos", grid, tmp_path)
    (tmp_path / "zero0.raw").write_bytes(synthetic.raw_bytes(["v(v-sweep)", gds], np.array([[0.0, 1.0], [0.5, 2.0]])))
    (tmp_path / "sweep0.raw").write_bytes(synthetic.raw_bytes(["v(v-sweep)"], np.array([[0.0], [0.5]])))
    with pytest.raises(DesignError, match="has no vector"):
        sweeps.collect(kit, "nmos", grid, tmp_path)


@pytest.mark.parametrize("sigmas", [(12.0, 5.0), (5.0, 12.0)])
def test_pelgrom_coefficient_is_the_geometric_mean(sigmas):
    # by hand: sigma times the root of the area is 12 and 10 (or 5 and 24), whose geometric mean is the coefficient
    kit = kits.kit("sg13g2")
    rows = []
    for length in kit.pelgrom_lengths:
        for width, sigma in zip((1.0 / length, 4.0 / length), sigmas):
            rows.append({"width_um": width, "length_um": length, "sigma_vt_mv": sigma, "sigma_beta_pct": sigma / 10})
    found = pelgrom.coefficients(kit, rows)
    expected = math.sqrt(sigmas[0] * 1.0 * sigmas[1] * 2.0)
    assert [row["a_vt_mv_um"] for row in found] == pytest.approx([expected] * len(kit.pelgrom_lengths))
    assert found[0]["a_beta_pct_um"] == pytest.approx(expected / 10)
    assert pelgrom.coefficients(kits.kit("sky130"), [{**row, "length_um": length} for row in rows[:2]
                                                     for length in kits.kit("sky130").pelgrom_lengths])[0]["a_beta_pct_um"] is None


def test_pelgrom_coefficient_needs_two_widths():
    kit = kits.kit("sg13g2")
    rows = [{"width_um": 2.0, "length_um": length, "sigma_vt_mv": 5.0, "sigma_beta_pct": 0.5} for length in kit.pelgrom_lengths]
    with pytest.raises(DesignError, match="1 mismatch widths at L 0.13 um"):
        pelgrom.coefficients(kit, rows)
