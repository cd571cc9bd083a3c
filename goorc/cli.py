import argparse
import sys
from pathlib import Path

from . import DesignError, intent, operating, schematic, sizes, sweeps


def size(kit_name, root="."):
    root = Path(root)
    design = intent.read(root / "design" / kit_name / "correlator.toml", kit_name)
    written = sizes.write(design, root / "build" / kit_name)
    print(f"wrote {written} and {written.with_name('bias.spice')}")


def draw_schematic(kit_name, root="."):
    folder = Path(root) / "build" / kit_name
    table = sizes.load(folder / "sizes.json")
    if table["kit"] != kit_name:
        raise DesignError(f"{folder / 'sizes.json'} is of kit {table['kit']}, not {kit_name}")
    target = schematic.netlist(table, folder)
    print(f"wrote {folder / 'correlator.sch'}, {folder / 'correlator.sym'} and {target}, {len(table['devices'])} devices")


def operating_point(kit_name, root="."):
    folder = Path(root) / "build" / kit_name
    devices, nodes = operating.run(folder, kit_name)
    lines = [f"Balanced operating point at tt, 27 C, written by goorc op {kit_name} from the schematic.", "",
             "| Device | ID (uA) | gm (uS) | gds (uS) | gm/ID (1/V) | VGS (V) | VDS (V) | VTH (V) | intrinsic Cgg (fF) |", "|---" * 9 + "|"]
    for name, values in devices.items():
        ratio = values["gm"] / values["id"] if abs(values["id"]) > 1e-9 else 0.0
        lines.append(f"| {name} | {values['id'] * 1e6:.4g} | {values['gm'] * 1e6:.4g} | {values['gds'] * 1e6:.4g} | {ratio:.3g} | "
                     f"{values['vgs']:.3f} | {values['vds']:.3f} | {values['vth']:.3f} | {values['cgg'] * 1e15:.4g} |")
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
              f"| switching ratio k* = 1 + g_out/gm_diode | {load['k_star']:.4f} |"]
    (folder / "op.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def tables(kit_name, workers=None, root="."):
    sweeps.build(kit_name, root, workers)


def plot(kit_name, root="."):
    from . import plots
    for path in plots.draw(kit_name, root):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goorc", description="Sizes, draws and signs off the pulse correlator.")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, text in (("size", "design intent to sizes.json and bias.spice"),
                       ("schematic", "sizes.json to the xschem schematic, symbol and LVS netlist"),
                       ("op", "the balanced operating point of the schematic at the typical corner"),
                       ("tables", "gm/ID tables of every corner and the Pelgrom coefficients, into build/tables"),
                       ("plot", "curves of the typical-corner tables, into doc/figures")):
        step = steps.add_parser(name, help=text)
        step.add_argument("kit")
        if name == "tables":
            step.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side (default: every core)")
    args = parser.parse_args(argv)
    try:
        if args.step == "tables":
            tables(args.kit, args.jobs)
        else:
            {"size": size, "schematic": draw_schematic, "op": operating_point, "plot": plot}[args.step](args.kit)
    except DesignError as error:
        print(f"goorc {args.step}: {error}", file=sys.stderr)
        return 1
    return 0
