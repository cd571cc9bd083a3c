# SKY130 correlator

The correlator multiplies the amplified echo by the template pulse and integrates the product on its own output capacitance. A differential NMOS pair takes the echo, an NMOS quad steers its current by the template, and a PMOS load of a diode pair beside a cross-coupled pair turns the steered current into a differential voltage. One NMOS switch shorts the outputs while `rst` is high. The block runs from 1.8 V with sky130_fd_pr__nfet_01v8 and pfet_01v8 devices.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | echo, at vcm_rf = 1.0 V |
| lo_p, lo_n | input | template, at vcm_lo = 1.2 V |
| rst | input | reset, active high |
| ibias | input | reference current, 25 uA into the block |
| out_p, out_n | output | correlation result, out_p rises on positive correlation |

## Devices

The design intent is `design/sky130/correlator.toml`. It holds a designer's choices, gm/ID and length per group, the load ratio k, the reset switch's on-conductance and the bias. `goorc size sky130` turns them into the sizes below with the device tables, as `doc/sizing.md` describes with a hand calculation of each group.

| Group | Devices | Finger width (um) | Length (um) | Fingers | Total width (um) |
|---|---|---|---|---|---|
| bias diode | MB | 10.045 | 0.5 | 1 | 10.045 |
| tail | MT | 10.045 | 0.5 | 35 | 351.575 |
| input pair | MIP, MIN | 9.54 | 0.15 | 10 | 95.4 |
| quad | MQ1 to MQ4 | 9.505 | 0.25 | 4 | 38.02 |
| diode load | MLDP, MLDN | 14.075 | 0.5 | 18 | 253.35 |
| cross load | MLXP, MLXN | 14.78 | 0.5 | 18 | 266.04 |
| reset switch | MR | 1.905 | 0.15 | 1 | 1.905 |

## Sizing

`doc/sizing.md` gives the equations, the checks and the predicted operating point at every corner against ngspice's. In brief, at the balanced point at tt the tail carries 792 uA at VDS = 0.230 V, 0.105 V above 2/(gm/ID), so the mirror and not the input common mode sets the current. Each input device has gm = 6.35 mS. The load has k = 1.048 by gm against k* = 1.0728, g_diff = 67.3 uS and a node capacitance of 1508 fF with the 63 fF of source and drain junction that the layout draws, so tau = 22.4 ns at tt, from 11.0 ns at ss to 37.4 ns at ff. The reset switch has 696 uS with rst high.

## Layout

`design/sky130/layout.tcl` draws the block with Magic's device generators from `build/sky130/sizes.json`. From the bottom, the rows hold the bias mirror, the input pair, the quad, the reset switch, and the load in one n-well. Each matched pair is interdigitated with dummies at the row ends, and every source column lies between one finger of each device that it feeds, so that the source wiring cannot tilt the split of the current. An earlier placement with two quad fingers on one source column gave 7 to 43 mV of template-alone residue after extraction with no mismatch at all. Matched nets alternate their tracks row by row. Substrate taps to vss and n-well taps to vdd run along every row. Every port is labelled on a metal 3 channel that reaches the edge. The block is 17.7 um by 121.97 um, 2159 um². `design/sky130/lef.tcl` writes the LEF from the GDS.

## Results

The table is `spec/table.md` of the sign-off in the `.ci/run` named in Run times. Every row is simulated on Magic's extraction with R and C.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| aligned 50 mVpp input, differential output at the sampling instant | at least 200 | 8.0466 | mV | ss | 8.0466 | 33.051 | missed |
| 50 mVpp input 2 ns early or late, differential output at the sampling instant | at least 200 | 0.90661 | mV | ss | 0.90661 | 10.538 | missed |
| template alone, residue 100 ns after reset release | at most 50 | 4.0773 | mV | ff | 1.5254 | 4.0773 | met |
| input alone, residue 100 ns after reset release | at most 50 | 3.973 | mV | ff | 1.5243 | 3.973 | met |
| template alone under mismatch, residue after 100 ns | at most 50 | 215.45 | mV | tt sample 14 | 4.081 | 215.45 | missed |
| input alone under mismatch, residue after 100 ns | at most 50 | 215.46 | mV | tt sample 14 | 4.125 | 215.46 | missed |
| template alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 236.09 | mV | ff sample 14 | 2.0363 | 236.09 | missed |
| input alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 236.09 | mV | ff sample 14 | 2.0365 | 236.09 | missed |
| residue 20 ns after the reset edge, from a strong detection | at most 20 | 0.21088 | mV | ss | 0.045434 | 0.21088 | met |
| supply current while on, bias reference included | at most 900 | 825.96 | uA | sf | 797.07 | 825.96 | met |
| core bounding box | at most 5000 | 2158.7 | um2 | the bounding box of correlator | 2158.7 | 2158.7 | met |
| aligned 20 mVpp input, differential output at the sampling instant | at least 200 | 2.1874 | mV | ss | 2.1874 | 12.305 | missed (stretch) |
| template alone, residue at the sampling instant | at most 50 | 1.9049 | mV | ff | 1.7356 | 1.9049 | met (stretch) |
| dynamic latched comparator input offset | at most 30 |  | mV |  |  |  | not measured (stretch) |
| process sensor corner resolution, NMOS-to-PMOS speed ratio per code step | no limit |  | % |  |  |  | not measured (stretch) |

DRC (KLayout's deck and Magic's full rules), LVS, extraction, the LEF check and the committed LEF pass in the same run. Antenna rules were not checked. signoff's DRC leaves them aside and says so, and `goorc:antenna` stands in `signoff/pending` until the project runs each kit's own antenna check on its layout. The detection and offset rows miss by a factor of 25 at ss, and the four mismatch rows miss by a factor of 4 to 5. They stand in `signoff/pending` with these figures.

The supply current of the detect bench lies within 0.7% of the predicted one at every corner, 812.6, 818.6, 800.2, 826.0 and 797.1 uA at tt, ss, ff, sf and fs against 816.8, 822.7, 804.6, 830.3 and 802.3 uA predicted.

Against the first design, whose tail ran in triode at 701 uA, this one detects less at every corner, 18.0 mV at tt against 54.2 mV and 8.0 mV at ss against 23.5 mV. Its tail now saturates, which takes about 0.12 V from the stack, and its loads are wider to keep the quad out of triode at ss, which raises the node capacitance from 875 fF to 1445 fF. Without mismatch the rejection residue is under 4.1 mV at every corner, so k = 1.048 sits below k* everywhere. With mismatch it reaches 236 mV. The offset row keeps 0.25 to 0.28 of the aligned detection at tt (4.6 and 5.0 mV against 18.0 mV), about the quarter of a linear multiplier.

### Planted faults

| Fault | Patch | Caught by | Figure in the same run |
|---|---|---|---|
| wide cross-coupled load drawn with 24 fingers against 18, k about 1.40 | `tests/faults/wide_load.patch` | spec:reject_template | 801 to 858 mV over the corners |
| the same wide load | `tests/faults/wide_load.patch` | `goorc load-check sky130` | drawn k of about 1.40 against k* of 1.06 to 1.10 |
| gm/ID curves read at the next longer table length | `tests/faults/wrong_length.patch` | `tests/test_prediction.py` | fails at all five corners |
| reset switch at 0.42 um with one finger | `tests/faults/narrow_reset.patch` | spec:reset | 95 mV at fs and one other corner over 20 mV |
| reset switch with its gate on vss | `tests/faults/dead_reset.patch` | spec:reset | 68 to 131 mV over the corners |
| tail source opened in the layout | `tests/faults/open_tail_source.patch` | lvs | source nets of MT unmatched |

## Sizing study

Before this design, a study at schematic level tried five directions, with the three benches at the five corners and 10 mismatch samples at tt each. The runs were made with a study script that is not kept in the repository, so its figures are not reproduced by any command here.

| Direction | Outcome |
|---|---|
| template common mode low enough that the quad is nearly off at rest | detection under 8 mV and of the wrong sign, rest current moving 15-fold over the corners |
| k just under k* with loads of 1 um | detection 6 to 19 mV, residue up to 289 mV |
| large quad of 0.6 um with low gm/ID | residue unchanged, detection a quarter lower at tt |
| k between the resting and the switching k*, so that only the template regenerates | 91 mV at ss but 4 mV at ff, as the window moves with the corner |
| a short strong-inversion diode pair against a long weak-inversion cross pair | no latched state at tt, and a latch at ss without mismatch |

Over a grid of load length, quad length and k, the worst-corner detection stayed under a tenth of three times the residue spread, where the rows need four times. The first design took the largest worst-corner detection of the points tried. `doc/load-window.md` takes this question up with the tables and the Pelgrom coefficients of the kit.

## Run times

The bench runs are `ngspice -b run.sp` in the tt folders of a whole sign-off run of the same design, three side by side, each pinned to its own core, library loading included.

| Run | Time |
|---|---|
| one extracted reject run at tt, both transients | 9.6 s |
| one extracted detect run at tt, four transients | 16.9 s |
| one extracted reset run at tt | 5.4 s |
| whole `.ci/run` of both kits on a clean clone of commit b624da1 with an empty HOME, pinned to 2 cores | 1358 s, of which this sign-off's layout checks and spec rows took 400 s and its faults 192 s |

The benches use a tight truncation tolerance (trtol = 0.02) with a 200 ps largest step. In a comparison on the extracted block at tt, made before the last placement change with six runs side by side, this matched fixed 5 ps steps within 0.4% on every figure and took a reject run from 148 s to 8 s. ngspice's KLU solver, set in the sign-off configuration, was three times faster than its default solver on the extracted netlist, which holds about 6600 resistors, most of them on vdd and vss.
