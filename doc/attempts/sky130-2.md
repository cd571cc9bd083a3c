# SKY130 attempt 2

This record is written by `python3 -m goorc record sky130 2` from the design intent, the goorc window study that `make predict KIT=sky130 ATTEMPT=2` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

The intent is `design/sky130/attempts/2.toml`. The analysis chose it as the leaky integrator at its own optimum, with the input pair at 19 /V, the longest quad that meets its fT and full switching at ss, and tau near 10 ns at ss.

| Group | Choices | Fingers x width / length (um) |
|---|---|---|
| bias diode | gm_id 16, l 0.5, nf 1 | 1 x 10.045 / 0.5 |
| input | gm_id 19, l 0.15, nf 40 | 40 x 4.395 / 0.15 |
| quad | gm_id 13, l 0.32, nf 4 | 4 x 6.77 / 0.32 |
| load diode | gm_id 14, l 0.5, nf 18 | 18 x 14.155 / 0.5 |
| load cross | k 1.036, nf 18 | 18 x 14.685 / 0.5 |
| reset | on_conductance_us 700, l 0.15, nf 1 | 1 x 1.905 / 0.15 |
| tail | | 35 x 10.045 / 0.5 |

The tail carries 800 uA from a 25 uA reference, the echo's common mode is 0.97 V and the template's 1.22 V.

## Sign-off run

| Command | Commit | Cores | Wall time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/attempts/sky130.toml -D attempt=2` | 77eb220 | 2 | 11.1 min | FAIL |

The items that failed with no pending row to cover them are `spec:reject_template_mc`, `spec:reject_input_mc`, `spec:reject_template_mc_extremes`, `spec:reject_input_mc_extremes`, `faults:pending/narrow_reset`.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.0359 | 1.0619 | 20.7 | 1.041 | 35.5, 15.9 | 10.9, 3.6 | 206.5, 244.1 |
| ss | 1.0362 | 1.1005 | 9.5 | 0.886 | 12.5, 4.4 | 3.2, 0.2 | 98.4, 125.1 |
| ff | 1.0354 | 1.0481 | 37.8 | 1.080 | 59.8, 33.5 | 20.5, 9.6 | 240.6, 294.0 |
| sf | 1.0363 | 1.0766 | 13.4 | 1.015 | 29.9, 14.1 | 8.8, 2.7 |  |
| fs | 1.0355 | 1.0543 | 29.8 | 1.044 | 36.4, 15.1 | 11.4, 3.6 |  |

Predicted: worst detection 12.5 mV, worst residue 240.6 mV, ratio 0.052. The window's highest k is 1.0377, set at ff, and k* at rest spreads by 0.0526 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 4.419 mV | ss | layout | no | tau 9.5 ns against the 10 ns to the sampling instant; the aligned charge gives 38 mV over 1465 fF, G 0.89 |
| offset | at least 200 mV | -0.2136 mV | ss | layout | no | an echo 2 ns off keeps 30% of the charge; tau 9.5 ns against the 10 ns to the sampling instant; the aligned charge gives 38 mV over 1465 fF, G 0.89 |
| reject_template | at most 50 mV | 3.697 mV | ff | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 3.57 mV | ff | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 244.1 mV | tt sample 15 | layout | no | offset current 18.7 uA, the worst of 30 (88% from the quad), over g_diff 72 uS |
| reject_input_mc | at most 50 mV | 244.1 mV | tt sample 15 | layout | no | offset current 18.7 uA, the worst of 30 (88% from the quad), over g_diff 72 uS |
| reject_template_mc_extremes | at most 50 mV | 294 mV | ff sample 15 | layout | no | offset current 20.6 uA, the worst of 20 (87% from the quad), over g_diff 41 uS |
| reject_input_mc_extremes | at most 50 mV | 294 mV | ff sample 15 | layout | no | offset current 20.6 uA, the worst of 20 (87% from the quad), over g_diff 41 uS |
| reset | at most 20 mV | 0.2482 mV | ss | layout | yes | the reset switch of 700 uS on 1465 fF |
| current | at most 900 uA | 825.3 uA | sf | layout | yes | the tail's 800 uA and the 25 uA reference |
| area | at most 5000 um2 | 2380 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at most 0.570. This attempt's weakest G of 0.886 lowers that ceiling to 0.505, and its corner spread of k* of 0.0526 brings the closed form down to 0.081, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 4.419 mV at ss | 200 mV | 45.3 | with the residue at 50 mV the ceiling allows at most 25.3 mV, short by 7.9 |
| offset | -0.2136 mV at ss | 200 mV | wrong sign | with the residue at 50 mV the ceiling allows at most 25.3 mV, short by 7.9 |
| reject_template_mc | 244.1 mV at tt sample 15 | 50 mV | 4.9 | with the detection at 200 mV the ceiling needs a residue of at least 396 mV, 7.9 times the limit |
| reject_input_mc | 244.1 mV at tt sample 15 | 50 mV | 4.9 | with the detection at 200 mV the ceiling needs a residue of at least 396 mV, 7.9 times the limit |
| reject_template_mc_extremes | 294 mV at ff sample 15 | 50 mV | 5.9 | with the detection at 200 mV the ceiling needs a residue of at least 396 mV, 7.9 times the limit |
| reject_input_mc_extremes | 294 mV at ff sample 15 | 50 mV | 5.9 | with the detection at 200 mV the ceiling needs a residue of at least 396 mV, 7.9 times the limit |

The signed-off ratio of worst detection to worst residue is 0.015, under the closed form of 0.081 and under the ceiling of 0.505.
