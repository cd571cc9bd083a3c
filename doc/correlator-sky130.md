# SKY130 correlator

The correlator multiplies the amplified echo by the template pulse and integrates the product on its own output capacitance. A differential NMOS pair takes the echo, an NMOS quad steers its current by the template, and a PMOS load of a diode pair beside a cross-coupled pair turns the steered current into a differential voltage. One NMOS switch shorts the outputs while `rst` is high. The block runs from 1.8 V with sky130_fd_pr__nfet_01v8 and pfet_01v8 devices.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | echo, at vcm_rf = 0.9 V |
| lo_p, lo_n | input | template, at vcm_lo = 1.15 V |
| rst | input | reset, active high |
| ibias | input | reference current, 25 uA into the block |
| out_p, out_n | output | correlation result, out_p rises on positive correlation |

## Devices

The design intent is `design/sky130/correlator.toml`. It holds each group's finger width, length and finger count, and the bias. `goorc size sky130` writes `build/sky130/sizes.json` and the benches' parameters from it.

| Group | Devices | Finger width (um) | Length (um) | Fingers | Total width (um) |
|---|---|---|---|---|---|
| bias diode | MB | 4 | 0.5 | 1 | 4 |
| tail | MT | 7 | 0.5 | 20 | 140 |
| input pair | MIP, MIN | 4.75 | 0.15 | 10 | 47.5 |
| quad | MQ1 to MQ4 | 10 | 0.3 | 4 | 40 |
| diode load | MLDP, MLDN | 9.65 | 0.5 | 15 | 144.75 |
| cross load | MLXP, MLXN | 10.15 | 0.5 | 15 | 152.25 |
| reset switch | MR | 1 | 0.15 | 2 | 2 |

## Sizing

The figures of this section come from `goorc op sky130`, the balanced operating point of the schematic at tt with both inputs at their common modes and `rst` low, unless another run is named.

**Bias mirror.** MB carries the 25 uA reference at VGS = 0.771 V. The tail is 35 times as wide, which would give 875 uA. The input common mode of 0.9 V less the input pair's VGS of 0.791 V leaves the tail node at 0.109 V, under the tail's saturation voltage, so MT runs in triode and carries 701 uA at tt. The input common mode, not the mirror, sets the tail current. Over the corners the supply current is 596 to 765 uA, within the 900 uA row. This is a known weakness of this first design. A higher vcm_rf saturates the tail but pushes the quad into triode at ss, which cost two thirds of the detection there in a schematic run of the sizing study.

**Input pair.** Each device carries 350 uA at gm/ID = 15.3 V⁻¹, so gm = 5.37 mS. With ideal hard switching, the aligned 50 mVpp echo steers a charge of

Q = gm × (vpp/2) × (2/π) × ∫env dt = 5.37 mS × 25 mV × 0.637 × 2 ns = 171 fC,

where 2/π is the mean of a rectified sine and the triangular envelope integrates to 2 ns.

**Output nodes.** The AC admittance between the outputs gives 875 fF on each node, most of it the gates of the two loads on that node, Cgg(MLDP) + Cgg(MLXN) = 356 + 374 = 730 fF. With the 5 fF comparator load, Q/C = 171 fC / 880 fF = 194 mV before any leakage. The differential conductance is g_diff = 48.7 uS, so tau = C/g_diff = 18 ns, and 8 ns after the pulse about 0.64 of the charge remains, 124 mV. The extracted detect bench gives 54 mV at tt. The quad switches only in part near the ends of the envelope, and the charge also leaks during the pulse.

**Quad.** Each device carries 175 uA at gm/ID = 15.9 V⁻¹. A pair at this gm/ID is linear over about ±2/(gm/ID) = ±126 mV and switched beyond it. At the envelope peak the template's differential swing is ±400 mV, so the quad is linear only in about the first and last 0.6 ns of the envelope. The length of 0.3 um halves the quad's output conductance against 0.15 um, which keeps the switching ratio close to 1 and tau long. The quad sets most of the offset. A 1 mV threshold difference within one pair gives 2.79 uA, or 57 mV at the output.

**Load.** The cross pair is 1.052 times as wide as the diode pair, and k = gm_cross/gm_diode = 1.049. The output conductance at one node, g_out = 154 uS, is that of the two loads and the two quad devices on it. The switching ratio is k* = 1 + g_out/gm_diode = 1.072, so the balanced state is stable and

g_diff = gm_diode + g_out − gm_cross = 2146 + 154 − 2252 = 48.7 uS,

against 48.5 uS from the AC admittance. The diode width sets the outputs at 0.716 V, which leaves the quad 0.37 V of drain-source voltage. The length of 0.5 um keeps the loads' output conductance low, and a longer load would add gate capacitance faster than it removes conductance.

**Reset switch.** With `rst` at 1.8 V and the outputs near 0.72 V, MR has VGS = 1.08 V against VTH = 0.88 V with its body effect. With µnCox of about 270 uA/V², its on-conductance is about 270 uA/V² × (2/0.15) × 0.2 V = 0.72 mS, and it discharges the differential voltage with a time constant of C/(2 g_on) = 0.6 ns, so 20 ns is over 30 time constants. This linear estimate leaves out the load's positive feedback at large signal. The narrowed-switch fault shows that it matters where the load nearly latches.

## Layout

`design/sky130/layout.tcl` draws the block with Magic's device generators from `build/sky130/sizes.json`. From the bottom, the rows hold the bias mirror, the input pair, the quad, the reset switch, and the load in one n-well. Each matched pair is interdigitated with dummies at the row ends, and every source column lies between one finger of each device that it feeds, so that the source wiring cannot tilt the split of the current. An earlier placement with two quad fingers on one source column gave 7 to 43 mV of template-alone residue after extraction with no mismatch at all. Matched nets alternate their tracks row by row. Substrate taps to vss and n-well taps to vdd run along every row. Every port is labelled on a metal 3 channel that reaches the edge. The block is 12.5 um by 122.8 um, 1537 um². `design/sky130/lef.tcl` writes the LEF from the GDS.

## Results

The table is `spec/table.md` of the `.ci/run` on a clean clone of commit b909180, the run named in Run times. Every row is simulated on Magic's extraction with R and C.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| aligned 50 mVpp input, differential output at the sampling instant | at least 200 | 23.505 | mV | ss | 23.505 | 87.932 | missed |
| 50 mVpp input 2 ns early or late, differential output at the sampling instant | at least 200 | 6.3822 | mV | ss | 6.3822 | 31.696 | missed |
| template alone, residue 100 ns after reset release | at most 50 | 0.36175 | mV | ff | 0.16443 | 0.36175 | met |
| input alone, residue 100 ns after reset release | at most 50 | 0.5226 | mV | ff | 0.16478 | 0.5226 | met |
| template alone under mismatch, residue after 100 ns | at most 50 | 297.88 | mV | tt sample 30 | 3.2341 | 297.88 | missed |
| input alone under mismatch, residue after 100 ns | at most 50 | 297.88 | mV | tt sample 30 | 2.954 | 297.88 | missed |
| template alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 316.14 | mV | ff sample 19 | 1.7472 | 316.14 | missed |
| input alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 316.14 | mV | ff sample 19 | 1.7441 | 316.14 | missed |
| residue 20 ns after the reset edge, from a strong detection | at most 20 | 0.019118 | mV | ff | 0.0012831 | 0.019118 | met |
| supply current while on, bias reference included | at most 900 | 765.4 | uA | ff | 595.6 | 765.4 | met |
| core bounding box | at most 5000 | 1537.1 | um2 | the bounding box of correlator | 1537.1 | 1537.1 | met |
| aligned 20 mVpp input, differential output at the sampling instant | at least 200 | 9.4561 | mV | ss | 9.4561 | 38.347 | missed (stretch) |
| template alone, residue at the sampling instant | at most 50 | 0.068409 | mV | ff | 0.0079547 | 0.068409 | met (stretch) |
| dynamic latched comparator input offset | at most 30 |  | mV |  |  |  | not measured (stretch) |
| process sensor corner resolution, NMOS-to-PMOS speed ratio per code step | no limit |  | % |  |  |  | not measured (stretch) |

DRC (KLayout's deck and Magic's full rules), LVS, extraction, the LEF check and the committed LEF pass in the same run. Antenna rules were not checked. signoff's DRC leaves them aside and says so, and `goorc:antenna` stands in `signoff/pending` until the project runs each kit's own antenna check on its layout. The detection and offset rows miss by a factor of 8 at ss, and the four mismatch rows miss by a factor of 6. They stand in `signoff/pending` with these figures.

The load-ratio question gets its first figures here. Without mismatch the rejection residue is under 0.6 mV at every corner, so k = 1.049 sits below k* everywhere. With mismatch the residue reaches 298 mV, because the same small g_diff that holds the signal for 8 ns multiplies the offset current. The offset row keeps 0.32 of the aligned detection at tt (17.3 mV against 54.2 mV), between the quarter of a linear multiplier and the half of ideal hard switching.

### Planted faults

| Fault | Patch | Caught by | Figure in the same run |
|---|---|---|---|
| wide cross-coupled load, 20 cross fingers against 15, k about 1.4 | `tests/faults/wide_load.patch` | spec:reject_template | 841 to 929 mV over the corners |
| reset switch at 0.42 um with one finger | `tests/faults/narrow_reset.patch` | spec:reset | 78 mV at fs, the other corners under 20 mV |
| reset switch with its gate on vss | `tests/faults/dead_reset.patch` | spec:reset | 67 to 150 mV over the corners |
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

Over a grid of load length, quad length and k, the worst-corner detection stayed under a tenth of three times the residue spread, where the rows need four times. The design above took the largest worst-corner detection of the points tried. The load-window study (goorc:load_window) takes this question up with tables and Pelgrom coefficients of the kit.

## Run times

The bench runs are `ngspice -b run.sp` in the tt folders of a whole sign-off run of the same design, each pinned to one core, library loading included.

| Run | Time |
|---|---|
| one extracted reject run at tt, both transients | 6.7 s |
| one extracted detect run at tt, four transients | 14.0 s |
| one extracted reset run at tt | 4.8 s |
| whole `.ci/run` on a clean clone of commit b909180 with an empty HOME, pinned to 2 cores | 427 s, of which the sign-off's spec rows took 345 s and its faults 63 s |

The benches use a tight truncation tolerance (trtol = 0.02) with a 200 ps largest step. In a comparison on the extracted block at tt, made before the last placement change with six runs side by side, this matched fixed 5 ps steps within 0.4% on every figure and took a reject run from 148 s to 8 s. ngspice's KLU solver, set in the sign-off configuration, was three times faster than its default solver on the extracted netlist, which holds about 6600 resistors, most of them on vdd and vss.
