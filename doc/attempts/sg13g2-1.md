# SG13G2 attempt 1

This record is written by `python3 -m goorc record sg13g2 1` from the design intent, the goorc window study that `make predict KIT=sg13g2 ATTEMPT=1` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

The intent is `design/sg13g2/attempts/1.toml`. The analysis chose it as the bound's optimum as simulated, the drawn 0.5 um loads with the best ratio and detection of the load map, with k 0.002 under the top of their window.

| Group | Choices | Fingers x width / length (um) |
|---|---|---|
| bias diode | gm_id 16, l 0.5, nf 2 | 2 x 4.71 / 0.5 |
| input | gm_id 16, l 0.13, nf 10 | 10 x 7.38 / 0.13 |
| quad | gm_id 14, l 0.18, nf 4 | 4 x 6.47 / 0.18 |
| load diode | gm_id 14, l 0.5, nf 18 | 18 x 9.22 / 0.5 |
| load cross | k 1.1318, nf 18 | 18 x 10.5 / 0.5 |
| reset | on_conductance_us 600, l 0.13, nf 2 | 2 x 14.62 / 0.13 |
| tail | | 67 x 4.71 / 0.5 |

The tail carries 760 uA from a 25 uA reference, the echo's common mode is 0.75 V and the template's 0.9 V.

## Sign-off run

| Command | Commit | Cores | Wall time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/attempts/sg13g2.toml -D attempt=1` | b4fa73b+ | 2 | 6.1 min | FAIL |

The items that failed with no pending row to cover them are `spec:reject_template_mc`, `spec:reject_input_mc`, `spec:reject_template_mc_extremes`, `spec:reject_input_mc_extremes`, `faults:pending/narrow_reset`.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.1318 | 1.1925 | 11.6 | 1.363 | 33.0, 25.4 | 10.6, 7.0 | 130.7, 138.5 |
| ss | 1.1323 | 1.2569 | 6.3 | 1.306 | 14.5, 10.8 | 4.3, 2.8 | 76.8, 87.7 |
| ff | 1.1311 | 1.1441 | 41.9 | 1.332 | 63.7, 51.5 | 21.3, 14.5 | 170.2, 182.5 |
| sf | 1.1315 | 1.1807 | 14.7 | 1.335 | 37.7, 29.1 | 12.2, 8.0 |  |
| fs | 1.1320 | 1.2036 | 9.7 | 1.385 | 29.3, 22.5 | 9.5, 6.3 |  |

Predicted: worst detection 14.5 mV, worst residue 170.2 mV, ratio 0.085. The window's highest k is 1.1334, set at ff, and k* at rest spreads by 0.1110 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 10.81 mV | ss | layout | no | tau 6.3 ns against the 10 ns to the sampling instant; the aligned charge gives 57 mV over 1711 fF, G 1.31 |
| offset | at least 200 mV | 2.843 mV | ss | layout | no | an echo 2 ns off keeps 31% of the charge; tau 6.3 ns against the 10 ns to the sampling instant; the aligned charge gives 57 mV over 1711 fF, G 1.31 |
| reject_template | at most 50 mV | 0.344 mV | ff | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 0.5835 mV | ff | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 138.5 mV | tt sample 11 | layout | no | offset current 24.6 uA, the worst of 30 (99% from the quad), over g_diff 153 uS |
| reject_input_mc | at most 50 mV | 138.5 mV | tt sample 11 | layout | no | offset current 24.6 uA, the worst of 30 (99% from the quad), over g_diff 153 uS |
| reject_template_mc_extremes | at most 50 mV | 182.5 mV | ff sample 11 | layout | no | offset current 25.7 uA, the worst of 20 (98% from the quad), over g_diff 44 uS |
| reject_input_mc_extremes | at most 50 mV | 182.5 mV | ff sample 11 | layout | no | offset current 25.7 uA, the worst of 20 (98% from the quad), over g_diff 44 uS |
| reset | at most 20 mV | 1.961 mV | sf | layout | yes | the reset switch of 600 uS on 1789 fF |
| current | at most 900 uA | 807.5 uA | fs | layout | yes | the tail's 760 uA and the 25 uA reference |
| area | at most 2500 um2 | 2396 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at most 0.543. This attempt's weakest G of 1.306 lifts that ceiling to 0.709, and its corner spread of k* of 0.1110 brings the closed form down to 0.059, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 10.81 mV at ss | 200 mV | 18.5 | with the residue at 50 mV the ceiling allows at most 35.5 mV, short by 5.6 |
| offset | 2.843 mV at ss | 200 mV | 70.3 | with the residue at 50 mV the ceiling allows at most 35.5 mV, short by 5.6 |
| reject_template_mc | 138.5 mV at tt sample 11 | 50 mV | 2.8 | with the detection at 200 mV the ceiling needs a residue of at least 282 mV, 5.6 times the limit |
| reject_input_mc | 138.5 mV at tt sample 11 | 50 mV | 2.8 | with the detection at 200 mV the ceiling needs a residue of at least 282 mV, 5.6 times the limit |
| reject_template_mc_extremes | 182.5 mV at ff sample 11 | 50 mV | 3.7 | with the detection at 200 mV the ceiling needs a residue of at least 282 mV, 5.6 times the limit |
| reject_input_mc_extremes | 182.5 mV at ff sample 11 | 50 mV | 3.7 | with the detection at 200 mV the ceiling needs a residue of at least 282 mV, 5.6 times the limit |

The signed-off ratio of worst detection to worst residue is 0.059, over the closed form of 0.059 and under the ceiling of 0.709.
