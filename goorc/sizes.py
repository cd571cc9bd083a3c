import json
from pathlib import Path

from . import DesignError, diffusion, plan, sizing, topology

JUNCTION_KEYS = ("ad", "as", "pd", "ps")


def table(intent, groups, layout, predictions):
    kit = intent.kit
    geometry = diffusion.geometry(kit, groups, layout)
    return {
        "kit": kit.name,
        "cell": "correlator",
        "made_by": f"goorc size {kit.name}, from {intent.path.as_posix()}",
        "intent": intent.path.as_posix(),
        "vdd": kit.vdd,
        "ports": list(topology.PORTS),
        "bias": {"itail_ua": intent.bias["tail_current_ua"], "ibias_ua": intent.bias["reference_current_ua"],
                 "vcm_rf": intent.bias["vcm_rf"], "vcm_lo": intent.bias["vcm_lo"]},
        "choices": intent.groups,
        "groups": {name: {"model": kit.models[group.polarity], "w": group.w, "l": group.l, "nf": group.nf}
                   for name, group in groups.items()},
        "devices": [{"name": name, "group": group, "d": d, "g": g, "s": s, "b": b, **geometry[name]}
                    for name, group, d, g, s, b in topology.DEVICES],
        "prediction": predictions,
    }


def bias_deck(intent):
    bias = intent.bias
    return "\n".join([
        f"* design parameters of the {intent.kit.name} correlator, written by goorc size from {intent.path.as_posix()}",
        f".param vcm_rf = {bias['vcm_rf']:g}",
        f".param vcm_lo = {bias['vcm_lo']:g}",
        f".param ibias = {bias['reference_current_ua']:g}u",
        "",
    ])


def write(intent, groups, layout, predictions, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = table(intent, groups, layout, predictions)
    (folder / "sizes.json").write_text(json.dumps(data, indent=2) + "\n")
    (folder / "bias.spice").write_text(bias_deck(intent))
    plan.write(layout, folder)
    return folder / "sizes.json"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: the sizes file is missing; run goorc size first")
    try:
        sizes = json.loads(path.read_text())
        devices = sizes["devices"]
        for device in devices:
            group = sizes["groups"][device["group"]]
            float(group["w"]), float(group["l"]), int(group["nf"])
            for key in JUNCTION_KEYS:
                float(device[key])
        sizes["ports"], sizes["kit"]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: not a sizes file ({error!r})") from None
    return sizes


def groups_of(sizes):
    """The drawn groups of a sizes file."""
    return {name: sizing.Group(name, topology.GROUPS[name], float(group["w"]), float(group["l"]), int(group["nf"]))
            for name, group in sizes["groups"].items()}


def junction_of(sizes):
    """{device: {"ad", "as", "pd", "ps"}} of a sizes file."""
    return {device["name"]: {key: float(device[key]) for key in JUNCTION_KEYS} for device in sizes["devices"]}
