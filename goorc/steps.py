from . import DesignError, intent, latching, operating, schematic, sizes, sizing, window


def size(setting, intent_path=None):
    """Size the intent at intent_path (default: design/KIT/correlator.toml under the setting's root) into the
    setting's build folder, with its limits file and tables."""
    kit = setting.kit
    design = intent.read(intent_path or setting.root / "design" / kit.name / "correlator.toml", kit)
    groups, layout, predictions, limit = sizing.run(design, setting)
    problems = sizing.check(design, groups, predictions, limit)
    if problems:
        raise DesignError("the sized design is refused:\n  " + "\n  ".join(problems))

    # the predicted k* may lie further from the simulated one than the margin, so the sweep has the last word
    swept = latching.sweep(setting, sizes.table(design, groups, layout, predictions), sizes.bias_deck(design),
                           setting.build / "latching")
    problems = latching.refusals(swept)
    if problems:
        raise DesignError("the sized design is refused:\n  " + "\n  ".join(problems))

    written = sizes.write(design, groups, layout, predictions, setting.build)
    for name, group in groups.items():
        print(f"{name:11s} {group.nf:3d} x {group.w:g} / {group.l:g} um")
    worst = max(predictions.values(), key=lambda found: found["supply"])
    print(f"supply current at most {worst['supply'] * 1e6:.1f} uA at {worst['corner']}")
    for node, found in predictions["tt"]["capacitance"].items():
        print(f"node {node} at tt: {found['total'] * 1e15:.1f} fF, of which {found['junction'] * 1e15:.1f} fF of source and drain "
              "junction as the layout draws it, without wiring")
    print("swept k* at rest " + ", ".join(f"{entry['k_star']:.4f} at {corner}" for corner, entry in swept.items()))
    closest = latching.worst(swept)
    print(f"drawn k {swept[closest]['k']:.4f} lies {swept[closest]['k_star'] - swept[closest]['k']:.4f} under it at {closest}")
    if layout["box"]:
        print("layout plan: " + ", ".join(f"{name} {count}" for name, count in layout["folds"].items())
              + f" rows ({layout['chosen']}); core {layout['box']['width']:.2f} x {layout['box']['height']:.2f} um, "
              f"{layout['box']['area']:.0f} um2")
    print(f"wrote {written}, {written.with_name('bias.spice')} and {written.with_name('plan.json')}")


def load_check(setting):
    """The drawn load ratio of the sizes file against the predicted k* at every corner."""
    table = sizes.load(setting.build / "sizes.json")
    groups = sizes.groups_of(table)
    for corner, found in table["prediction"].items():
        print(f"{corner}: drawn k = {sizing.drawn_k(groups, found):.4f}, k* = {found['load']['k_star']:.4f}")
    problems = sizing.check_k(groups, table["prediction"])
    if problems:
        raise DesignError("\n".join(problems))


def draw_schematic(setting):
    folder = setting.build
    table = sizes.load(folder / "sizes.json")
    if table["kit"] != setting.kit.name:
        raise DesignError(f"{folder / 'sizes.json'} is of kit {table['kit']}, not {setting.kit.name}")
    target = schematic.netlist(table, setting.kit, folder)
    print(f"wrote {folder / 'correlator.sch'}, {folder / 'correlator.sym'} and {target}, {len(table['devices'])} devices")


def operating_point(setting):
    devices, nodes = operating.run(setting)
    lines = [f"Balanced operating point at tt, 27 C, written by goorc op {setting.kit.name} from the schematic.", "",
             "| Device | ID (uA) | gm (uS) | gds (uS) | gm/ID (1/V) | VGS (V) | VDS (V) | VDSAT (V) | VTH (V) | intrinsic Cgg (fF) |", "|---" * 10 + "|"]
    for name, values in devices.items():
        ratio = values["gm"] / values["id"] if abs(values["id"]) > 1e-9 else 0.0
        lines.append(f"| {name} | {values['id'] * 1e6:.4g} | {values['gm'] * 1e6:.4g} | {values['gds'] * 1e6:.4g} | {ratio:.3g} | "
                     f"{values['vgs']:.3f} | {values['vds']:.3f} | {values['vdsat']:.3f} | {values['vth']:.3f} | {values['cgg'] * 1e15:.4g} |")
    load = operating.load_figures(devices)
    lines += ["", "| Figure | Value |", "|---|---|"]
    lines += [f"| V({name}) | {nodes[name]:.4f} V |" for name in ("out_p", "out_n", "tail", "xp", "xn")]
    lines += [f"| supply current, reference included | {nodes['idd'] * 1e6:.4g} uA |",
              f"| g_out = gds of the loads and the quad at one output | {load['g_out'] * 1e6:.4g} uS |",
              f"| g_diff = gm_diode + g_out - gm_cross | {load['g_diff'] * 1e6:.4g} uS |",
              f"| g_diff from the AC admittance at {operating.PROBE_HZ / 1e6:g} MHz | {nodes['g_diff'] * 1e6:.4g} uS |",
              f"| output node capacitance from the AC admittance, without the 5 fF load | {nodes['c_node'] * 1e15:.4g} fF |",
              f"| tau = C/g_diff | {nodes['c_node'] / nodes['g_diff'] * 1e9:.3g} ns |",
              f"| k by gm, gm_cross/gm_diode | {load['k'] :.4f} |",
              f"| switching ratio k* = 1 + g_out/gm_diode | {load['k_star']:.4f} |",
              f"| reset switch on-conductance with rst high | {nodes['reset_on'] * 1e6:.4g} uS |"]
    (setting.build / "op.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def load_window(setting, extracted=False):
    study, _ = window.run(setting, extracted=extracted)
    text = window.lines(setting.kit.name, study)
    (setting.build / ("window-extracted.md" if extracted else "window.md")).write_text("\n".join(text) + "\n")
    print("\n".join(text))
