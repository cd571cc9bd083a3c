import argparse
import json
import sys
from pathlib import Path

from . import DesignError, antenna, kits, sizing, steps, sweeps


def tables(setting, workers=None):
    sweeps.build(setting, workers)


def plot(setting):
    from . import plots
    for path in plots.draw(setting):
        print(f"wrote {path}")


def candidate_study(setting):
    from . import study
    rows = ["| Candidate | worst detect (mV) | offset (mV) | worst residue (mV) | ratio | tau (ns) | regime at tt |", "|---" * 7 + "|"]
    for name, found in study.candidates(setting).items():
        taus = [entry["tau"] * 1e9 for entry in found["corners"].values()]
        offset = min(entry["offset"] for entry in found["corners"].values())
        regime = min(found["regimes"]["tt"]["rows"], key=lambda row: abs(row["k"] - found["k_drawn"]))["regime"]
        rows.append(f"| {name} | {found['worst_detect'] * 1e3:.1f} | {offset * 1e3:.1f} | {found['worst_residue'] * 1e3:.1f} | "
                    f"{found['ratio']:.3f} | {min(taus):.1f} to {max(taus):.1f} | {regime} |")
    (setting.build / "candidates.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def load_map(setting):
    from . import study
    study.load_map(setting)
    bound(setting)


def bound(setting):
    from . import study, window
    path = setting.build / "map.json"
    if not path.is_file():
        raise DesignError(f"{path}: no load map; run goorc load-map {setting.kit.name} first")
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
    found = study.topology_bound(window.bound(setting), points, sizing.K_MARGIN)
    rows += ["", f"the leaky integrator's bound {found['leaky']:.3f} times the largest G that every corner reaches, "
                 f"{found['gain']:.3f} with loads of {found['gain_length']} um, gives {found['without_spread']:.3f} were k* the same at every corner",
             f"bound with G and the corner spread of k*: at most {found['closed']:.3f} with loads of {found['closed_length']} um "
             f"(G {found['closed_gain']:.3f}, spread {found['spread']:.4f}), short of 4 by a factor of {found['factor']:.1f}",
             f"best ratio of the map {found['map_ratio']:.3f} with loads of {found['map_ratio_length']} um, short of 4 by a factor of "
             f"{found['map_factor']:.0f}; best worst-corner detection {found['map_detect'] * 1e3:.1f} mV with loads of "
             f"{found['map_detect_length']} um, short of 200 mV by a factor of {found['detect_factor']:.0f}"]
    (setting.build / "map.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def codes(setting):
    from . import study
    path = setting.build / "window.json"
    if not path.is_file():
        raise DesignError(f"{path}: no load-window study; run goorc window {setting.kit.name} first")
    window_study = json.loads(path.read_text())
    table = study.tail_codes(setting)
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
                    + ", ".join(f"{corner} {chosen:g}" for corner, chosen in found["chosen"].items())
                    + f" | {scaled['k']:.4f} | {scaled['worst_detect'] * 1e3:.1f} | {scaled['worst_residue'] * 1e3:.1f} | {scaled['ratio']:.3f} |")
    rows += ["", "| Corner | k* over the reference current scales " + ", ".join(f"{scale:g}" for scale in study.TAIL_SCALES)
             + " | k* over the template common-mode steps " + ", ".join(f"{step:+g}" for step in study.VCM_LO_STEPS) + " |",
             "|---" * 3 + "|"]
    for corner, entries in table.items():
        def series(key, fixed, values):
            picked = {entry[key]: entry for entry in entries if entry[{"scale": "step", "step": "scale"}[key]] == fixed}
            return ", ".join(f"{picked[value]['k_star']:.4f}" if "k_star" in picked.get(value, {}) else "refused" for value in values)
        rows.append(f"| {corner} | {series('scale', 0.0, study.TAIL_SCALES)} | {series('step', 1.0, study.VCM_LO_STEPS)} |")
    (setting.build / "codes.md").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


def signoff_attempt(setting, number):
    from . import record
    run, code = record.sign_off(setting, number)
    print(f"{run['command']}: {run['verdict']} in {run['wall_s'] / 60:.1f} min on {run['cores']} cores at {run['commit']}")
    return code


def write_record(setting, number):
    from . import record
    print(f"wrote {record.write(setting, number)}")


def render_benches(setting):
    from . import benches
    for path in benches.write(setting):
        print(f"wrote {path}")


def run_cace(setting, source, jobs, rows=None):
    from . import cace
    found = cace.run(setting.root / "cace" / f"correlator-{setting.kit.name}.yaml", setting.kit, source, jobs, only=rows)
    target = cace.write_report(found, Path(found["folder"]).parent)
    print(target.read_text(), end="")
    print(f"wrote {target}")


def plot_window(setting):
    from . import plots
    print(f"wrote {plots.draw_window(setting)}")


def antenna_check(setting):
    found = antenna.check(setting)
    print(f"antenna {setting.kit.name}: {found.tool} on {found.gds}, run in {found.folder}")
    for violation in found.violations:
        print(f"  {violation.describe()}")
    print(f"antenna {setting.kit.name}: {found.count} violation{'s' if found.count != 1 else ''}")
    return 1 if found.count else 0


def run_seconds(setting):
    from . import budget
    print("\n".join(budget.report(setting)))


# the steps that read or write one built design, which may lie outside build/KIT
BUILT_STEPS = {"size": steps.size, "schematic": steps.draw_schematic, "op": steps.operating_point, "load-check": steps.load_check,
               "window": steps.load_window, "antenna": antenna_check}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goorc", description="Sizes, draws and signs off the pulse correlator.")
    commands = parser.add_subparsers(dest="step", required=True)
    for name, text in (("size", "design intent to sizes.json and bias.spice"),
                       ("schematic", "sizes.json to the xschem schematic, symbol and LVS netlist"),
                       ("op", "the balanced operating point of the schematic at the typical corner"),
                       ("load-check", "the drawn load ratio against k* at every corner"),
                       ("window", "the load-window study of the drawn design at every corner"),
                       ("antenna", "the kit's own antenna check on the drawn layout, failing on any violation"),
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
        step = commands.add_parser(name, help=text)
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
        setting = kits.open(args.kit, build=args.build if args.step in BUILT_STEPS else None)
        if args.step == "tables":
            tables(setting, args.jobs)
        elif args.step == "cace":
            run_cace(setting, args.source, args.jobs, args.rows)
        elif args.step == "size":
            steps.size(setting, args.intent)
        elif args.step == "window":
            steps.load_window(setting, args.extracted)
        elif args.step in BUILT_STEPS:
            return BUILT_STEPS[args.step](setting) or 0
        elif args.step == "signoff-attempt":
            return signoff_attempt(setting, args.attempt)
        elif args.step == "record":
            write_record(setting, args.attempt)
        else:
            {"plot": plot, "plot-window": plot_window, "candidates": candidate_study, "load-map": load_map, "bound": bound,
             "codes": codes, "benches": render_benches, "run-seconds": run_seconds}[args.step](setting)
    except DesignError as error:
        print(f"goorc {args.step}: {error}", file=sys.stderr)
        return 1
    return 0
