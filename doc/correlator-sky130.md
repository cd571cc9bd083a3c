# SKY130 correlator

The correlator multiplies the amplified echo by the template pulse and integrates the product on its own output capacitance. A differential NMOS pair takes the echo, an NMOS quad steers its current by the template, and a PMOS load of a diode pair beside a cross-coupled pair turns the steered current into a differential voltage. One NMOS switch shorts the outputs while `rst` is high. The block runs from 1.8 V with sky130_fd_pr__nfet_01v8 and pfet_01v8 devices.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | echo, at vcm_rf = 1.0 V |
| lo_p, lo_n | input | template, at vcm_lo = 1.22 V |
| rst | input | reset, active high |
| ibias | input | reference current, 25 uA into the block |
| out_p, out_n | output | correlation result, out_p rises on positive correlation |

## Devices

The design intent is `design/sky130/correlator.toml`, the third of the recorded attempts (`doc/load-window.md`, Recorded attempts), which meets the most binding rows. It holds a designer's choices, gm/ID and length per group, the load ratio k, the reset switch's on-conductance and the bias. `goorc size sky130` turns them into the sizes below with the device tables, as `doc/sizing.md` describes with a hand calculation of each group.

| Group | Devices | Finger width (um) | Length (um) | Fingers | Total width (um) |
|---|---|---|---|---|---|
| bias diode | MB | 10.045 | 0.5 | 1 | 10.045 |
| tail | MT | 10.045 | 0.5 | 35 | 351.575 |
| input pair | MIP, MIN | 9.485 | 0.15 | 10 | 94.85 |
| quad | MQ1 to MQ4 | 6.77 | 0.32 | 4 | 27.08 |
| diode load | MLDP, MLDN | 13.87 | 0.5 | 20 | 277.4 |
| cross load | MLXP, MLXN | 13.385 | 0.5 | 18 | 240.93 |
| reset switch | MR | 1.91 | 0.15 | 1 | 1.91 |

## Sizing

`doc/sizing.md` gives the equations and the checks. In brief, at the balanced point at tt the tail carries 792 uA at VDS = 0.230 V, so the mirror and not the input common mode sets the current. Each input device has gm = 6.35 mS. The quad runs at 13 /V and 0.32 um, the longest that keeps its fT and its full switching at ss, which lowers the offset current. The load has k = 0.870 by gm against k* = 1.057, so g_diff = 557 uS on a node capacitance of 1486 fF with the 59 fF of source and drain junction that the layout draws, and tau is 2.5 to 2.8 ns over the corners. The load forgets an output within a few nanoseconds, which holds the mismatch residue under its limit and leaves little of the echo's charge at the sampling instant. The reset switch has 698 uS with rst high. The figures are the sizing's prediction in `build/sky130/sizes.json` at commit 3c5c915.

## Layout

`design/sky130/layout.tcl` draws the layout plan `build/sky130/plan.json` with Magic's device generators at the sizes of `build/sky130/sizes.json`, and writes `build/sky130/wiring.json` beside the GDS. The plan sets the rows, their fingers and their order (`doc/sizing.md`, Layout plan). From the bottom, the rows hold the bias mirror, the input pair, the quad, the reset switch, and the load in one n-well. Each matched pair is interdigitated with dummies at the row ends, and every source column lies between one finger of each device that it feeds, so that the source wiring cannot tilt the split of the current. An earlier placement with two quad fingers on one source column gave 7 to 43 mV of template-alone residue after extraction with no mismatch at all. Matched nets alternate their tracks row by row. Substrate taps to vss and n-well taps to vdd run along every row. Every port is labelled on a metal 3 channel. The channels of vdd, lo_p, lo_n, rst, out_p and out_n reach the top edge of the cell, and those of vss, rf_p, rf_n and ibias end 0.13 um inside its bottom edge. The rst channel is broken on metal 3 2 um above the reset switch's gate rail and bridged on metal 4, since Magic's antenna check found its 68 um of metal 3 on the switch's 0.29 um² of gate at a sidewall ratio of 404 against 400; the check now finds no violation (`make antenna`, README, Antenna check), and the rst pin is the upper piece. The block is 2298 um² (the area row of the sign-off in Results); the design drawn before the recorded attempts, to which the figures of this section refer, was 17.7 um by 125.7 um, 2225 um². `design/lef.tcl` writes the LEF from the GDS.

The rest of the drawing keeps the extracted block's timing and output node near the schematic's. The detection follows A cos(2π 4 GHz (d − d0)) in the echo's delay d, so a lag of the echo behind the template costs its cosine, and a pole at xp and xn costs it through the phase and the magnitude together.

**Gate contacts.** The input pair's and the quad's gates are shorter than 0.26 um, and the generator contacts such fingers at alternate ends. Each of these fingers gets a second contact at its other end, 0.54 um beyond the generator's, with its own rail, so that both the echo's and the template's gates are fed from both ends. Magic's extraction lumps each gate at its middle, so the second contact halves the gate resistance in the netlist that signoff simulates, from 1.81 to 0.96 kΩ per input finger and from 1.18 to 0.63 kΩ per quad finger. The mirror and the loads keep one contact per finger.

**xp and xn.** Their tracks run along the input pair's top edge and the quad's bottom edge with an empty track between them, so that their channels are 6.6 um long, and the tail's track runs along the input pair's bottom edge. Their contact columns carry metal 1 only over the fifth of the finger nearest the tracks, and local interconnect over the rest, which couples less to the tail's and the outputs' columns beside them. The wiring capacitance of xp falls from 39.5 fF to 24.2 fF, of which 9.0 fF is to the tail.

**Outputs.** In every load row the vdd track lies between the tracks of out_p and out_n, in the quad and reset rows an empty track does, and the load rows keep an empty rail between the two gate rails. The output channels lie 3.6 um apart with the vdd channel between them. The coupling between the outputs falls from 47.1 fF to 35.9 fF. The adjacent metal 2 tracks carried only 12 fF of the 47 fF. Most of the rest lies between the cross pair's drain columns and the gates beside them, which belong to the other output, and no placement removes it.

**Supply.** The vdd channel is 2 um wide in the middle of the block, with three vias at every load track and n-well tap row. The cross pair's rows enclose the diode pair's, so that the two pairs have one centroid along the drop down the channel, and the loads fold into an even number of rows for this. In the extracted operating point at tt with rst low, the cross pair's sources sit 0.10 mV below the diode pair's, where they sat 0.56 mV below before.

### Extraction loss

The figures below are the detect bench's, from `signoff sim signoff/sky130.toml detect` on the extracted block and with `--schematic` on the schematic, at commit b624da1 for the earlier layout and at commit 4af7fd7 for this one. The column with drawn junctions runs the same deck on copies of the schematic netlist that carry each device's ad, as, pd and ps from `build/sky130/wiring.json`, which estimates the schematic once it carries the drawn junctions. That column and the edited netlists further down come from a study script that is not kept in the repository, so no command here reproduces them.

| Corner | Schematic (mV) | With drawn junctions (mV) | Extracted, earlier layout (mV) | Extracted, this layout (mV) | Against the schematic | Against drawn junctions |
|---|---|---|---|---|---|---|
| tt | 51.0 | 43.1 | 18.0 | 25.0 | 0.49 | 0.58 |
| ss | 27.2 | 22.0 | 8.0 | 11.7 | 0.43 | 0.53 |
| ff | 75.8 | 68.5 | 33.1 | 43.6 | 0.58 | 0.64 |
| sf | 42.0 | 37.1 | 16.3 | 22.4 | 0.53 | 0.60 |
| fs | 55.9 | 45.5 | 17.5 | 24.7 | 0.44 | 0.54 |

The offset figure, the smaller of the early and late echoes, moves alike.

| Corner | Schematic (mV) | With drawn junctions (mV) | Extracted, earlier layout (mV) | Extracted, this layout (mV) |
|---|---|---|---|---|
| tt | 16.1 | 13.9 | 4.6 | 7.1 |
| ss | 7.9 | 6.4 | 0.9 | 2.0 |
| ff | 26.2 | 23.6 | 10.3 | 13.8 |
| sf | 13.3 | 12.0 | 3.7 | 5.9 |
| fs | 17.7 | 14.7 | 4.6 | 7.2 |

The extracted detection does not come within 15% of the schematic's at any corner, with or without the drawn junctions. Fitted over echo delays from −50 to 50 ps at tt, the schematic gives A = 62.8 mV and a lag of 25.0 ps, the schematic with drawn junctions 58.1 mV and 29.5 ps, the earlier layout 38.3 mV and 43.7 ps, and this layout 45.0 mV and 39.8 ps.

Each row of the next table shorts resistors or removes capacitors of one kind in a copy of signoff's extracted netlist and runs the same deck.

| Edit of the extracted netlist | Earlier layout, tt | Earlier layout, ss | This layout, tt | This layout, ss |
|---|---|---|---|---|
| none | 18.0 | 8.0 | 25.0 | 11.7 |
| input pair's gate resistance shorted | 40.9 | 20.6 | 38.6 | 19.4 |
| quad's gate resistance shorted | 3.4 | 0.0 | 15.0 | 6.0 |
| both gate resistances shorted | 28.4 | 13.1 | 29.9 | 14.2 |
| wiring capacitance at xp and xn halved | 21.7 | 10.1 | | |
| wiring capacitance at xp and xn removed | 25.4 | 12.2 | 30.5 | 14.9 |
| resistance at xp and xn shorted | 19.3 | | 27.1 | 12.9 |
| coupling between out_p and out_n removed | 18.7 | 8.1 | | |
| wiring capacitance at the outputs removed | 21.3 | | 28.1 | 12.5 |
| vdd resistance shorted | 20.4 | 9.0 | 25.6 | 12.0 |
| gate resistances quartered, xp and xn wiring and output coupling halved, vdd shorted | 35.4 | 16.5 | | |
| all wiring resistance and capacitance removed but the gate resistances | | | 37.0 | 18.9 |
| all wiring resistance and capacitance removed | 42.7 | 21.8 | 42.7 | 21.8 |
| all wiring and the junctions removed | 50.5 | 27.1 | | |

On the earlier layout, the input pair's gate resistance delayed the echo by 22 ps and the quad's delayed the template by 16 ps, and the wiring at xp and xn added 7 ps. The template's own gate delay hid part of the echo's, which is why shorting the quad's alone loses almost all of the detection. On this layout, with all other wiring removed, the gate resistances still cost 13% of the detection, because the extraction's lumped gate halves rather than quarters with two contacts. The wiring capacitance at xp and xn, which is now mostly the contact columns of the input pair and the quad beside the tail's and the outputs' columns, is the largest wiring loss left, and the output node still carries 164 fF of wiring, against 170 fF before.

### Wiring report

`build/sky130/wiring.json` is a build product. `layout.tcl` records every box of local interconnect and metal 1 to 3 that it draws, and the generator's contact columns and gate pads as it measures them, and writes four parts.

| Part | Content |
|---|---|
| `nets` | for each net and each of `li`, `m1`, `m2` and `m3`, the area (um²) and perimeter (um) of the union of its boxes |
| `couplings` | for each pair of different nets facing each other across a gap of one layer with nothing between them, within Magic's side halo of 8 um, the facing length (um) at each spacing (um) |
| `devices` | for each schematic device, ad, as, pd and ps summed over its fingers as drawn, each column's diffusion shared equally by the fingers beside it, and its perimeter including the gate edges |
| `rows` | for each row of the plan in stacking order, its row group and index, the span from its first to its last column and its height, in um |

At commit 4af7fd7 its areas, perimeters and couplings equal a KLayout computation on the GDS to the last digit written, made with a study script that is not kept in the repository, and its junctions equal the ad, as, pd and ps of signoff's extracted netlist summed per device, within the netlist's own rounding. One row holds the input pair, so MIP takes both end columns, 18.51 um² of drain against MIN's 15.74 um², and MQ1 likewise takes 8.27 um² against 5.52 um² for the other quad devices.

## Results

The table is `spec/table.md` of the sign-off in the `.ci/run` of commit 7efd220 named in Run times. Every row is simulated on Magic's extraction with R and C.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| aligned 50 mVpp input, differential output at the sampling instant | at least 200 | 0.21155 | mV | ss | 0.21155 | 1.2427 | missed |
| 50 mVpp input 2 ns early or late, differential output at the sampling instant | at least 200 | -0.29083 | mV | ss | -0.29083 | 0.38906 | missed |
| template alone, residue 100 ns after reset release | at most 50 | 0.36197 | mV | ss | 0.24245 | 0.36197 | met |
| input alone, residue 100 ns after reset release | at most 50 | 0.36198 | mV | ss | 0.24246 | 0.36198 | met |
| template alone under mismatch, residue after 100 ns | at most 50 | 33.673 | mV | tt sample 12 | 1.0283 | 33.673 | met |
| input alone under mismatch, residue after 100 ns | at most 50 | 33.673 | mV | tt sample 12 | 1.0283 | 33.673 | met |
| template alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 35.698 | mV | ff sample 12 | 0.73295 | 35.698 | met |
| input alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 35.698 | mV | ff sample 12 | 0.73295 | 35.698 | met |
| residue 20 ns after the reset edge, from a strong detection | at most 20 | 0.18852 | mV | ss | 0.078455 | 0.18852 | met |
| supply current while on, bias reference included | at most 900 | 826.05 | uA | sf | 797.3 | 826.05 | met |
| core bounding box | at most 5000 | 2298 | um2 | the bounding box of correlator | 2298 | 2298 | met |
| aligned 20 mVpp input, differential output at the sampling instant | at least 200 | -0.1559 | mV | ss | -0.1559 | 0.33671 | missed (stretch) |
| template alone, residue at the sampling instant | at most 50 | 0.40189 | mV | ss | 0.26453 | 0.40189 | met (stretch) |
| dynamic latched comparator input offset | at most 30 |  | mV |  |  |  | not measured (stretch) |
| process sensor corner resolution, NMOS-to-PMOS speed ratio per code step | no limit |  | % |  |  |  | not measured (stretch) |

DRC (KLayout's deck and Magic's full rules), LVS, extraction, the LEF check and the committed LEF pass in the same run. signoff's DRC leaves the antenna rules aside, and `make antenna KIT=sky130` runs Magic's antenna check in `.ci/run` instead, which finds no violation since the reset line's metal 4 bridge. The sign-off in the `.ci/run` of commit a4fc05b, with that bridge, gave every row of the table within 0.2%, the detection 0.2119 mV at ss and the four mismatch rows to the digit at the same samples.

The chosen intent meets 9 of the 11 binding rows. The four mismatch rows hold at 33.7 mV (tt) and 35.7 mV (ff) against 50 mV, because g_diff of 530 to 620 uS takes the worst offset current to a few tens of millivolts. The detection row misses by a factor of 940 at ss, and the offset row's worst figure is negative, since the layout's own asymmetry, 0.24 to 0.36 mV of template-alone residue without mismatch, is as large as the echo's charge that the load keeps 10 ns after the pulse. Both stand in `signoff/pending`, out of reach by the bound and the three recorded attempts (`doc/load-window.md`, Summary). The best extracted detection of the attempts is 31.4 mV at ss, from attempt 1 with loads of 0.25 um, which misses every mismatch row by a factor of 5.6 to 5.8.

The extracted detection keeps 0.60, 0.28, 0.73, 0.52 and 0.62 of the schematic's at tt, ss, ff, sf and fs (0.85, 0.21, 1.24, 0.61 and 0.93 mV against 1.40, 0.76, 1.70, 1.15 and 1.50 mV from `signoff sim signoff/sky130.toml detect --schematic` at the same commit). After both sign-offs, `tests/test_after_signoff.py` holds the extracted detection at each corner within 15% of the schematic's, and its five SKY130 cases are listed misses in `signoff/pending`.

### Planted faults

The figures come from the faults of the sign-off named in Results, read from their run folders, and those of narrow_reset_drawn and wide_finger from the sign-off in the `.ci/run` of commit ce5b1d3.

| Fault | Patch | Caught by | Figure in the same run |
|---|---|---|---|
| wide cross-coupled load drawn with 24 fingers against 18, k about 1.16 | `tests/faults/wide_load.patch` | spec:reject_template | 320 to 478 mV over the corners |
| the same wide load | `tests/faults/wide_load.patch` | `goorc load-check sky130` | drawn k of about 1.16 against k* of 1.05 to 1.09 |
| gm/ID curves read at the next longer table length | `tests/faults/wrong_length.patch` | `tests/test_prediction.py` | fails at all five corners |
| reset switch at 0.42 um with one finger | `tests/faults/narrow_reset.patch` | not caught by spec:reset | the reset row holds at 0.52 mV at fs, listed as sky130:faults:narrow_reset |
| the same narrow reset switch, as narrow_reset_drawn | `tests/faults/narrow_reset.patch` | `tests/test_prediction.py`, drawn figures against the intent | 108.7 uS against the intent's 700 uS at tt |
| reset switch widened by a finger width read at total / (nf + 1), as wide_finger | `tests/faults/wide_finger.patch` | `tests/test_prediction.py`, drawn figures against the intent | 803.2 uS against the intent's 700 uS at tt |
| reset switch with its gate on vss | `tests/faults/dead_reset.patch` | `tests/test_prediction.py` | reset on-conductance simulated near zero against 698 uS predicted, at all five corners |
| tail source opened in the layout | `tests/faults/open_tail_source.patch` | lvs | source nets of MT unmatched |

The chosen load forgets an output within its tau of 2.5 to 2.8 ns, so the reset row's residue 20 ns after the reset edge holds with a narrowed switch and even with none. The dead switch is caught by the prediction test instead, whose operating point reads the switch's on-conductance with rst high. The narrowed switch is listed, as the specification's review of this fault foresaw, and the design is not changed to catch it.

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
| whole `.ci/run` of both kits on a clean clone of commit 7efd220 with an empty HOME, pinned to 2 cores | 1550 s, of which this sign-off's layout checks and spec rows took 490 s and its faults 197 s |

The benches use a tight truncation tolerance (trtol = 0.02) with a 200 ps largest step. In a comparison on the extracted block at tt, made before the last placement change with six runs side by side, this matched fixed 5 ps steps within 0.4% on every figure and took a reject run from 148 s to 8 s. ngspice's KLU solver, set in the sign-off configuration, was three times faster than its default solver on the extracted netlist, which holds about 6600 resistors, most of them on vdd and vss.
