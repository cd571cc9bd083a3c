import math

import numpy as np
from matplotlib.figure import Figure

from . import lookup

WIDTH_UM = 2.0
SHOWN_CURRENT = 1e-9


def draw(setting):
    """PNG curves of each device at the typical corner, one line per table length."""
    kit = setting.kit
    root = setting.root
    folder = root / "doc" / "figures"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device in ("nmos", "pmos"):
        table = lookup.Table.open(setting, "tt", device)
        vds = kit.vdd / 2
        figure = Figure(figsize=(10, 8), dpi=100)
        panels = figure.subplots(2, 2)
        for length in table.axes["length"]:
            curves = table.curves(length, WIDTH_UM, vds, 0.0)
            vgs = table.axes["vgs"]
            gm_id = curves["gm"] / curves["id"]
            peak = int(np.argmax(gm_id))

            # the falling side of gm/ID, above a current that a design would use
            falling = (np.arange(len(vgs)) >= peak) & (curves["id"] >= SHOWN_CURRENT)
            label = f"L = {length:g} um"
            panels[0, 0].plot(vgs[1:], gm_id[1:], label=label)
            panels[0, 1].semilogy(gm_id[falling], curves["id"][falling], label=label)
            panels[1, 0].semilogy(gm_id[falling], curves["gm"][falling] / (2 * math.pi * curves["cgg"][falling]), label=label)
            panels[1, 1].semilogy(gm_id[falling], curves["gm"][falling] / curves["gds"][falling], label=label)

        for panel, (xlabel, ylabel) in zip(panels.flat, (("|VGS| (V)", "gm/ID (1/V)"), ("gm/ID (1/V)", "ID/W (A/um)"),
                                                         ("gm/ID (1/V)", "fT (Hz)"), ("gm/ID (1/V)", "gm/gds"))):
            panel.set_xlabel(xlabel)
            panel.set_ylabel(ylabel)
            panel.grid(True, which="both", alpha=0.3)
        panels[0, 0].legend(fontsize=8)
        figure.suptitle(f"{kit.models[device]} at tt, 27 C, W = {WIDTH_UM:g} um per finger, "
                        f"|VDS| = {vds:g} V, VSB = 0 V")
        source = table.path.relative_to(root)
        figure.text(0.01, 0.005, f"made by goorc plot {kit.name} from {source.as_posix()}, ngspice {table.meta.get('ngspice', '?')}",
                    fontsize=8)
        figure.tight_layout(rect=(0, 0.02, 1, 0.97))
        path = folder / f"{kit.name}-{device}.png"
        figure.savefig(path, metadata={"Software": None})
        written.append(path)
    return written


def draw_window(setting):
    """g_diff at rest and at the template's peak against k at every corner, from window.json in the setting's build folder."""
    import json

    root, kit_name = setting.root, setting.kit.name
    source = setting.build / "window.json"
    if not source.is_file():
        raise lookup.DesignError(f"{source}: no load-window study; run goorc window {kit_name} first")
    study = json.loads(source.read_text())
    figure = Figure(figsize=(10, 5), dpi=100)
    panels = figure.subplots(1, 2)
    for corner, entry in study["regimes"].items():
        k = [row["k"] for row in entry["rows"]]
        for panel, key in zip(panels, ("g_diff_rest", "g_diff_peak")):
            line, = panel.plot(k, [row[key] * 1e6 for row in entry["rows"]], marker=".", label=corner)
            star = entry["k_star"] if key == "g_diff_rest" else entry["k_star_peak"]
            if star:
                panel.axvline(star, color=line.get_color(), linestyle=":", alpha=0.6)
    for panel, title in zip(panels, ("template at rest", "template at its peak")):
        panel.axhline(0.0, color="black", linewidth=0.8)
        panel.axvline(study["k_drawn"], color="black", linestyle="--", linewidth=0.8)
        panel.set_xlabel("k, cross pair gm over diode pair gm")
        panel.set_ylabel("g_diff at zero differential output (uS)")
        panel.set_title(title)
        panel.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8)
    figure.suptitle(f"{kit_name} load: g_diff against k at every corner, k* dotted, drawn k dashed")
    figure.text(0.01, 0.005, f"made by goorc plot-window {kit_name} from {source.relative_to(root).as_posix()}", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    folder = root / "doc" / "figures"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kit_name}-window.png"
    figure.savefig(path, metadata={"Software": None})
    return path
