# CACE datasheet

Each kit's correlator has a CACE datasheet, `cace/correlator-sky130.yaml` and `cace/correlator-sg13g2.yaml`, so that its characterisation runs in CACE 2.13.0, the characterisation tool of the open-PDK community. The datasheet's testbenches and the decks that signoff runs are rendered from one set of jinja2 templates, so a bench is written once.

## Benches

The detect, reject and reset benches are `templates/benches/BENCH.spice.j2`, with the parts that differ between the two forms in `templates/benches/forms.j2`. `python3 -m goorc benches KIT`, or `make benches KIT=...`, renders them from the built design and the limits file.

| | Sign-off deck | CACE testbench |
|---|---|---|
| File | `benches/BENCH.spice` | `cace/KIT/BENCH.sch` |
| Form | plain ngspice deck | xschem schematic with the deck in a code block |
| Models, temperature, supply | supplied by signoff | section `CORNER_MODELS` of `cace/KIT/corners.lib` |
| Mismatch seed | supplied by signoff | `.option seed` from the condition `sample` |
| Design parameters | `build/KIT/bias.spice`, included by signoff | CACE conditions `ibias`, `vcm_rf` and `vcm_lo` |
| Stimulus | the locked `benches/stimulus.spice`, included | the same file, included |
| Block | an `xdut` line, with the cells that signoff supplies | the correlator symbol with a label on each pin, and CACE's netlist of the schematic, included |
| Figures | printed in mV and uA under the names of the limits file | written in V and A to `BENCH_N.data` in the run folder |

Both forms run the same transients with the same measurements. The rendering refuses a template whose two forms report different figures. `tests/test_benches.py` holds the committed decks, testbenches and datasheets to a fresh rendering, so a change to a template, the limits file or the design parameters has to be rendered and committed.

The testbench's code block escapes braces as `\{` and double quotes as `\\"`, which xschem turns back when it netlists the testbench. CACE's placeholders therefore stand as `CACE\{name\}` in the `.sch` file.

The model folder of each kit is on the ngspice source path set by `cace/KIT/spiceinit`, which CACE copies into each run folder. This keeps the committed files free of the machine's kit path. The same file loads the kit's OSDI models on SG13G2 and holds ngspice to one thread per run.

## Datasheet

The datasheet holds the block's pins, the design parameters as default conditions, and one parameter for each row of the limits file, under the row's name, with its limits and unit. A binding row fails CACE where it misses its limit. A stretch row carries `fail: false`, so CACE prints it and does not judge it.

| Condition | Values | Meaning |
|---|---|---|
| `corner` | tt, ss, ff, sf, fs | a corner of the limits file, its process, supply and temperature |
| `models` | nominal, mismatch | the kit's nominal models, or its mismatch models |
| `sample` | 1 to N | seed of the mismatch draw of sample N |
| `ibias`, `vcm_rf`, `vcm_lo` | from `build/KIT/bias.spice` | reference current, echo and template common modes |

A row runs at every corner of the limits file unless it names its own. A Monte Carlo row runs its sample count with the mismatch models at tt, or at its own corners, and CACE collates its samples. Sample N uses seed N, as signoff's samples do, so both tools draw the same mismatch.

The reset row adds a second result, the output at the reset edge, at least 400 mV. signoff's reset deck prints its figure only from such a detection, and the testbench always writes both values, so the datasheet holds the condition as a limit.

## Running CACE

`make cace KIT=sky130` builds the design if it is stale, runs CACE on the schematic, then on CACE's own R and C extraction of the layout. `make cace KIT=sg13g2` runs the schematic only. CACE's own extraction of the SG13G2 layout has not been tried, and signoff's extracted sign-off stands for it. Each run is `python3 -m goorc cace KIT --source schematic|rcx`, which checks the datasheet and its testbenches, runs CACE one row at a time with `JOBS` simulations side by side, and writes `report.md` and `report.json` beside CACE's run folder in `build/cace/KIT/SOURCE/`. `--rows ROW ...` runs the named rows only.

The report gives, for each result of each row, the limit, the worst value over the row's runs in the row's unit, the corner and sample where it lies, the number of runs and CACE's status. goorc cace reads the values from CACE's result files, and the status from the table of CACE's `summary.md`. A garbled datasheet, a missing testbench, a CACE error, a missing result file, an unparsed value or a summary without a row's line stops it with a message. A row that misses its limit is reported, not stopped on, since `signoff/pending` lists it.

CACE is run outside CI, whose sign-off is signoff's. CI runs only the agreement test below.

## Rows CACE does not run

| Row | Source | Reason | Fallback |
|---|---|---|---|
| area | schematic | CACE measures the area on a layout only | signoff's area row, on the drawn block in `signoff run signoff/KIT.toml` |
| every row | SG13G2 extraction | `make cace` does not run CACE's extraction of the SG13G2 layout | `signoff sim signoff/sg13g2.toml BENCH`, and `signoff run signoff/sg13g2.toml` on signoff's extraction |
| comparator_offset | both | no comparator bench, the comparator is not built (goorc:comparator) | none until the comparator exists |
| sensor_resolution | both | no sensor bench, the sensor is not built (goorc:sensor) | none until the sensor exists |

CACE keeps the area that Magic measures in m2, and converts a limit into SI units only where it knows the unit, which it does for µm² and not for um2. The datasheet therefore writes the area row's unit as µm². With um2, CACE would compare 5000 with a figure of the order of 1e-9 and pass any area, and its summary would print the area as 0.000 um2. `tests/test_benches.py` holds CACE's conversion of every limit to the SI value of the limits file's figure. goorc cace reports the area from Magic's own printout.

## Agreement with signoff

`tests/test_cace.py::test_cace_agrees_with_signoff_at_tt`, in `make test`, runs CACE at tt on the schematic, once for each bench and kit, from a copy of the datasheet narrowed to one row of each bench. It holds every figure of each bench to `signoff sim signoff/KIT.toml BENCH --schematic --corner tt` within 0.5%, or 0.001 in the figure's unit (1 uV, 1 nA), whichever is larger. CACE's result files carry six significant digits and signoff's printout five. A second test holds CACE's netlist of the schematic to `build/KIT/correlator.spice`, device by device, since the schematic's instances carry the same format for simulation and for LVS.

The figures are those of a run of the tests at commit eb95293, with pytest -s.

| Kit | Bench | Figure | CACE | signoff |
|---|---|---|---|---|
| SKY130 | detect | idd_ua | 817.803 | 817.8 |
| SKY130 | detect | aligned_mv | 1.4018 | 1.4018 |
| SKY130 | detect | offset_mv | 0.280986, 0.561227 | 0.28099, 0.56123 |
| SKY130 | detect | aligned20_mv | 0.558523 | 0.55852 |
| SKY130 | reject | template_sample_mv | 6.32893e-05 | 6.3289e-05 |
| SKY130 | reject | template_mv | 2.24576e-07 | 2.2458e-07 |
| SKY130 | reject | input_mv | 5.71088e-08 | 5.7109e-08 |
| SKY130 | reset | edge_mv | 439.311 | 439.31 |
| SKY130 | reset | after_mv | 6.82105e-07 | 6.821e-07 |
| SG13G2 | detect | idd_ua | 788.304 | 788.3 |
| SG13G2 | detect | aligned_mv | 1.68089 | 1.6809 |
| SG13G2 | detect | offset_mv | 0.347712, 0.60638 | 0.34771, 0.60638 |
| SG13G2 | detect | aligned20_mv | 0.672773 | 0.67277 |
| SG13G2 | reject | template_sample_mv | 1.04777e-05 | 1.0478e-05 |
| SG13G2 | reject | template_mv | 1.48284e-08 | 1.4828e-08 |
| SG13G2 | reject | input_mv | 2.93986e-08 | 2.9399e-08 |
| SG13G2 | reset | edge_mv | 428.843 | 428.84 |
| SG13G2 | reset | after_mv | 9.25485e-08 | 9.2549e-08 |

The residues at tt are far under a microvolt, so the floor, not the 0.5%, holds them. The Monte Carlo rows of the whole runs below test the same path on residues of tens of millivolts.

## Results

The whole runs are the `make cace` runs named in Run times. On the schematic, every row's worst value agrees with `signoff sim signoff/KIT.toml BENCH --schematic` of the same tree, over all corners and samples, to the four digits of the report and at the same corner and sample. The column of signoff's extraction is `spec/table.md` of the sign-off in the pinned `.ci/run` of commit d8053d8, which passed in 1687 s.

| Row | Result | Limit | SKY130 schematic | SKY130 CACE extraction | SKY130 signoff extraction | SG13G2 schematic |
|---|---|---|---|---|---|---|
| detect | aligned | at least 200 mV | 0.7616 mV at ss | 0.4361 mV at ss | 0.2116 mV at ss | 0.9765 mV at ss |
| offset | offset_early | at least 200 mV | 0.1328 mV at ss | -0.2283 mV at ss | -0.2908 mV at ss, early or late | 0.181 mV at ss |
| offset | offset_late | at least 200 mV | 0.3114 mV at ss | -0.05227 mV at ss | | 0.3569 mV at ss |
| reject_template | template | at most 50 mV | 6.977e-06 mV at ss | 0.3353 mV at ss | 0.362 mV at ss | 1.816e-07 mV at ss |
| reject_input | input | at most 50 mV | 7.255e-06 mV at ss | 0.3353 mV at ss | 0.362 mV at ss | 1.856e-07 mV at ss |
| reject_template_mc | template | at most 50 mV | 26.37 mV at tt sample 5 | 34.1 mV at tt sample 12 | 33.67 mV at tt sample 12 | 31.18 mV at tt sample 24 |
| reject_input_mc | input | at most 50 mV | 26.37 mV at tt sample 5 | 34.1 mV at tt sample 12 | 33.67 mV at tt sample 12 | 31.18 mV at tt sample 24 |
| reject_template_mc_extremes | template | at most 50 mV | 28.27 mV at ff sample 5 | 36.32 mV at ff sample 12 | 35.7 mV at ff sample 12 | 32.56 mV at ff sample 15 |
| reject_input_mc_extremes | input | at most 50 mV | 28.27 mV at ff sample 5 | 36.32 mV at ff sample 12 | 35.7 mV at ff sample 12 | 32.56 mV at ff sample 15 |
| reset | after | at most 20 mV | 2.881e-05 mV at fs | 0.1553 mV at ss | 0.1885 mV at ss | 0.01019 mV at sf |
| reset | edge | at least 400 mV | 438 mV at ss | 437.9 mV at ss | | 426.4 mV at ff |
| current | idd | at most 900 uA | 830.2 uA at ss | 836.8 uA at sf | 826.1 uA at sf | 818.9 uA at fs |
| area | area | at most 5000 µm², 2500 µm² on SG13G2 | not run | 2298 µm², in the rerun of this row | 2298 um2 | not run |
| detect_20mv (stretch) | aligned20 | at least 200 mV | 0.3048 mV at ss | -0.05471 mV at ss | -0.1559 mV at ss | 0.3913 mV at ss |
| reject_template_sample (stretch) | template_sample | at most 50 mV | 7.617e-05 mV at fs | 0.3833 mV at ss | 0.4019 mV at ss | 2.586e-05 mV at sf |
| comparator_offset (stretch) | offset_mv | at most 30 mV | not run | not run | not measured | not run |
| sensor_resolution (stretch) | resolution_pct | no limit | not run | not run | not measured | not run |

CACE's extraction is its own, Magic's flat R and C extraction with `extresist`, and not signoff's. It keeps 0.57 of the schematic's detection at ss and 0.87 at tt, where signoff's extraction keeps 0.28 at ss and 0.61 at tt (`doc/correlator-sky130.md`, Extraction loss). The two extractions agree on the mismatch rows within 0.7 mV, at the same sample, and on the area. The block is signed off by signoff, and CACE's extracted figures are a second view of it, not a substitute.

## Run times

| Run | Cores | Time |
|---|---|---|
| `tests/test_cace.py` and `tests/test_benches.py` at commit eb95293, in `make test` | 2, pinned | 38 s |
| `make cace KIT=sky130 JOBS=2` at commit cd41361, whole | 2, pinned | 2213 s |
| its schematic run, 180 simulations | | 362 s |
| its run on CACE's extraction, 180 simulations and the extraction | | 1849 s |
| `make cace KIT=sg13g2 JOBS=2` at commit ccd2bd6, 180 simulations on the schematic | 2, pinned | 63 s |
| `goorc cace sky130 --source rcx --rows area` at commit dc11352, the area row again after its unit was corrected | 2, pinned | 6 s |
