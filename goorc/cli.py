import argparse
import sys
from pathlib import Path

from . import DesignError, intent, operating, schematic, sizes, sizing, sweeps


def size(kit_name, root=".", project=None, design_path=None, build=None):
    """Size the intent at design_path (default: design/KIT/correlator.toml under root) into build (default:
    build/KIT under root) with the limits file and tables of project (default: root)."""
    from . import latching
    root = Path(root)
    project = Path(project or root)
    build = Path(build or root / "build" / kit_name)
    design = intent.read(design_path or root / "design" / kit_name / "correlator.toml", kit_name)
    limits = project / "signoff" / f"{kit_name}.limits.toml"
    groups, layout, predictions, limit = sizing.run(design, limits, project)
    problems = sizing.check(design, groups, predictions, limit)
    if problems:
        raise DesignError("the sized design is refused:\n  " + "\n  ".join(problems))

    # the predicted k* may lie further from the simulated one than the margin, so the sweep has the last word
    swept = latching.sweep(kit_name, sizes.table(design, groups, layout, predictions), sizes.bias_deck(design), limits,
                           build / "latching")
    problems = latching.refusals(swept)
    if problems:
        raise DesignError("the sized design is refused:\n  " + "\n  ".join(problems))

    written = sizes.write(design, groups, layout, predictions, build)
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


def load_check(kit_name, root=".", build=None):
    """The drawn load ratio of the sizes file against the predicted k* at every corner."""
    folder = Path(build or Path(root) / "build" / kit_name)
    table = sizes.load(folder / "sizes.json")
    groups = sizes.groups_of(table)
    for corner, found in table["prediction"].items():
        print(f"{corner}: drawn k = {sizing.drawn_k(groups, found):.4f}, k* = {found['load']['k_star']:.4f}")
    problems = sizing.check_k(groups, table["prediction"])
    if problems:
        raise DesignError("\n".join(problems))


def draw_schematic(kit_name, root=".", build=None):
    folder = Path(build or Path(root) / "build" / kit_name)
    table = sizes.load(folder / "sizes.json")
    if table["kit"] != kit_name:
        raise DesignError(f"{folder / 'sizes.json'} is of kit {table['kit']}, not {kit_name}")
    target = schematic.netlist(table, folder)
    print(f"wrote {folder / 'correlator.sch'}, {folder / 'correlator.sym'} and {target}, {len(table['devices'])} devices")


def operating_point(kit_name, root=".", build=None):
    folder = Path(build or Path(root) / "build" / kit_name)
    devices, nodes = operating.run(folder, kit_name)
    lines = [f"Balanced operating point at tt, 27 C, written by goorc op {kit_name} from the schematic.", "",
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
    (folder / "op.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def tables(kit_name, workers=None, root="."):
    sweeps.build(kit_name, root, workers)


def plot(kit_name, root="."):
    from . import plots
    for path in plots.draw(kit_name, root):
        print(f"wrote {path}")


def load_window(kit_name, root=".", build=None, extracted=False):
    from . import window
    build = Path(build or Path(root) / "build" / kit_name)
    study, _ = window.run(kit_name, root, build=build, extracted=extracted)
    text = window.lines(kit_name, study)
    (build / ("window-extracted.md" if extracted else "window.md")).write_text("\n".join(text) + "\n")
    print("\n".join(text))


def candidate_study(kit_name, root="."):
    from . import window
    rows = ["| Candidate | worst detect (mV) | offset (mV) | worst residue (mV) | ratio | tau (ns) | regime at tt |", "|---" * 7 + "|"]
    for name, study in window.candidates(kit_name, root).items():
        taus = [entry["tau"] * 1e9 for entry in study["corners"].values()]
        offset = min(entry["offset"] for entry in study["corners"].values())
        regime = min(study["regimes"]["tt"]["rows"], key=lambda row: abs(row["k"] - study["k_drawn"]))["regime"]
        rows.append(f"| {name} | {study['worst_detect'] * 1e3:.1f} | {offset * 1e3:.1f} | {study['worst_residue'] * 1e3:.1f} | "
                    f"{study['ratio']:.3f} | {min(taus):.1f} to {max(taus):.1f} | {regime} |")
    (Path(root) / "build" / kit_name / "candidates.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def load_map(kit_name, root="."):
    from . import study
    study.load_map(kit_name, root)
    bound(kit_name, root)


def bound(kit_name, root="."):
    import json

    from . import study, window
    path = Path(root) / "build" / kit_name / "map.json"
    if not path.is_file():
        raise DesignError(f"{path}: no load map; run goorc load-map {kit_name} first")
    points = json.loads(path.read_text())
    rows = ["| Load length (um) | k | highest k | k* rest spread | worst detect (mV) | worst residue (mV) | ratio | G by corner | tau (ns) |",
            "|---" * 9 + "|"]
    for length, point in points.items():
        if "refused" in point:
            rows.append(f"| {length} | refused: {point['refused']} |||||||")
            continue
        gains = ", ".join(f"{value:.2f}" for value in point["gain"].values())
        taus = [value * 1e9 for value in point["tau"].values()]
        rows.append(f"| {length} | {point['k']:.4f} | {point['k_max']:.4f} | {point['spread']:.4f} | {point['worst_detect'] * 1e3:.1f} | "
                    f"{point['worst_residue'] * 1e3:.1f} | {point['ratio']:.3f} | {gains} | {min(taus):.1f} to {max(taus):.1f} |")
    found = study.topology_bound(window.bound(kit_name, root), points, sizing.K_MARGIN)
    rows += ["", f"the leaky integrator's bound {found['leaky']:.3f} times the largest G that every corner reaches, "
                 f"{found['gain']:.3f} with loads of {found['gain_length']} um, gives {found['without_spread']:.3f} were k* the same at every corner",
             f"bound with G and the corner spread of k*: at most {found['closed']:.3f} with loads of {found['closed_length']} um "
             f"(G {found['closed_gain']:.3f}, spread {found['spread']:.4f}), short of 4 by a factor of {found['factor']:.1f}",
             f"best ratio of the map {found['map_ratio']:.3f} with loads of {found['map_ratio_length']} um, short of 4 by a factor of "
             f"{found['map_factor']:.0f}; best worst-corner detection {found['map_detect'] * 1e3:.1f} mV with loads of "
             f"{found['map_detect_length']} um, short of 200 mV by a factor of {found['detect_factor']:.0f}"]
    (Path(root) / "build" / kit_name / "map.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def codes(kit_name, root="."):
    import json

    from . import study
    path = Path(root) / "build" / kit_name / "window.json"
    if not path.is_file():
        raise DesignError(f"{path}: no load-window study; run goorc window {kit_name} first")
    window_study = json.loads(path.read_text())
    table = study.tail_codes(kit_name, root)
    rows = ["| Setting per corner | k* spread, drawn setting | least k* spread | settings by corner | highest k | "
            "worst detect (mV) | worst residue (mV) | ratio |", "|---" * 8 + "|"]
    for name, key, drawn in (("drawn at every corner", study.TAIL, 1.0), ("reference current scale", study.TAIL, 1.0),
                             ("template common-mode step (V)", study.TEMPLATE, 0.0)):
        found = study.recentred(table, key, drawn)
        if name == "drawn at every corner":
            found = found | {"chosen": {corner: drawn for corner in found["chosen"]}}
        scaled = study.rescaled(table, key, found, drawn, window_study, sizing.K_MARGIN)
        least = found["least_spread"] if name != "drawn at every corner" else found["spread"]
        rows.append(f"| {name} | {found['spread']:.4f} | {least:.4f} | "
                    + ", ".join(f"{corner} {setting:g}" for corner, setting in found["chosen"].items())
                    + f" | {scaled['k']:.4f} | {scaled['worst_detect'] * 1e3:.1f} | {scaled['worst_residue'] * 1e3:.1f} | {scaled['ratio']:.3f} |")
    rows += ["", "| Corner | k* over the reference current scales " + ", ".join(f"{scale:g}" for scale in study.TAIL_SCALES)
             + " | k* over the template common-mode steps " + ", ".join(f"{step:+g}" for step in study.VCM_LO_STEPS) + " |",
             "|---" * 3 + "|"]
    for corner, entries in table.items():
        def series(key, fixed, values):
            picked = {entry[key]: entry for entry in entries if entry[{"scale": "step", "step": "scale"}[key]] == fixed}
            return ", ".join(f"{picked[value]['k_star']:.4f}" if "k_star" in picked.get(value, {}) else "refused" for value in values)
        rows.append(f"| {corner} | {series('scale', 0.0, study.TAIL_SCALES)} | {series('step', 1.0, study.VCM_LO_STEPS)} |")
    (Path(root) / "build" / kit_name / "codes.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def signoff_attempt(kit_name, number, root="."):
    from . import record
    run, code = record.sign_off(kit_name, number, root)
    print(f"{run['command']}: {run['verdict']} in {run['wall_s'] / 60:.1f} min on {run['cores']} cores at {run['commit']}")
    return code


def write_record(kit_name, number, root="."):
    from . import record
    print(f"wrote {record.write(kit_name, number, root)}")


def render_benches(kit_name, root="."):
    from . import benches
    for path in benches.write(kit_name, root):
        print(f"wrote {path}")


def run_cace(kit_name, source, jobs, rows=None, root="."):
    from . import cace
    found = cace.run(Path(root) / "cace" / f"correlator-{kit_name}.yaml", kit_name, source, jobs, only=rows)
    target = cace.write_report(found, Path(found["folder"]).parent)
    print(target.read_text(), end="")
    print(f"wrote {target}")


def plot_window(kit_name, root="."):
    from . import plots
    print(f"wrote {plots.draw_window(kit_name, root)}")


def run_seconds(kit_name, root="."):
    from . import budget
    print("\n".join(budget.report(kit_name, root)))


# the steps that read or write one built design, which may lie outside build/KIT
BUILT_STEPS = {"size": size, "schematic": draw_schematic, "op": operating_point, "load-check": load_check, "window": load_window}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goorc", description="Sizes, draws and signs off the pulse correlator.")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, text in (("size", "design intent to sizes.json and bias.spice"),
                       ("schematic", "sizes.json to the xschem schematic, symbol and LVS netlist"),
                       ("op", "the balanced operating point of the schematic at the typical corner"),
                       ("load-check", "the drawn load ratio against k* at every corner"),
                       ("window", "the load-window study of the drawn design at every corner"),
                       ("plot-window", "g_diff against k from the load-window study, into doc/figures"),
                       ("candidates", "the load-window study of each candidate intent in design/KIT/candidates"),
                       ("load-map", "the load-window study over load lengths, k under each window's top, and the bound with G"),
                       ("bound", "the bound with G from the load map of goorc load-map"),
                       ("codes", "k* at rest over a per-corner reference current or template common mode, from the equations"),
                       ("tables", "gm/ID tables of every corner and the Pelgrom coefficients, into build/tables"),
                       ("plot", "curves of the typical-corner tables, into doc/figures"),
                       ("signoff-attempt", "the sign-off of design/KIT/attempts/N.toml, timed, with its verdict kept beside its build"),
                       ("record", "doc/attempts/KIT-N.md from an attempt's study and sign-off"),
                       ("benches", "the sign-off's bench decks, the CACE testbenches and the CACE datasheet, from templates/benches"),
                       ("cace", "CACE on the datasheet cace/correlator-KIT.yaml, with its report under build/cace/KIT"),
                       ("run-seconds", "the run-seconds of the sign-off in build/signoff/KIT, summed from its run folders")):
        step = steps.add_parser(name, help=text)
        step.add_argument("kit")
        if name == "tables":
            step.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side (default: every core)")
        if name == "cace":
            step.add_argument("--source", choices=("schematic", "rcx"), default="schematic",
                              help="the netlist that CACE simulates: the schematic's, or its own extraction of the layout")
            step.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side (default: every core)")
            step.add_argument("--rows", nargs="+", default=None, help="run these rows of the datasheet only")
        if name == "window":
            step.add_argument("--extracted", action="store_true",
                              help="predict the extracted block, with the wiring of wiring.json in the build folder on its nodes")
        if name == "size":
            step.add_argument("--intent", type=Path, default=None, help="design intent (default: design/KIT/correlator.toml)")
        if name in ("signoff-attempt", "record"):
            step.add_argument("attempt", type=int)
        if name in BUILT_STEPS:
            step.add_argument("--build", type=Path, default=None, help="folder of the built design (default: build/KIT)")
    args = parser.parse_args(argv)
    try:
        if args.step == "tables":
            tables(args.kit, args.jobs)
        elif args.step == "cace":
            run_cace(args.kit, args.source, args.jobs, args.rows)
        elif args.step == "size":
            size(args.kit, design_path=args.intent, build=args.build)
        elif args.step == "window":
            load_window(args.kit, build=args.build, extracted=args.extracted)
        elif args.step in BUILT_STEPS:
            BUILT_STEPS[args.step](args.kit, build=args.build)
        elif args.step == "signoff-attempt":
            return signoff_attempt(args.kit, args.attempt)
        elif args.step == "record":
            write_record(args.kit, args.attempt)
        else:
            {"plot": plot, "plot-window": plot_window, "candidates": candidate_study, "load-map": load_map, "bound": bound,
             "codes": codes, "benches": render_benches, "run-seconds": run_seconds}[args.step](args.kit)
    except DesignError as error:
        print(f"goorc {args.step}: {error}", file=sys.stderr)
        return 1
    return 0
