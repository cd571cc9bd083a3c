# Sizing

`goorc size KIT` turns the design intent `design/KIT/correlator.toml` into finger widths and finger counts with the gm/ID tables of `doc/tables.md`, predicts the balanced operating point of the rounded sizes at every corner of `signoff/KIT.limits.toml`, and refuses a design that misses one of the checks below. It writes both into `build/KIT/sizes.json`, which the schematic, the layout generator and the benches read. The equations are in `goorc/sizing.py`, one function per group.

## Design intent

The intent holds a designer's choices. Finger counts are given where the layout needs them, and the finger width follows.

| Group | Choices | SKY130 |
|---|---|---|
| bias | tail current, reference current, echo and template common modes | 800 uA, 25 uA, 1.0 V, 1.2 V |
| bias diode | gm/ID, length, fingers | 16 /V, 0.5 um, 1 |
| input pair | gm/ID, length, fingers | 16 /V, 0.15 um, 10 |
| quad | gm/ID, length, fingers | 16 /V, 0.25 um, 4 |
| load diode pair | gm/ID, length, fingers | 14 /V, 0.5 um, 18 |
| load cross pair | k, the cross pair's gm over the diode pair's at the balanced point, and fingers; the length is the diode pair's | 1.048, 18 |
| reset switch | on-conductance with rst high, length, fingers | 700 uS, 0.15 um, 1 |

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

C = (Cgg + Cdd - 2 Cgd)(MLDP) + (Cdd + Cgd)(MLXP) + (Cgg + Cgd)(MLXN) + 2 Cdd(MQ) + Cdd(MR) = 654.6 + 75.1 + 684.0 + 30.4 + 0.8 = 1445 fF,

and tau = C/g_diff = 21.5 ns.

**Reset switch.** With rst at the supply and both outputs at their common mode, the switch has VGS = VDD - V(out) and VSB = V(out) at zero VDS. At the drawn operating point, 0.747 V, the table's channel conductance of a 1.905 um finger is 365.5 uS/um, so it conducts 696 uS against the 700 uS asked, which the sizing met at its own solution of the nodes before rounding.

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
| tt | 816.8 | 0.105 | 0.019 | 0.250 | 7.59 | 232 | 1.0728 | 67.3 | 21.5 |
| ss | 822.7 | 0.094 | 0.011 | 0.125 | 6.74 | 268 | 1.1044 | 134.2 | 10.5 |
| ff | 804.6 | 0.112 | 0.041 | 0.369 | 8.58 | 195 | 1.0603 | 41.9 | 36.1 |
| sf | 830.3 | 0.137 | 0.012 | 0.173 | 7.63 | 233 | 1.0854 | 101.4 | 14.3 |
| fs | 802.3 | 0.073 | 0.025 | 0.327 | 7.52 | 231 | 1.0652 | 47.4 | 30.4 |

The load's switching ratio moves with the corner because the quad's output conductance does. At ss the outputs sit 0.1 V lower, the quad has less VDS, and g_diff doubles, which halves tau.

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

At tt the prediction gives k* = 1.0728, g_diff = 67.3 uS and C = 1445 fF, against 1.0721 from `goorc op`, 64.9 uS and 1452 fF from its AC admittance.

The planted fault `wrong_length` makes the lookup read the curves at the next longer table length, and the prediction test then fails at every corner.
