# SG13G2 attempt 2

This record is written by `python3 -m goorc record sg13g2 2` from the design intent, the goorc window study that `make predict KIT=sg13g2 ATTEMPT=2` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

The intent is `design/sg13g2/attempts/2.toml`. The analysis chose it as the leaky integrator at its own optimum, with the input pair at 18 /V, the longest quad that meets its fT and full switching at ss, and tau near 10 ns at ss.

| Group | Choices | Fingers x width / length (um) |
|---|---|---|
| bias diode | gm_id 16, l 0.5, nf 2 | 2 x 4.71 / 0.5 |
| input | gm_id 18, l 0.13, nf 30 | 30 x 4.035 / 0.13 |
| quad | gm_id 12, l 0.27, nf 4 | 4 x 5.035 / 0.27 |
| load diode | gm_id 14, l 0.5, nf 18 | 18 x 9.36 / 0.5 |
| load cross | k 1.1, nf 18 | 18 x 10.345 / 0.5 |
| reset | on_conductance_us 600, l 0.13, nf 2 | 2 x 14.62 / 0.13 |
| tail | | 68 x 4.71 / 0.5 |

The tail carries 760 uA from a 25 uA reference, the echo's common mode is 0.72 V and the template's 0.85 V.

## Sign-off run

| Command | Commit | Cores | Wall time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/attempts/sg13g2.toml -D attempt=2` | b4fa73b+ | 2 | 7.3 min | FAIL |

The items that failed with no pending row to cover them are `spec:reject_template_mc`, `spec:reject_input_mc`, `spec:reject_template_mc_extremes`, `spec:reject_input_mc_extremes`, `faults:pending/narrow_reset`.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.1002 | 1.1395 | 17.2 | 1.163 | 30.3, 21.3 | 9.5, 5.5 | 139.0, 111.5 |
| ss | 1.1006 | 1.1805 | 9.5 | 1.072 | 14.4, 9.9 | 4.0, 2.2 | 84.2, 69.4 |
| ff | 1.0997 | 1.1133 | 41.9 | 1.190 | 52.2, 37.9 | 16.9, 10.1 | 165.1, 143.9 |
| sf | 1.1000 | 1.1329 | 21.3 | 1.156 | 32.4, 22.5 | 10.1, 5.8 |  |
| fs | 1.1004 | 1.1469 | 14.1 | 1.165 | 28.4, 20.1 | 8.8, 5.3 |  |

Predicted: worst detection 14.4 mV, worst residue 165.1 mV, ratio 0.087. The window's highest k is 1.1029, set at ff, and k* at rest spreads by 0.0671 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 9.871 mV | ss | layout | no | tau 9.5 ns against the 10 ns to the sampling instant; the aligned charge gives 38 mV over 1696 fF, G 1.07 |
| offset | at least 200 mV | 2.189 mV | ss | layout | no | an echo 2 ns off keeps 30% of the charge; tau 9.5 ns against the 10 ns to the sampling instant; the aligned charge gives 38 mV over 1696 fF, G 1.07 |
| reject_template | at most 50 mV | 0.2294 mV | fs | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 0.3245 mV | ff | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 111.5 mV | tt sample 17 | layout | no | offset current 18.8 uA, the worst of 30 (98% from the quad), over g_diff 102 uS |
| reject_input_mc | at most 50 mV | 111.5 mV | tt sample 17 | layout | no | offset current 18.8 uA, the worst of 30 (98% from the quad), over g_diff 102 uS |
| reject_template_mc_extremes | at most 50 mV | 143.9 mV | ff sample 17 | layout | no | offset current 20.5 uA, the worst of 20 (98% from the quad), over g_diff 44 uS |
| reject_input_mc_extremes | at most 50 mV | 143.9 mV | ff sample 17 | layout | no | offset current 20.5 uA, the worst of 20 (98% from the quad), over g_diff 44 uS |
| reset | at most 20 mV | 2.867 mV | sf | layout | yes | the reset switch of 600 uS on 1773 fF |
| current | at most 900 uA | 807.7 uA | fs | layout | yes | the tail's 760 uA and the 25 uA reference |
| area | at most 2500 um2 | 2412 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at most 0.543. This attempt's weakest G of 1.072 lifts that ceiling to 0.582, and its corner spread of k* of 0.0671 brings the closed form down to 0.076, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 9.871 mV at ss | 200 mV | 20.3 | with the residue at 50 mV the ceiling allows at most 29.1 mV, short by 6.9 |
| offset | 2.189 mV at ss | 200 mV | 91.3 | with the residue at 50 mV the ceiling allows at most 29.1 mV, short by 6.9 |
| reject_template_mc | 111.5 mV at tt sample 17 | 50 mV | 2.2 | with the detection at 200 mV the ceiling needs a residue of at least 344 mV, 6.9 times the limit |
| reject_input_mc | 111.5 mV at tt sample 17 | 50 mV | 2.2 | with the detection at 200 mV the ceiling needs a residue of at least 344 mV, 6.9 times the limit |
| reject_template_mc_extremes | 143.9 mV at ff sample 17 | 50 mV | 2.9 | with the detection at 200 mV the ceiling needs a residue of at least 344 mV, 6.9 times the limit |
| reject_input_mc_extremes | 143.9 mV at ff sample 17 | 50 mV | 2.9 | with the detection at 200 mV the ceiling needs a residue of at least 344 mV, 6.9 times the limit |

The signed-off ratio of worst detection to worst residue is 0.069, under the closed form of 0.076 and under the ceiling of 0.582.
