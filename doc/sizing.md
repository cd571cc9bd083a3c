# Sizing

`goorc size KIT` turns the design intent `design/KIT/correlator.toml` into finger widths and finger counts with the gm/ID tables of `doc/tables.md`, plans their layout, predicts the balanced operating point of the rounded sizes with the junctions of that plan at every corner of `signoff/KIT.limits.toml`, and refuses a design that misses one of the checks below. It writes the sizes and the prediction into `build/KIT/sizes.json`, which the schematic, the layout generator and the benches read, and the plan into `build/KIT/plan.json`, which the layout generator draws. The equations are in `goorc/sizing.py`, one function per group.

## Design intent

The intent holds a designer's choices. Finger counts are given where the layout needs them, and the finger width follows. The worked figures of this document are those of the SKY130 design drawn before the recorded attempts, whose choices the table gives. The chosen intent of each kit, its third recorded attempt, is in the kit's document under Devices.

| Group | Choices | SKY130 worked example |
|---|---|---|
| bias | tail current, reference current, echo and template common modes | 800 uA, 25 uA, 1.0 V, 1.2 V |
| bias diode | gm/ID, length, fingers | 16 /V, 0.5 um, 1 |
| input pair | gm/ID, length, fingers | 16 /V, 0.15 um, 10 |
| quad | gm/ID, length, fingers | 16 /V, 0.25 um, 4 |
| load diode pair | gm/ID, length, fingers | 14 /V, 0.5 um, 18 |
| load cross pair | k, the cross pair's gm over the diode pair's at the balanced point, and fingers; the length is the diode pair's | 1.048, 18 |
| reset switch | on-conductance with rst high, length, fingers | 700 uS, 0.15 um, 1 |
| layout rows | rows of the mirror, the input pair, the cross pair and the diode pair | 2, 1, 2, 2 |

The layout rows fix the fold of a row group where the intent gives them. The layout plan folds the others to the least predicted area (Layout plan below). The rows set which source and drain columns the fingers share, and with them the junction capacitance of each node.

The reset switch has one finger because the SKY130 models scale the corner threshold shift by a device's total width while the tables hold one finger. Two fingers of 0.9 um read 13% more on-conductance at fs than the table gives for one such finger.

The common modes and the load's gm/ID were chosen by the worst corner. At ss the outputs sit about 0.1 V lower than at tt, which takes drain-source voltage from the quad and raises its output conductance, and with it k* and g_diff. A load at 14 /V instead of 12 /V lowers its VSG by 42 mV, and a template common mode of 1.2 V instead of 1.225 V lowers xp and xn. Both give the quad more VDS at ss, where tau rises from 3.5 ns to 10.5 ns. A first choice of 12 /V and 1.225 V, signed off with `signoff run signoff/sky130.toml` on this machine before this one, gave 2.2 mV of aligned detection at ss. The price is a node capacitance of 1445 fF instead of 865 fF and an input pair only 11 mV above 2/(gm/ID) at ss.

## Equations

Each group is sized at the typical corner. The node voltages that the groups set for each other (the tail node, xp and xn, and the outputs) are solved together with scipy's `root`, since the input pair's VSB is the tail node and the quad's VDS runs from xp to the outputs. Each width is then rounded to the kit grid as a finger width. The hand calculations below repeat each equation at the SKY130 typical corner with the lookup's figures.

**Bias mirror.** The bias diode carries the reference current at its gm/ID with VDS = VGS, so W = I_ref / (ID/W). At 16 /V and 0.5 um the table gives 2.489 uA/um at VGS = 0.697 V, so W = 25 uA / 2.489 uA/um = 10.04 um, drawn as one finger of 10.045 um. The tail repeats that finger, as many times as carry the tail current at the tail node's VDS rather than the diode's. One finger at VGS = 0.697 V and VDS = 0.230 V carries 22.62 uA, so 800 uA takes 35 fingers, which carry 792 uA. The tail's VDS of 0.230 V stands 0.105 V above 2/(gm/ID) = 0.125 V.

**Input pair.** Each device carries half the tail current at its gm/ID, with its source on the tail node. At 16 /V, 0.15 um, VDS = 0.143 V and VSB = 0.230 V the table gives 4.192 uA/um, so W = 400 uA / 4.192 uA/um = 95.4 um, drawn as 10 fingers of 9.54 um. Its gm is 16 /V × 396 uA = 6.35 mS, and its fT of 8.7 GHz is 2.2 times the carrier, so the pair keeps its gm at 4 GHz. The tail node sits at vcm_rf - VGS = 1.0 - 0.770 = 0.230 V.

**Quad.** Each device carries a quarter of the tail current at its gm/ID, with its source on xp or xn. At 16 /V, 0.25 um, VDS = 0.375 V and VSB = 0.373 V the table gives 5.263 uA/um, so W = 200 uA / 5.263 uA/um = 38.0 um, drawn as 4 fingers of 9.505 um. xp sits at vcm_lo - VGS = 1.2 - 0.827 = 0.373 V. Its fT = gm/(2 pi Cgg) = 3.18 mS / (2 pi × 66.6 fF) = 7.59 GHz. A pair of quad devices switches fully, one device carrying 99% of both currents, at a differential gate voltage of VGS(396 uA) - VGS(4 uA) = 232 mV, read from the same table.

**Load.** Of the 400 uA into each output, the diode pair carries 1/(1 + k), 195 uA. At 14 /V and 0.5 um with VDS = VGS, the table gives 0.771 uA/um at VSG = 1.053 V, so W = 253.3 um, drawn as 18 fingers of 14.075 um, and the outputs sit at 1.8 - 1.053 = 0.747 V. The cross pair gets k times the diode pair's gm at the same bias, 1.048 × 2.713 mS = 2.844 mS, which takes 266.0 um in 18 fingers of 14.78 um. At one output,

g_out = gds(MLDP) + gds(MLXP) + 2 gds(MQ) = 18.2 + 19.1 + 2 × 80.1 = 197.5 uS,

k* = 1 + g_out/gm_diode = 1 + 197.5/2713 = 1.0728,

g_diff = gm_diode + g_out - gm_cross = 2713 + 197.5 - 2844 = 67.3 uS.

In the differential half circuit, a capacitance between the outputs counts twice, so the node capacitance is

C = (Cgg + Cdd - 2 Cgd)(MLDP) + (Cdd + Cgd)(MLXP) + (Cgg + Cgd)(MLXN) + 2 Cdd(MQ) + Cdd(MR) + C_j(out) = 654.6 + 75.1 + 684.0 + 30.4 + 0.8 + 63.1 = 1508 fF,

where C_j(out) = 63.1 fF is the mean of the source and drain junctions that the layout draws on out_p and out_n (below). tau = C/g_diff = 22.4 ns.

xp and xn carry the input device's drain, the gate and source of two quad devices and the junctions on them,

C_x = Cdd(MIP) + 2 (Cgg - Cgd)(MQ) + 2 (Cdd - Cgd)(MQ) + C_j(x) = 172.4 + 32.2 = 204.6 fF,

whose pole against the two quad sources, 2 gm(MQ) = 6.35 mS, lags the echo's current by atan(2 pi 4 GHz C_x / 2 gm) = 39.0 degrees, 27.1 ps at the carrier (`doc/load-window.md`).

**Reset switch.** With rst at the supply and both outputs at their common mode, the switch has VGS = VDD - V(out) and VSB = V(out) at zero VDS. At the drawn operating point, 0.747 V, the table's channel conductance of a 1.905 um finger is 365.5 uS/um, so it conducts 696 uS against the 700 uS asked, which the sizing met at its own solution of the nodes before rounding.

## Layout plan

`goorc/plan.py` makes the layout plan inside `goorc size`, once the widths are rounded and before the predictions. For each row group it gives the rows, the fingers of each row from left to right with their dummies, each diffusion's columns with the net of each and the terminal of each finger beside it, and the order in which the rows stack. `build/KIT/plan.json` holds the plan. The sizing's junctions come from it, the schematic carries them through `sizes.json`, and the layout generators `design/sky130/layout.tcl` and `design/sg13g2/layout.py` draw the plan with no fold of their own.

The mirror, the input pair, the cross pair and the diode pair each fold into up to 4 rows and at most half their fingers. The loads fold into 2 or 4 rows, since the cross rows' halves enclose the diode rows. The quad and the reset switch stay in one row. Where the intent's `[layout.rows]` gives no count for a row group, the plan takes the folds of least predicted core area, and of two equal areas the one with fewer rows. From the bottom, the rows stack as a bias diode row of its own where its finger differs from the tail's, the mirror, the input pair, the quad and the reset switch, and then, in one n-well, the first half of the cross rows, the diode rows and the other half.

The plan predicts the core's bounding box from the kit's floorplan in `goorc/kits.py`. A row spans its fingers times the gate pitch, the drawn gate length plus the 0.29 um column, with 0.57 um at each break between diffusions. Its height is the finger width plus margins above and below, which depend on the row group and on whether the generator contacts the gates at alternate ends, as it does for gates under 0.26 um in a diffusion of several fingers. The core is as wide as its widest row with 0.2 um of routing margin at each side, or as the 10.6 um of vertical channels where those are wider, plus 0.18 um of n-well enclosure at each side. It is as high as its rows, each with two gaps of 0.30 um and a tap row of 0.41 um, plus 1.705 um for the first tap row, the n-well's own tap row, its gap and enclosure, and the tap implant below the first row.

The floorplan was measured on the drawn SKY130 designs and one layout drawn to fill the table of margins. The search finds the fold that the generator's own area search chose before it read a plan on each of them, and the box that klayout reads from each GDS, to the 5 nm grid. `tests/test_plan.py` holds every case of `tests/cases/drawn_boxes_sky130.json` to its drawn folds and to its box within 1%, and the built design's rows, spans, heights and box to the plan.

| Design | Rows of mirror, input pair, cross pair, diode pair | Drawn box (um) | Predicted box (um) | Error |
|---|---|---|---|---|
| intent | 2, 1, 2, 2 | 19.28 by 119.19, 2298 um² | 19.28 by 119.19, 2298 um² | 0.0% |
| attempt 1 | 3, 1, 2, 2 | 12.96 by 131.535, 1705 um² | 12.96 by 131.535, 1705 um² | 0.0% |
| attempt 2 | 2, 3, 2, 2 | 17.70 by 134.44, 2380 um² | 17.70 by 134.44, 2380 um² | 0.0% |
| attempt 3 | 2, 1, 2, 2 | 19.28 by 119.19, 2298 um² | 19.28 by 119.19, 2298 um² | 0.0% |
| mirror at 0.18 um, input pair at 0.3 um, two-finger reset switch | 1, 1, 2, 2 | 20.12 by 107.645, 2166 um² | 20.12 by 107.645, 2166 um² | 0.0% |

The layouts drawn from the plans are those that the generator drew before with its own fold. klayout's XOR of every layer of the old and the new GDS of the intent and of the three attempts is empty, and the wiring reports are equal. The attempts' schematics now carry the junctions of the folds that their layouts draw, where they carried one row per group before, so their predicted node capacitance rose by 0.3 to 0.6%. Their sign-offs, `make signoff-attempt KIT=sky130 ATTEMPT=N` at commit 77eb220 pinned to 2 cores, gave every row within 1.1% of the records made at commit 3c5c915, and every row met before is met.

| Row | Attempt 1, before and after | Attempt 2, before and after | Attempt 3, before and after |
|---|---|---|---|
| detect (mV, ss) | 31.38, 31.38 | 4.42, 4.419 | 0.2093, 0.2116 |
| offset (mV, ss) | 10.72, 10.72 | -0.2137, -0.2136 | -0.2916, -0.2908 |
| reject_template (mV) | 3.005, 3.005 | 3.697, 3.697 | 0.362, 0.362 |
| reject_template_mc (mV, tt) | 287.6, 287.6, sample 18 | 244.1, 244.1, sample 15 | 33.67, 33.67, sample 12 |
| reject_template_mc_extremes (mV) | 278.3, 278.3, ss sample 18 | 294, 294, ff sample 15 | 35.7, 35.7, ff sample 12 |
| reset (mV) | 0.5839, 0.5839 | 0.2482, 0.2482 | 0.1885, 0.1885 |
| current (uA, sf) | 819, 819 | 825.3, 825.3 | 826.1, 826.1 |
| area (um²) | 1705, 1705 | 2380, 2380 | 2298, 2298 |

The intent's own sign-off in the `.ci/run` of commit ce5b1d3 gave every row of the Results table of `doc/correlator-sky130.md` (commit 7efd220) within 0.2%, the four mismatch rows to the digit at the same samples. The input rows equal the template rows to the digits shown. Attempt 3's detection moved from 0.2093 to 0.2116 mV with the same drawn layout. The sign-offs of that layout in the CI runs of commit 7efd220 and since gave 0.2116 to 0.2118 mV, and the cause of the earlier figure was not looked into. The extracted netlists are the same, so the fixed-seed mismatch samples are dealt as before.

The figures hold for the generator as it stands, and a change to its tracks, rails or channels changes the floorplan with it.

The SG13G2 floorplan follows `design/sg13g2/layout.py`. A row spans its fingers times the PCell's pitch of the gate length plus 0.38 um, with 0.60 um at each break between diffusions. Every gate is contacted above its diffusion, and the input pair's and the quad's below it as well, so the margins depend on the row group alone. The core is as wide as its widest row with 0.35 um of routing margin at each side, or as the 17.0 um of vertical channels where those are wider, plus 0.31 um of n-well enclosure at each side. It is as high as its rows, each with two gaps of 0.30 um and a tap row of 0.56 um, plus 2.44 um for the first tap row, the n-well's own tap row, its gap and enclosures. The SG13G2 intent gives no folds, and the search takes 4 rows of mirror, 1 of input pair and 2 each of cross and diode pair, as for its three attempts but the second. The drawn boxes are those of the GDS that the generator drew for each design at commit b4fa73b, read by klayout.db into `tests/cases/drawn_boxes_sg13g2.json`, and `tests/test_plan.py` holds each case to its box within 1%.

| Design | Rows of mirror, input pair, cross pair, diode pair | Drawn box (um) | Predicted box (um) | Error |
|---|---|---|---|---|
| intent | 4, 1, 2, 2 | 21.88 by 106.81, 2337 um² | 21.88 by 106.81, 2337 um² | 0.0% |
| attempt 1 | 4, 1, 2, 2 | 20.40 by 117.43, 2396 um² | 20.40 by 117.43, 2396 um² | 0.0% |
| attempt 2 | 4, 2, 2, 2 | 20.12 by 119.885, 2412 um² | 20.12 by 119.88, 2412 um² | 0.0% |
| attempt 3 | 4, 1, 2, 2 | 21.88 by 113.92, 2493 um² | 21.88 by 113.92, 2493 um² | 0.0% |

A diffusion whose width cannot hold its tracks takes them below it, which the floorplan does not model; of the designs here only the narrowed reset switch of the planted fault `narrow_reset` does that.

## Source and drain junctions

The gm/ID tables hold each device without junction area or perimeter beyond its gate edges, so the junctions of the drawn fingers are added to each node apart. They depend on the layout plan, because the layout shares every source or drain column between the fingers on either side of it. `goorc/diffusion.py` takes each column of the plan at the width that the kit's generator draws.

| Row group | Finger plan |
|---|---|
| input pair, cross pair, diode pair | the two devices alternate in pairs of fingers, drains at both ends of each row, the second device outermost in odd rows, a dummy at each end |
| quad | one row, each source column between the two devices that share it, the sources of xp and xn in the order ABBA, a dummy at each end |
| mirror | the tail with the bias diode where both have the same finger, the diode's pairs spread through the tail's, the odd fingers closing the last row, a dummy at each end of each row |
| reset switch | one row, no dummies |

A new diffusion starts wherever a finger's left net differs from its neighbour's right net, as beside each dummy of the pairs and the quad. Each column takes the width that the kit's generator draws and is shared equally by the fingers on either side, a dummy keeping its share. The sums per device go into `build/KIT/sizes.json` as ad and as in um2 and pd and ps in um, gate edges included as the kits' models count them. The schematic writes them on every instance, with the symbol's own netlist format and these four parameters added, since the SG13G2 symbols netlist no junction geometry and the SKY130 symbols' LVS format none. `goorc schematic` refuses a netlist whose figures differ from the sizes file.

| Kit | Generator | End column | Column between gates | Drawn finger width |
|---|---|---|---|---|
| SKY130 | the kit's Magic generator, `magic::gencell_makecell` | 0.29 um | 0.29 um, and for gates under 0.185 um in a diffusion of several fingers, placed at the pitch of 0.19 um gates, 0.31 um at the ends and 0.33 um between | on the 0.01 um grid, halves rounded up, so that 9.505 um is drawn 9.51 um |
| SG13G2 | the kit's SG13_dev PCells, one finger each, placed at their pitch so that neighbours share a column | 0.34 um | 0.38 um, and under 0.30 um, 0.37 um at the ends and 0.44 um between, with the 0.30 um contact pad standing out of the finger | as sized |

`tests/test_diffusion.py` holds the rule to the layout in four ways. A flat Magic extraction of the built SKY130 layout, summed per device, gives the rule's figures for all 13 devices within 0.001 um2 and um. A committed fixture holds the same figures of the layout at commit b624da1, for a unit test without the build. The kit's SG13_dev generator, run in KLayout, draws columns of the rule's area and perimeter for three shapes, the narrow finger among them. The devices section of `build/sky130/wiring.json` must give the same figures once the layout generator writes that file. The extraction must be flat, because in a hierarchical extraction Magic gives a pfet that only the parent's well forms its node's whole diffusion area on top of the fingers' own shares, 42 um2 too much on each output.

`goorc tables` sweeps, at every corner and for each polarity, the drain junction of an off 10 um device against reverse bias, from 0 V to the top of the tables in 50 mV steps. It runs the device without junction geometry, with 100 um2 of drain area and with 100 um of drain perimeter beyond the gate edge, and writes the differences per um2 and per um to `build/tables/KIT/junction.json`. The gm/ID tables are swept with no junction geometry on both kits. The SG13G2 devices take a source area of 1e-30 m2 there, because its models draw end columns of their own where as is zero. The ten junction runs add 45 to 51 s of ngspice time to the SKY130 tables, about 25 s of wall time on 2 workers, and 1 s to the SG13G2 tables. `make tables` took 176 s and 198 s for SKY130 in two builds on cores 5 and 6 of this machine, against the 156 s of the tables before, and 102 s for SG13G2 against 97 s.

Each node then adds the junctions on it at their reverse bias, the area times the table's area figure and the perimeter beyond the gate edges times its perimeter figure. At the SKY130 typical corner MLDP's drain holds 40.83 um2 and 34.05 um beyond its 18 gate edges, at 1.053 V of reverse bias, where the pfet's junction gives 0.531 fF/um2 and 0.0763 fF/um, so it adds 24.3 fF to out_p. The half circuit takes the mean of the two nets of each node. `tests/test_junction.py` holds the table's figures to an ngspice operating point of MQ2, MLDP and MIP with and without their drawn junctions at tt on both kits, within 3%.

| Net at tt | SKY130 junction (fF) | SG13G2 junction (fF) |
|---|---|---|
| out_p | 61.4 | 72.1 |
| out_n | 64.8 | 69.8 |
| xp | 34.1 | 22.9 |
| xn | 30.3 | 20.7 |
| tail | 101.3 | 81.4 |

The nets of a pair differ because the quad's and the input pair's single rows end on drains of MQ1 and MIP. The figures are those of `goorc size` at commit f3da2f2.

## Wiring

The prediction of the extracted block adds the wiring that the layout draws. The layout generator writes `build/KIT/wiring.json` with each net's area and perimeter per layer, the facing length and spacing of each pair of nets that run side by side, and each device's junction geometry.

| Key | Contents |
|---|---|
| nets | {NET: {LAYER: {"area": um2, "perimeter": um}}}, LAYER among li, m1, m2 and m3 |
| couplings | [{"nets": [A, B], "layer": LAYER, "length": um, "spacing": um}] |
| devices | {NAME: {"ad": um2, "as": um2, "pd": um, "ps": um}} |

`goorc window KIT --extracted` adds to each net its area and fringe capacitance to the substrate, and to each pair of nets the sidewall coupling c L/(s + offset) of the layer, where L is the facing length and s the spacing. In the half circuit a coupling between out_p and out_n, or between xp and xn, counts twice, since the two nets swing apart, and any other coupling counts once. The SKY130 values are the nominal ones of the Magic technology file of the kit, section extract, each layer to the wells and its sidewall rule.

| Layer | Area (aF/um2) | Fringe (aF/um) | Sidewall c (aF) | Offset (um) |
|---|---|---|---|---|
| li | 36.99 | 40.70 | 25.5 | 0.14 |
| m1 | 25.78 | 40.57 | 44 | 0.25 |
| m2 | 17.5 | 37.76 | 50 | 0.3 |
| m3 | 12.37 | 40.99 | 74 | 0.40 |

A wire over another metal couples to it more strongly than to the substrate, metal 2 over metal 1 at 133.9 aF/um2, and the file holds no overlaps, so this term is low where the layout stacks its wiring. On SKY130 a missing or garbled `wiring.json`, or one whose devices differ from the sizes file, fails the prediction, which then says why. The SG13G2 generator writes the rows it drew and its box but measures no wiring, so `goorc window sg13g2 --extracted` refuses to predict the extracted block. `tests/test_wiring.py` works out an area and a coupling term by hand from the fixture `tests/cases/wiring_sky130.json` and holds a missing and a garbled file to their refusals.

## Checks

`goorc size` refuses a design that misses any of these at any corner. VDSAT is taken as 2/(gm/ID).

| Check | Held to |
|---|---|
| tail VDS | at least VDSAT + 50 mV |
| input pair and quad VDS | at least VDSAT |
| quad fT | at least 1.5 times the 4 GHz carrier |
| quad full-switching voltage | at most the template's 400 mV differential peak over 1.25 |
| drawn k by gm | at least 0.01 under k*, predicted and swept |
| supply current, tail and reference | at least 5% under the 900 uA of the current row |

The supply margin is wider than the 3% within which the prediction test holds the supply current. `goorc load-check KIT` repeats the k check on the drawn widths of a sizes file, so that a drawn load that differs from the sized one is caught.

| Corner | supply (uA) | tail VDS - VDSAT (V) | input VDS - VDSAT (V) | quad VDS - VDSAT (V) | quad fT (GHz) | full switching (mV) | k* | g_diff (uS) | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 816.8 | 0.105 | 0.019 | 0.250 | 7.59 | 232 | 1.0728 | 67.3 | 22.4 |
| ss | 822.7 | 0.094 | 0.011 | 0.125 | 6.74 | 268 | 1.1044 | 134.2 | 11.0 |
| ff | 804.6 | 0.112 | 0.041 | 0.369 | 8.58 | 195 | 1.0603 | 41.9 | 37.4 |
| sf | 830.3 | 0.137 | 0.012 | 0.173 | 7.63 | 233 | 1.0854 | 101.4 | 14.9 |
| fs | 802.3 | 0.073 | 0.025 | 0.327 | 7.52 | 231 | 1.0652 | 47.4 | 31.6 |

The taus are those of `goorc size sky130` at commit f3da2f2, with the junctions. The load's switching ratio moves with the corner because the quad's output conductance does. At ss the outputs sit 0.1 V lower, the quad has less VDS, and g_diff doubles, which halves tau.

The predicted k* can lie further from the simulated one than the k margin, so once the equation checks pass, `goorc size` repeats the k check against a swept k* before it writes the sizes file. It netlists the rounded sizes in `build/KIT/latching/` and runs the floating-source DC sweep of `doc/load-window.md` at every corner of the limits file, one ngspice process per corner side by side, with both inputs at their common modes and the template at rest. Each sweep takes the cross pair at 0.98, 1 and 1.02 times its drawn width. g_diff at zero output falls linearly with the cross width, so the width at which it reaches zero gives the swept k* as that scale times the corner's drawn k. The scale is read between the two widths around the zero, or on the line through the nearest two where the zero lies outside them. A g_diff that does not fall with the width, or a sweep file that is missing or garbled, fails the sizing. A load of 0.2 um at 12 /V with k = 1.125 (`tests/cases/latching_sky130_short_load.toml`) passes the predicted check, and `tests/test_latching.py` holds that this check refuses it at every corner and finds it latched at rest at tt, ff and fs. That test makes 20 ngspice runs, five for each of the four designs it sizes.

## Prediction against simulation

`tests/test_prediction.py` predicts the balanced operating point of the drawn sizes afresh from the tables and compares it with ngspice's operating point of the generated schematic at every corner, with both inputs at their common modes and rst low. A second operating point with rst high gives the reset switch's on-conductance. Each non-zero drain current and gm must lie within 10%, each node voltage within 50 mV, the on-conductance within 10% and the supply current within 3%. At tt, k* must lie within 0.01 of `goorc op`'s, g_diff within 0.01 of gm_diode (the error in g_out that the same 0.01 allows), and the node capacitance within 10% of the AC admittance's. The test makes 10 ngspice runs, one for each corner of each kit, and took about 35 s on one core on this machine.

Each cell below gives the predicted figure, then the simulated one, from the tests of the CI run named in `doc/correlator-sky130.md`.

| Corner | V(tail) (V) | V(xp) (V) | V(out_p) (V) | supply (uA) | reset on (uS) | worst ID error | worst gm error |
|---|---|---|---|---|---|---|---|
| tt | 0.230, 0.230 | 0.373, 0.373 | 0.747, 0.747 | 816.8, 817.5 | 696, 697 | -0.1% (MLXP) | -0.5% (MIP) |
| ss | 0.235, 0.235 | 0.380, 0.380 | 0.649, 0.649 | 822.7, 830.1 | 346, 348 | -0.9% (MLDN) | -1.2% (MIP) |
| ff | 0.218, 0.218 | 0.356, 0.356 | 0.830, 0.831 | 804.6, 796.6 | 1503, 1489 | +1.1% (MLDN) | +0.8% (MLDN) |
| sf | 0.262, 0.261 | 0.399, 0.399 | 0.697, 0.699 | 830.3, 817.0 | 1058, 1050 | +1.7% (MLXN) | +1.3% (MLXN) |
| fs | 0.197, 0.198 | 0.347, 0.347 | 0.797, 0.795 | 802.3, 815.9 | 353, 361 | -1.7% (MLXP) | -1.8% (MQ4) |

At tt the prediction gives k* = 1.0728, g_diff = 67.3 uS and C = 1508 fF, against 1.0721 from `goorc op`, 64.9 uS and 1516 fF from its AC admittance, in `make pytest` at commit f3da2f2. Both carry the drawn junctions, which add 63 fF. SG13G2 gives C = 1770 fF against 1673 fF, 5.8% high. Its tables held the junctions of single fingers before, which gave 1823 fF against 1667 fF.

The planted fault `wrong_length` makes the lookup read the curves at the next longer table length, and the prediction test then fails at every corner.

## Drawn figures against the intent

The prediction test compares the prediction of the drawn widths with the simulation of the same widths, so a sizing error that draws a group off its intent passes it. `test_drawn_figures_hold_the_intent_at_tt` in `tests/test_prediction.py` therefore holds the simulated balanced point at tt, from the prediction test's own ngspice run, to the numbers of the design intent that the built sizes name. Each figure of each device must lie within 5% of the intent's number.

| Group | Figure | Devices |
|---|---|---|
| bias diode, input pair, quad, load diode pair | gm/ID, as gm over the drain current | MB, MIP and MIN, MQ1 to MQ4, MLDP and MLDN |
| tail | drain current | MT |
| load cross pair | k, the gm of each cross device over that of the diode device on its output | MLXP and MLXN |
| reset switch | on-conductance with rst high | MR |

The designs built at commit 425e9a3 come within 1% of their intent at tt.

| Figure | SKY130 intent | SKY130 drawn | SG13G2 intent | SG13G2 drawn |
|---|---|---|---|---|
| bias diode gm/ID (/V) | 16 | 16.00 (+0.01%) | 16 | 16.00 (-0.02%) |
| input pair gm/ID (/V) | 16 | 16.09 (+0.58%) | 16 | 16.02 (+0.10%) |
| quad gm/ID (/V) | 13 | 13.08 (+0.59%) | 12 | 12.03 (+0.22%) |
| load diode gm/ID (/V) | 14 | 14.03 (+0.21%) | 14 | 13.99 (-0.04%) |
| tail current (uA) | 800 | 792.5 (-0.93%) | 760 | 761.2 (+0.16%) |
| load k | 0.87 | 0.8699 (-0.02%) | 0.92 | 0.9199 (-0.01%) |
| reset on-conductance (uS) | 700 | 698.9 (-0.16%) | 600 | 599.7 (-0.04%) |

The planted faults `wide_finger` on SKY130 and `lost_finger` on SG13G2 draw the reset switch off its on-conductance, and the prediction test passes both. `wide_finger` reads the conductance per width at a finger of total/(nf + 1) while it draws one of total/nf, which gives 803 uS against 700 uS. `lost_finger` draws the six fingers of the SG13G2 switch at six sevenths of its width, 460 uS against 600 uS in the `.ci/run` of commit a4fc05b. The same `wide_finger` on SG13G2 draws a finger outside the tables, and the sizing stops there.

The test fails as well under the planted fault `narrow_reset`, whose one-finger switch at the kit's minimum width the reset row cannot catch, since the chosen load forgets the output within 20 ns by itself. The sign-off plants it a second time as `narrow_reset_drawn` with this test as its check. `make predict` runs the test on an attempt before `make signoff-attempt` signs it off, and the three SKY130 attempts pass it.
