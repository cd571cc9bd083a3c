# Goorc

Goorc sizes, draws and signs off the coherent pulse correlator of an impulse radar receiver. The correlator is a double-balanced Gilbert-cell multiplier whose PMOS load, a diode-connected pair beside a cross-connected pair, adds positive feedback, and whose own output capacitance integrates the product. The block is carried through layout and sign-off after extraction on SKY130 at 1.8 V and on SG13G2 at 1.2 V.

The tool is a Python package, `goorc`. It sweeps each kit's devices into gm/ID tables with their Pelgrom coefficients. It reads the design intent of a kit, writes the sizes, the layout plan, the bench parameters and an xschem schematic and symbol, and has xschem netlist the schematic for LVS. Magic draws the SKY130 layout plan with the kit's device generators, KLayout draws the SG13G2 one with the kit's SG13_dev PCells, and Magic writes the LEF of each.

## Commands

On a fresh machine, from the repository's root, `make test` and `make` each work by themselves. Every command builds what it reads if it is missing or stale. KIT is `sky130` by default and may be `sg13g2`.

| Command | What it does | What it writes |
|---|---|---|
| `make test` | builds the device tables of both kits, their sizes, schematics and layouts, then runs the tests | `build/tables/`, `build/KIT/`, `build/pytest.xml` |
| `make KIT=...` | builds the kit's correlator from source and signs off its layout after extraction | `build/KIT/`, `build/signoff/KIT/` |
| `make build KIT=...` | sizes the design intent, plans its layout, writes the schematic and draws the layout and its LEF, without signing off | `build/KIT/sizes.json`, `plan.json`, `bias.spice`, `correlator.sch`, `.sym`, `.spice`, `.gds`, `.lef`, `wiring.json` |
| `make tables KIT=...` | sweeps the kit's devices into gm/ID tables, junction figures and Pelgrom coefficients (`doc/tables.md`) | `build/tables/KIT/` |
| `make plots KIT=...` | draws the typical-corner curves of the tables | `doc/figures/` |
| `make views KIT=...` | copies a rebuilt LEF over the committed one after a layout change | `design/KIT/correlator.lef` |
| `make benches KIT=...` | renders the bench templates as the decks that signoff runs and the CACE testbenches and datasheet | `benches/`, `cace/KIT/`, `cace/correlator-KIT.yaml` |
| `make cace KIT=...` | runs CACE on the schematic and, where the kit has a layout, on CACE's own extraction of it (`doc/cace.md`) | `build/cace/KIT/` |
| `make after-signoff` | holds each kit's extracted detection at every corner within 15% of its schematic's, from the sign-offs and the figures that `make test` wrote | nothing |
| `make run-seconds KIT=...` | sums the run-seconds of the kit's last sign-off from its run folders, by bench, by fault and in all | nothing |
| `make antenna KIT=...` | runs the kit's own antenna check on the drawn layout, which signoff's DRC leaves aside, prints each violation and fails on any (Antenna check) | `build/KIT/antenna/` |
| `make load-check KIT=...` | holds the drawn load ratio against the predicted switching ratio at every corner | nothing |
| `make pytest TESTS=...` | runs the named tests without building anything first | nothing |

The recorded attempts `design/KIT/attempts/N.toml` are built in folders of their own and leave `build/KIT/` alone (`doc/load-window.md`, Recorded attempts).

| Command | What it does | What it writes |
|---|---|---|
| `make attempt KIT=... ATTEMPT=N` | sizes, plans, netlists and draws attempt N | `build/KIT/attempts/N/` |
| `make predict KIT=... ATTEMPT=N` | holds the attempt's operating point and switching ratio to their prediction at every corner; without ATTEMPT, the drawn design's | `predicted` and `window.json` in the build folder |
| `make signoff-attempt KIT=... ATTEMPT=N` | signs off the attempt once its prediction holds, with its time, cores and verdict | `build/signoff/KIT-attempt-N/`, `signoff-run.json` in the build folder |
| `make record KIT=... ATTEMPT=N` | writes the attempt's record from its study and sign-off | `doc/attempts/KIT-N.md` |

The goorc steps run as `python3 -m goorc STEP KIT` from the repository's root. The steps that read one built design take `--build FOLDER`, and `size` takes `--intent FILE`.

| Step | What it does | What it writes |
|---|---|---|
| `size` | sizes the design intent from the tables, plans its layout and predicts its operating point at every corner (`doc/sizing.md`) | `sizes.json`, `plan.json`, `bias.spice` |
| `schematic` | writes the xschem schematic and symbol and has xschem netlist them for LVS | `correlator.sch`, `.sym`, `.spice` |
| `op` | the balanced operating point of the built schematic at tt, with the load's differential conductance, node capacitance and switching ratio | `op.md` |
| `load-check` | the drawn load ratio against k* at every corner | nothing |
| `antenna` | the kit's own antenna check on the drawn layout, with the count of violations, failing on any | `antenna/` beside the GDS |
| `window` | the load window with the load that follows the template, its regimes and bound (`doc/load-window.md`); `--extracted` adds the wiring of `wiring.json` | `window.json`, `window.md` |
| `plot-window` | g_diff against k from the load-window study | `doc/figures/` |
| `load-map` | the load-window study over the load lengths, and the bound with the regenerative gain | `build/KIT/map.json`, `map.md` |
| `bound` | the bound with G from the load map | `build/KIT/map.md` |
| `codes` | how far a reference current or template common mode chosen per corner would re-centre k* | `build/KIT/codes.md` |
| `candidates` | the load-window study of each candidate intent in `design/KIT/candidates/` | `build/KIT/candidates.md` |
| `run-seconds` | the run-seconds of the kit's last sign-off | nothing |

Each command uses the interpreter that `PYTHON` names, and the planted faults of the sign-off run their commands through it. Since such a fault runs the tests in a copy of the project that builds nothing for them, `make` builds the tables, sizes and schematics of both kits before it signs off either. `.ci/run` runs the whole flow of both kits, prints the wall time of each step and the run-seconds of both sign-offs, each run timed from the writing of its `run.sp` to the last write of its `run.log`.

## Required tools

The machine must provide Python 3.11 or later with pip, GNU make, ngspice, xschem, Magic, netgen, KLayout, the SKY130 and SG13G2 kits under `$PDK_ROOT`, and `signoff`, the machine's sign-off command. The first time `make` or `make test` runs with an interpreter, it installs the packages that `pyproject.toml` lists (numpy, scipy, jinja2, matplotlib, PyYAML, CACE 2.13.0 and pytest) from PyPI into the interpreter that `PYTHON` names, `python3` by default. Goorc itself is not installed. Each clone runs its own code from its root, where `python3 -m goorc` finds the package in the working directory, so clones side by side share the packages but not the code. Run from another folder, `python3 -m goorc` finds no package and stops. The tests import the package of the clone that holds them, from whatever folder pytest starts. The SG13G2 layout generator runs in KLayout's own Python, `klayout -zz -r design/sg13g2/layout.py`, with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout` folder, where KLayout finds the kit's SG13_dev PCell library.

`signoff run signoff/KIT.toml` runs DRC, LVS, extraction with resistance and capacitance, the LEF check and every specification row on the extracted block. The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The benches are written once, as jinja2 templates in `templates/benches/`. `make benches KIT=...` renders them as the plain ngspice decks in `benches/` that signoff runs and as the xschem testbenches in `cace/KIT/` that CACE runs, with the datasheet `cace/correlator-KIT.yaml`. `make cace` runs CACE outside CI, whose sign-off is signoff's. Where CACE cannot run a bench, `signoff sim signoff/KIT.toml BENCH --schematic` is the batch-ngspice fallback, which prints every figure of the bench on the schematic. `doc/cace.md` names the rows that CACE cannot run and the fallback of each.

## Antenna check

Signoff's DRC leaves the antenna rules aside, so `make antenna KIT=...` runs the kit's own antenna check on `build/KIT/correlator.gds`, whose top cell is `correlator`, in `build/KIT/antenna/`. It prints each violation and their count. It fails on any violation, and also when the tool is missing or fails, when the layout holds no gate to check, when the report is missing or when a line or section of it can't be read.

| Kit | Tool | One violation | Report |
|---|---|---|---|
| SKY130 | Magic's `antennacheck` after extraction, with the ratios of the kit's technology file | one gate net on one plane, with its ratio, its net and one rectangle of its gate | `magic.err`, `magic.log`, `nets.log` |
| SG13G2 | the kit's KLayout deck `antenna.drc` in deep mode on one thread | one shape in one rule, so that a net over the Metal1 limit counts once for each cumulative step up to TopMetal2 | `antenna.lyrdb`, `antenna.log` |

Magic reports violations only in its debug mode and names no net. A second short Magic run looks up the net under the antenna rectangle of each violation.

## Layout of the repository

| Path | Contents |
|---|---|
| `goorc/` | the package: kits, device sweeps and lookup, design intent, sizing, layout plan, schematic writer, studies, command line |
| `templates/` | jinja2 templates of the xschem schematic and symbol, and of the benches (`templates/benches/`) |
| `design/sky130/` | design intent, candidate and attempt intents, Magic layout generator, committed LEF |
| `design/sg13g2/` | design intent, candidate and attempt intents, KLayout layout generator, committed LEF |
| `design/lef.tcl` | the Magic script that writes the LEF of either kit from its GDS |
| `benches/` | the locked stimulus and the detect, reject and reset decks that signoff runs, rendered from `templates/benches/` |
| `cace/` | the CACE datasheet of each kit, and its testbenches, corner sections and ngspice settings in `cace/KIT/`, rendered from the same templates |
| `signoff/` | the sign-off configurations of the design and of its attempts, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the block's report, the device tables' description and curves (`doc/figures/`), the records of the attempts (`doc/attempts/`) and the design review table |

## Open items

`signoff/pending` lists every specification row that is not met after extraction, every planted fault that is not caught, every part that is not built yet, and every failing case of the project's own tests. A test listed there as `goorc:test:ID` still runs, and its failure is reported without failing CI. No release is cut while the list holds a row.
