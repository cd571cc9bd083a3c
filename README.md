# Goorc

Goorc sizes, draws and signs off the coherent pulse correlator of an impulse radar receiver. The correlator is a double-balanced Gilbert-cell multiplier whose PMOS load, a diode-connected pair beside a cross-connected pair, adds positive feedback, and whose own output capacitance integrates the product. The block is carried on SKY130 at 1.8 V through layout and sign-off, and on SG13G2 at 1.2 V as a schematic signed off at schematic level.

The tool is a Python package, `goorc`. It sweeps each kit's devices into gm/ID tables with their Pelgrom coefficients. It reads the design intent of a kit, writes the sizes, the bench parameters and an xschem schematic and symbol, and has xschem netlist the schematic for LVS. Magic draws the layout with the kit's device generators and writes the LEF.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds the SKY130 correlator from source and signs it off; `make KIT=sg13g2` does the same for the SG13G2 schematic |
| `make test` | builds the device tables of both kits if they are missing or stale, then runs the tests |
| `make cace KIT=sky130` | runs CACE on the kit's datasheet `cace/correlator-KIT.yaml`, on the schematic and, where the kit has a layout, on CACE's own extraction of it, and writes its report under `build/cace/` (`doc/cace.md`) |

`make KIT=sky130 build` stops before the sign-off. `make tables KIT=sg13g2` builds the gm/ID tables and Pelgrom coefficients of a kit into `build/tables/`, and `make plots KIT=...` draws their typical-corner curves into `doc/figures/`. `doc/tables.md` describes the tables and the lookup. `make views` copies a rebuilt LEF over the committed one after a layout change. From the repository's root, `python3 -m goorc size sky130` sizes the design intent from the tables and predicts its operating point at every corner (`doc/sizing.md`), `python3 -m goorc load-check sky130` holds the drawn load ratio against the predicted switching ratio, `python3 -m goorc window sky130` works out the load window with the load that follows the template, its regimes and the bound of `doc/load-window.md`, `python3 -m goorc load-map sky130` runs that study over the load lengths with k under each design's window and bounds the ratio with the regenerative gain, `python3 -m goorc codes sky130` works out how far a reference current or template common mode chosen per corner would re-centre the switching ratio, `python3 -m goorc candidates sky130` runs the same study on the candidate intents in `design/sky130/candidates/`, and `python3 -m goorc op sky130` prints the balanced operating point of the built schematic at tt, with the load's differential conductance, the output node capacitance and the switching ratio.

`make attempt KIT=sky130 ATTEMPT=1` sizes, netlists and, on SKY130, draws the recorded attempt `design/sky130/attempts/1.toml` into `build/sky130/attempts/1/` and leaves `build/sky130/` alone. `make predict KIT=sky130 ATTEMPT=1` holds the attempt's operating point and switching ratio to their prediction at every corner, `make signoff-attempt KIT=sky130 ATTEMPT=1` signs it off once that holds, and `make record KIT=sky130 ATTEMPT=1` writes its record, as `doc/load-window.md` describes under Recorded attempts. Without ATTEMPT, `make predict` takes the drawn design. The goorc steps that read one built design take `--build FOLDER`, and `goorc size` takes `--intent FILE`.

`make load-check KIT=sky130` sizes the design if it is stale and runs the load check, and `make pytest TESTS=tests/test_prediction.py` runs the named tests without building anything first. `make after-signoff` compares the figures of both sign-offs with the load-window study that `make test` wrote, and `.ci/run` runs it after both sign-offs. Both use the interpreter that `PYTHON` names, and the planted faults of the sign-off run their commands through them. Since such a fault runs the tests in a copy of the project that builds nothing for them, `make` builds the tables, sizes and schematics of both kits before it signs off either.

`make run-seconds KIT=sky130` sums the run-seconds of the kit's last sign-off from its run folders in `build/signoff/KIT/`, each run being the time from the writing of its `run.sp` to the last write of its `run.log`. It gives them by bench, by fault and in all, with the run count and the longest run. `.ci/run` prints them for both kits after the sign-offs. It also prints the wall time of each of its steps as the step ends, and lists them again before its total.

## Required tools

The machine must provide Python 3.11 or later with pip, GNU make, ngspice, xschem, Magic, netgen, KLayout, the SKY130 and SG13G2 kits under `$PDK_ROOT`, and `signoff`, the machine's sign-off command. The first time `make` or `make test` runs with an interpreter, it installs the packages that `pyproject.toml` lists (numpy, scipy, jinja2, matplotlib, PyYAML, CACE 2.13.0 and pytest) from PyPI into the interpreter that `PYTHON` names, `python3` by default. Goorc itself is not installed. Each clone runs its own code from its root, where `python3 -m goorc` finds the package in the working directory, so clones side by side share the packages but not the code. Run from another folder, `python3 -m goorc` finds no package and stops. The tests import the package of the clone that holds them, from whatever folder pytest starts.

`signoff run signoff/sky130.toml` runs DRC, LVS, extraction, the LEF check and every specification row on the extracted block. `signoff run signoff/sg13g2.toml` holds every row to the SG13G2 schematic until its layout exists. The last line of each is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The benches are written once, as jinja2 templates in `templates/benches/`. `make benches KIT=...` renders them as the plain ngspice decks in `benches/` that signoff runs and as the xschem testbenches in `cace/KIT/` that CACE runs, with the datasheet `cace/correlator-KIT.yaml`. `make cace` runs CACE outside CI, whose sign-off is signoff's. Where CACE cannot run a bench, `signoff sim signoff/KIT.toml BENCH --schematic` is the batch-ngspice fallback, which prints every figure of the bench on the schematic. `doc/cace.md` names the rows that CACE cannot run and the fallback of each.

## Layout of the repository

| Path | Contents |
|---|---|
| `goorc/` | the package: kits, device sweeps and lookup, design intent, sizes, schematic writer, command line |
| `templates/` | jinja2 templates of the xschem schematic and symbol, and of the benches (`templates/benches/`) |
| `design/sky130/` | design intent, candidate and attempt intents, Magic layout generator, committed LEF |
| `design/sg13g2/` | design intent, candidate and attempt intents |
| `benches/` | the locked stimulus and the detect, reject and reset decks that signoff runs, rendered from `templates/benches/` |
| `cace/` | the CACE datasheet of each kit, and its testbenches, corner sections and ngspice settings in `cace/KIT/`, rendered from the same templates |
| `signoff/` | the sign-off configurations of the design and of its attempts, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the block's report, the device tables' description and curves (`doc/figures/`), the records of the attempts (`doc/attempts/`) and the design review table |

## Open items

`signoff/pending` lists every specification row that is not met after extraction, every planted fault that is not caught, every part that is not built yet, and every failing case of the project's own tests. A test listed there as `goorc:test:ID` still runs, and its failure is reported without failing CI. No release is cut while the list holds a row.
