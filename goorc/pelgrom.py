import json
import math

import numpy as np

from . import DesignError, spice

PAIRS = 400
WIDTHS = (2.0, 8.0)
FIT_SEED = 1
VGS_STEP = 0.01
WEAK_FRACTION = 0.75
STRONG_GM_ID = 5.0


def deck(kit, polarity, geometries, pairs, top, seed):
    """Pairs of each geometry side by side at VDS = VDD/2, the gate swept over the supply."""
    sign = 1 if polarity == "nmos" else -1
    model, unit = kit.models[polarity], kit.length_unit
    lines = [f"* {kit.name} {model} mismatch pairs, written by goorc tables",
             f".lib {kit.path(kit.library)} {kit.mismatch_section.format(process='tt')}",
             f".option seed={seed}",
             ".temp 27",
             "vg g 0 0", f"vd d 0 {sign * kit.vdd / 2:g}"]
    for g, (width, length) in enumerate(geometries):
        for p in range(pairs):
            for side in "ab":
                lines.append(f"x{g}_{p}{side} d g 0 0 {model} l={length:g}{unit} w={width:g}{unit}")
    lines.append(".control")
    for g in range(len(geometries)):
        for p in range(pairs):
            probes = [kit.op_vector.format(instance=f"x{g}_{p}{side}", model=model, name=sums[0][1])
                      for side in "ab" for sums in (kit.op_sums["id"], kit.op_sums["gm"])]
            lines.append("save " + " ".join(probes))
    lines += ["set filetype=binary", f"dc vg 0 {sign * top:g} {sign * VGS_STEP:g}", "write pairs.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(vgs, gm_id, target, start):
    """The first VGS at or after start where the falling gm/ID curve reaches target."""
    for k in range(start + 1, len(vgs)):
        if gm_id[k] <= target < gm_id[k - 1]:
            return vgs[k - 1] + (vgs[k] - vgs[k - 1]) * (gm_id[k - 1] - target) / (gm_id[k - 1] - gm_id[k])
    raise DesignError(f"the mean gm/ID never falls to {target:.3g} /V within the sweep")


def decompose(vgs, current_a, current_b, gm_a, gm_b):
    """Threshold and current-factor mismatch of each pair from VGS at two equal drain currents.

    At a fixed drain current a pair differs in VGS by dVT - (ID/gm) dbeta/beta, so one current in weak
    inversion and one in strong inversion separate the two terms."""
    currents = np.vstack([current_a, current_b])
    if np.any(currents <= 0):
        raise DesignError("a drain current of a mismatch pair is not positive")
    logs = np.log(currents)
    gm_id = np.mean(np.vstack([gm_a, gm_b]) / currents, axis=0)
    peak = int(np.argmax(gm_id))
    if np.any(np.diff(logs[:, peak:], axis=1) <= 0):
        raise DesignError("a drain current of a mismatch pair does not rise with VGS above the gm/ID peak")

    targets = (WEAK_FRACTION * gm_id[peak], STRONG_GM_ID)
    if targets[1] >= targets[0]:
        raise DesignError(f"the gm/ID peak {gm_id[peak]:.3g} /V is too low to separate weak and strong inversion")
    shifts = []
    for target in targets:
        level = np.interp(crossing(vgs, gm_id, target, peak), vgs, logs.mean(axis=0))
        if np.any(logs[:, peak] > level) or np.any(logs[:, -1] < level):
            raise DesignError("a device of a mismatch pair does not reach the common current within the sweep")
        gate = np.array([np.interp(level, row[peak:], vgs[peak:]) for row in logs])
        half = len(current_a)
        shifts.append(gate[:half] - gate[half:])
    weak, strong = 1 / targets[0], 1 / targets[1]
    beta = (shifts[1] - shifts[0]) / (weak - strong)
    threshold = shifts[0] + weak * beta
    return threshold, beta


def measure(kit, polarity, geometries, folder, top, pairs=PAIRS, seed=FIT_SEED):
    """sigma of the threshold and current-factor mismatch of pairs at each (width, length) in um."""
    spice.run(folder, kit, deck(kit, polarity, geometries, pairs, top, seed), name="pairs.spice")
    vectors = spice.read_raw(folder / "pairs.raw")
    (folder / "pairs.raw").unlink()
    vgs = np.abs(vectors["v(v-sweep)"])
    model = kit.models[polarity]
    results = []
    for g, (width, length) in enumerate(geometries):
        columns = {}
        for quantity in ("id", "gm"):
            for side in "ab":
                names = [kit.op_vector.format(instance=f"x{g}_{p}{side}", model=model, name=kit.op_sums[quantity][0][1]).lower()
                         for p in range(pairs)]
                missing = [name for name in names if name not in vectors]
                if missing:
                    raise DesignError(f"{folder}: pairs.raw has no vector {missing[0]}")
                columns[quantity, side] = np.abs(np.array([vectors[name] for name in names]))
        threshold, beta = decompose(vgs, columns["id", "a"], columns["id", "b"], columns["gm", "a"], columns["gm", "b"])
        results.append({"width_um": width, "length_um": length, "pairs": pairs, "seed": seed,
                        "sigma_vt_mv": float(np.std(threshold, ddof=1) * 1e3),
                        "sigma_beta_pct": float(np.std(beta, ddof=1) * 1e2),
                        "mean_vt_mv": float(np.mean(threshold) * 1e3)})
    return results


def coefficients(kit, results):
    """Pelgrom coefficients at each of the kit's mismatch lengths, from pairs at two or more widths."""
    found = []
    for length in kit.pelgrom_lengths:
        rows = [row for row in results if row["length_um"] == length]
        if len(rows) < 2:
            raise DesignError(f"{len(rows)} mismatch widths at L {length:g} um, where a coefficient needs two or more")
        areas = [math.sqrt(row["width_um"] * row["length_um"]) for row in rows]

        # geometric mean of sigma times the square root of the area over the widths
        a_vt = math.exp(np.mean([math.log(row["sigma_vt_mv"] * root) for row, root in zip(rows, areas)]))
        a_beta = math.exp(np.mean([math.log(row["sigma_beta_pct"] * root) for row, root in zip(rows, areas)]))

        # the SKY130 models vary the threshold alone, so what the two currents leave there is no coefficient
        found.append({"length_um": length, "a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta if kit.beta_mismatch else None})
    return found


def write(path, kit, fits, version):
    record = {"kit": kit.name, "corner": "tt", "temperature_c": 27, "ngspice": version,
              "made_by": f"goorc tables {kit.name}", "devices": fits}
    path.write_text(json.dumps(record, indent=2) + "\n")
