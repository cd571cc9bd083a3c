# SG13G2 attempt 1

This record is written by `python3 -m goorc record sg13g2 1` from the design intent, the goorc window study that `make predict KIT=sg13g2 ATTEMPT=1` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

`design/sg13g2/attempts/1.toml`: the bound's optimum as simulated: the drawn 0.5 um loads, best in ratio and detection over the load map, with k 0.002 under the top of their window.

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
| `signoff run signoff/attempts/sg13g2.toml -D attempt=1` | 748b4d7 | 1 | 1.0 min | OPEN |

Every item that failed is covered by a row of `signoff/pending`, whose keys of the kit's name cover the attempt's run.

The figures come from the schematic, where no layout exists, and each row below stands for its item ROW/schematic.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.1318 | 1.1925 | 12.0 | 1.349 | 30.5, 30.6 | 9.8, 8.9 | 130.7, 147.9 |
| ss | 1.1323 | 1.2569 | 6.6 | 1.289 | 13.3, 13.2 | 4.0, 3.7 | 76.8, 98.6 |
| ff | 1.1311 | 1.1441 | 43.0 | 1.321 | 59.9, 61.1 | 19.8, 18.3 | 170.2, 188.0 |
| sf | 1.1315 | 1.1807 | 15.1 | 1.322 | 34.7, 35.4 | 11.1, 10.3 |  |
| fs | 1.1320 | 1.2036 | 10.0 | 1.369 | 27.4, 26.9 | 8.9, 7.9 |  |

Predicted: worst detection 13.3 mV, worst residue 170.2 mV, ratio 0.078. The window's highest k is 1.1334, set at ff, and k* at rest spreads by 0.1110 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 13.15 mV | ss | schematic | no | tau 6.6 ns against the 10 ns to the sampling instant; the aligned charge gives 50 mV over 1770 fF, G 1.29 |
| offset | at least 200 mV | 3.693 mV | ss | schematic | no | an echo 2 ns off keeps 31% of the charge; tau 6.6 ns against the 10 ns to the sampling instant; the aligned charge gives 50 mV over 1770 fF, G 1.29 |
| reject_template | at most 50 mV | 9.105e-05 mV | ff | schematic | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 6.64e-06 mV | ff | schematic | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 147.9 mV | tt sample 2 | schematic | no | offset current 24.6 uA, the worst of 30 (99% from the quad), over g_diff 153 uS |
| reject_input_mc | at most 50 mV | 147.9 mV | tt sample 2 | schematic | no | offset current 24.6 uA, the worst of 30 (99% from the quad), over g_diff 153 uS |
| reject_template_mc_extremes | at most 50 mV | 188 mV | ff sample 2 | schematic | no | offset current 25.7 uA, the worst of 20 (98% from the quad), over g_diff 44 uS |
| reject_input_mc_extremes | at most 50 mV | 188 mV | ff sample 2 | schematic | no | offset current 25.7 uA, the worst of 20 (98% from the quad), over g_diff 44 uS |
| reset | at most 20 mV | 1.905 mV | sf | schematic | yes | the reset switch of 600 uS on 1841 fF |
| current | at most 900 uA | 819.6 uA | fs | schematic | yes | the tail's 760 uA and the 25 uA reference |
| area | at most 2500 um2 | no figure | | | no | no layout, so no bounding box |

## Out of reach

The bound of the load-window reference allows the leaky integrator a ratio of worst detection to worst residue of at most 0.543. This attempt's weakest G of 1.289 lifts that ceiling to 0.700, and its corner spread of k* of 0.1110 brings the closed form down to 0.058, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 13.15 mV at ss | 200 mV | 15.2 | with the residue at 50 mV the ceiling allows at most 35.0 mV, short by 5.7 |
| offset | 3.693 mV at ss | 200 mV | 54.1 | with the residue at 50 mV the ceiling allows at most 35.0 mV, short by 5.7 |
| reject_template_mc | 147.9 mV at tt sample 2 | 50 mV | 3.0 | with the detection at 200 mV the ceiling needs a residue of at least 286 mV, 5.7 times the limit |
| reject_input_mc | 147.9 mV at tt sample 2 | 50 mV | 3.0 | with the detection at 200 mV the ceiling needs a residue of at least 286 mV, 5.7 times the limit |
| reject_template_mc_extremes | 188 mV at ff sample 2 | 50 mV | 3.8 | with the detection at 200 mV the ceiling needs a residue of at least 286 mV, 5.7 times the limit |
| reject_input_mc_extremes | 188 mV at ff sample 2 | 50 mV | 3.8 | with the detection at 200 mV the ceiling needs a residue of at least 286 mV, 5.7 times the limit |
| area | no figure | | | not measured, so not shown out of reach |

The signed-off ratio of worst detection to worst residue is 0.070, over the closed form of 0.058 and under the ceiling of 0.700.
