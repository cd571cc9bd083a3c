from . import DesignError, intent, plan, sizes, sizing

NODES = ("ibias", "tail", "xp", "xn", "out_p", "out_n")


def drawn(setting):
    """The predicted operating point of the sizes and layout plan in the setting's build folder at every
    corner, made afresh from the intent that they were sized from and the setting's tables."""
    table = sizes.load(setting.build / "sizes.json")
    layout = plan.load(setting.build / "plan.json")
    if "intent" not in table:
        raise DesignError(f"{setting.build}: the sizes file does not name its intent; run goorc size again")
    design = intent.read(setting.root / table["intent"], setting.kit)
    groups = sizes.groups_of(table)
    return {corner["name"]: sizing.predict(design, groups, layout, sizing.Devices(setting, corner)) for corner in setting.corners}


def compare(predicted, devices, nodes, tolerances):
    """Misses of a predicted operating point against a simulated one, one line each.

    tolerances holds the relative ones for "current", "gm", "reset_on" and "supply", and the absolute
    "node_v" in volts."""
    misses = []

    def relative(what, guess, found, key):
        if abs(guess - found) > tolerances[key] * abs(found):
            misses.append(f"{what}: predicted {guess:.4g}, simulated {found:.4g}, "
                          f"{(guess - found) / found:+.1%} against {tolerances[key]:.0%}")

    try:
        for name, guess in predicted["devices"].items():
            if guess["id"] == 0:
                continue
            found = devices[name]
            relative(f"{name} ID", guess["id"], abs(found["id"]), "current")
            relative(f"{name} gm", guess["gm"], found["gm"], "gm")
        for name in NODES:
            if abs(predicted["nodes"][name] - nodes[name]) > tolerances["node_v"]:
                misses.append(f"V({name}): predicted {predicted['nodes'][name]:.4f} V, simulated {nodes[name]:.4f} V, "
                              f"against {tolerances['node_v'] * 1e3:g} mV")
        relative("reset on-conductance", predicted["reset_on"], nodes["reset_on"], "reset_on")
        relative("supply current", predicted["supply"], nodes["idd"], "supply")
    except (KeyError, TypeError) as error:
        raise DesignError(f"the prediction or the simulation lacks {error}") from error
    return misses
