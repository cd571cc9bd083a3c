# Design review findings

Each finding of the plan's design review, with the test or run of this project that covers it, or the part that will cover it. A part named by its key is not built yet and stands in `signoff/pending`.

| Finding | Covered by |
|---|---|
| B1, the rejection rows under mismatch may be out of reach | Belongs to the load-window study (goorc:load_window). The first figures after extraction are in the SKY130 report, section Results. The spec rows that miss stand in `signoff/pending` with their best figure. |
| B2, CI overruns 60 minutes | One extracted reject run takes 6.7 s on one core, and the whole `.ci/run` on a clean clone took 427 s on 2 cores (SKY130 report, section Run times). The benches stride through the idle window with a tight truncation tolerance, and the sign-off passes `klu` to ngspice. |
| B3 and O2, tests run before their inputs exist | `.ci/run` builds the sizes, schematic, layout and LEF before `make test`, and fails on a test that fails and is not a listed miss. |
| B4, one model load per sweep | Belongs to the tables (goorc:tables). |
| O1, widths rounded as totals and drawn per finger | The design intent and `sizes.json` hold the finger width. `goorc size` refuses a finger width off the kit grid or under the kit minimum (`tests/test_intent.py`). The schematic's total width is fingers times finger width (`tests/test_schematic.py`), and the layout generator draws the finger width as given. |
| O3, the prediction test fails on a correct design | Belongs to the prediction test (goorc:prediction). `goorc op` already runs the balanced point at tt, and `tests/test_operating_point.py` holds its figures to a lone-device simulation and to Kirchhoff's current law. |
| O4 and L3, the xschem view is not tied to sign-off, and an empty HOME breaks the kits | The LVS schematic is xschem's netlist of the generated schematic, written with the kit's xschemrc named explicitly. A netlist with IS MISSING, another device count, another size or another net is refused (`tests/test_schematic.py`). The project's own ngspice runs read a `.spiceinit` written into their run folder with `ngbehavior=hsa` and `num_threads=1`. `.ci/run` passes with an empty HOME. |
| L1, corner rejection runs cannot see a latch | The wide-load fault names `spec:reject_template` on the extracted layout, whose small asymmetry tips a latch. The 20 mismatch samples at ss and ff are the locked rows `reject_*_mc_extremes`. The k* prediction belongs to the sizing equations (goorc:sizing). |
| L2, wildcard pending rows hide a regression | `signoff/pending` names each open row and fault under sky130 and sg13g2. |
| L4, tables without a width axis | Belongs to the tables (goorc:tables). |
| L5, an out-of-reach row cannot stand at a release | Attempt records go under `docs/attempts/` once the load-window study has three of them. |
| O5, the narrowed-reset fault may be uncatchable | The fault patches the reset switch to the kit's minimum finger width. Its outcome is in the SKY130 report. |
