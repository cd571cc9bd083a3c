import json
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import DesignError, schematic, sizes, sizing, window

# cross pair widths around the drawn one, bracketing the refusal point at about 1.01
SCALES = (0.98, 1.0, 1.02)


def g_diff_at_rest(curves, scales=SCALES):
    """g_diff at zero output for each scale, from the slope of the rest curve either side of zero."""
    slopes = []
    for scale in scales:
        if (scale, "rest") not in curves:
            raise DesignError(f"no load current sweep at rest for the cross pair scaled by {scale:g}")
        voltage, current = curves[scale, "rest"]
        j = int(np.argmin(np.abs(voltage)))
        if j == 0 or j == len(voltage) - 1 or abs(voltage[j]) > window.SWEEP_STEP_V:
            raise DesignError(f"the load current sweep for the scale {scale:g} does not pass through zero output")
        slopes.append(float((current[j + 1] - current[j - 1]) / (voltage[j + 1] - voltage[j - 1])))
    return slopes


def zero_scale(scales, slopes):
    """The cross pair scale at which g_diff reaches zero, on the line through the nearest two scales.

    g_diff falls linearly with the cross width, so a k* outside the swept scales is read on the
    extended end segment rather than left unknown."""
    if any(b >= a for a, b in zip(slopes, slopes[1:])):
        raise DesignError("g_diff at zero output does not fall as the cross pair widens: "
                          + ", ".join(f"{slope * 1e6:.1f} uS" for slope in slopes))
    found = window.crossing(scales, slopes)
    if found is not None:
        return found
    j = 0 if slopes[0] < 0 else len(scales) - 2
    return scales[j] - slopes[j] * (scales[j + 1] - scales[j]) / (slopes[j + 1] - slopes[j])


def sweep(setting, table, bias, folder, workers=None):
    """{corner: {"k", "k_star"}}, the drawn k by gm and the k* of the floating-source sweep at rest.

    The table and bias deck are written to the default build folder under folder, where window.load_curves
    reads them. The folder is emptied first, so that no raw file of an earlier run can stand in for a missing one."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    built = setting.under(folder)
    build = built.build
    build.mkdir(parents=True)
    (build / "sizes.json").write_text(json.dumps(table, indent=2) + "\n")
    (build / "bias.spice").write_text(bias)
    schematic.netlist(table, setting.kit, build)

    corners = setting.corners
    missing = [corner["name"] for corner in corners if corner["name"] not in table["prediction"]]
    if missing:
        raise DesignError(f"no predicted operating point at {', '.join(missing)}")
    with ThreadPoolExecutor(max_workers=workers or min(len(corners), len(os.sched_getaffinity(0)))) as pool:
        results = list(pool.map(lambda corner: window.load_curves(built, corner, SCALES, build / corner["name"],
                                                                  states={"rest": 0.0}),
                                corners))

    groups = sizes.groups_of(table)
    found = {}
    for corner, curves in zip(corners, results):
        name = corner["name"]
        k = sizing.drawn_k(groups, table["prediction"][name])
        found[name] = {"k": k, "k_star": zero_scale(SCALES, g_diff_at_rest(curves)) * k}
    return found


def refusals(found):
    """The corners whose drawn k is not sizing.K_MARGIN under the swept k*."""
    problems = []
    for corner, entry in found.items():
        if entry["k"] > entry["k_star"] - sizing.K_MARGIN:
            problems.append(f"drawn k = {entry['k']:.4f} at {corner} is not {sizing.K_MARGIN:g} under the swept "
                            f"k* = {entry['k_star']:.4f} at rest")
    return problems


def worst(found):
    """The corner with the least room between the drawn k and the swept k*."""
    return min(found, key=lambda corner: found[corner]["k_star"] - found[corner]["k"])
