# SG13G2 attempt 3

This record is written by `python3 -m goorc record sg13g2 3` from the design intent, the goorc window study that `make predict KIT=sg13g2 ATTEMPT=3` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

The intent is `design/sg13g2/attempts/3.toml`. The analysis chose it as the mismatch rows alone, with the quad of attempt 2 for its smaller offset current, the drawn input pair without the wide pair's pole, and k for a predicted worst residue near 35 mV.

| Group | Choices | Fingers x width / length (um) |
|---|---|---|
| bias diode | gm_id 16, l 0.5, nf 2 | 2 x 4.71 / 0.5 |
| input | gm_id 16, l 0.13, nf 10 | 10 x 7.48 / 0.13 |
| quad | gm_id 12, l 0.27, nf 4 | 4 x 5.04 / 0.27 |
| load diode | gm_id 14, l 0.5, nf 20 | 20 x 9.21 / 0.5 |
| load cross | k 0.92, nf 18 | 18 x 9.42 / 0.5 |
| reset | on_conductance_us 600, l 0.13, nf 2 | 2 x 14.62 / 0.13 |
| tail | | 67 x 4.71 / 0.5 |

The tail carries 760 uA from a 25 uA reference, the echo's common mode is 0.75 V and the template's 0.87 V.

## Sign-off run

| Command | Commit | Cores | Wall time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/attempts/sg13g2.toml -D attempt=3` | b4fa73b+ | 2 | 6.1 min | FAIL |

The items that failed with no pending row to cover them are `faults:pending/narrow_reset`.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.9200 | 1.1387 | 2.9 | 1.185 | 2.1, 1.5 | 0.5, 0.3 | 32.3, 36.8 |
| ss | 0.9200 | 1.1804 | 2.7 | 1.088 | 1.2, 0.9 | 0.2, 0.2 | 24.7, 29.8 |
| ff | 0.9199 | 1.1128 | 2.9 | 1.211 | 2.5, 1.8 | 0.6, 0.4 | 33.7, 41.6 |
| sf | 0.9199 | 1.1320 | 3.1 | 1.177 | 2.4, 1.8 | 0.6, 0.4 |  |
| fs | 0.9200 | 1.1461 | 2.8 | 1.187 | 1.7, 1.3 | 0.4, 0.3 |  |

Predicted: worst detection 1.2 mV, worst residue 33.7 mV, ratio 0.035. The window's highest k is 1.0938, set at ff, and k* at rest spreads by 0.0608 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 0.8904 mV | ss | layout | no | tau 2.7 ns against the 10 ns to the sampling instant; the aligned charge gives 44 mV over 1661 fF, G 1.09 |
| offset | at least 200 mV | 0.1829 mV | ss | layout | no | an echo 2 ns off keeps 30% of the charge; tau 2.7 ns against the 10 ns to the sampling instant; the aligned charge gives 44 mV over 1661 fF, G 1.09 |
| reject_template | at most 50 mV | 0.05919 mV | ss | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 0.05919 mV | ss | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 36.85 mV | tt sample 17 | layout | yes | offset current 18.8 uA, the worst of 30 (98% from the quad), over g_diff 587 uS |
| reject_input_mc | at most 50 mV | 36.85 mV | tt sample 17 | layout | yes | offset current 18.8 uA, the worst of 30 (98% from the quad), over g_diff 587 uS |
| reject_template_mc_extremes | at most 50 mV | 41.6 mV | ff sample 17 | layout | yes | offset current 20.5 uA, the worst of 20 (98% from the quad), over g_diff 613 uS |
| reject_input_mc_extremes | at most 50 mV | 41.6 mV | ff sample 17 | layout | yes | offset current 20.5 uA, the worst of 20 (98% from the quad), over g_diff 613 uS |
| reset | at most 20 mV | 0.02984 mV | sf | layout | yes | the reset switch of 600 uS on 1737 fF |
| current | at most 900 uA | 806.8 uA | fs | layout | yes | the tail's 760 uA and the 25 uA reference |
| area | at most 2500 um2 | 2493 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at most 0.543. This attempt's weakest G of 1.088 lifts that ceiling to 0.591, and its corner spread of k* of 0.0608 brings the closed form down to 0.083, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 0.8904 mV at ss | 200 mV | 224.6 | with the residue at 50 mV the ceiling allows at most 29.6 mV, short by 6.8 |
| offset | 0.1829 mV at ss | 200 mV | 1093.8 | with the residue at 50 mV the ceiling allows at most 29.6 mV, short by 6.8 |

The signed-off ratio of worst detection to worst residue is 0.021, under the closed form of 0.083 and under the ceiling of 0.591.
