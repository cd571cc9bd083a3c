# SKY130 attempt 3

This record is written by `python3 -m goorc record sky130 3` from the design intent, the goorc window study that `make predict KIT=sky130 ATTEMPT=3` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

The intent is `design/sky130/attempts/3.toml`. The analysis chose it as the mismatch rows alone, with the quad of attempt 2 for its smaller offset current, the drawn input pair without the wide pair's pole, and k for a predicted worst residue near 35 mV.

| Group | Choices | Fingers x width / length (um) |
|---|---|---|
| bias diode | gm_id 16, l 0.5, nf 1 | 1 x 10.045 / 0.5 |
| input | gm_id 16, l 0.15, nf 10 | 10 x 9.485 / 0.15 |
| quad | gm_id 13, l 0.32, nf 4 | 4 x 6.77 / 0.32 |
| load diode | gm_id 14, l 0.5, nf 20 | 20 x 13.87 / 0.5 |
| load cross | k 0.87, nf 18 | 18 x 13.385 / 0.5 |
| reset | on_conductance_us 700, l 0.15, nf 1 | 1 x 1.91 / 0.15 |
| tail | | 35 x 10.045 / 0.5 |

The tail carries 800 uA from a 25 uA reference, the echo's common mode is 1 V and the template's 1.22 V.

## Sign-off run

| Command | Commit | Cores | Wall time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/attempts/sky130.toml -D attempt=3` | 77eb220 | 2 | 9.6 min | FAIL |

The items that failed with no pending row to cover them are `faults:pending/narrow_reset`.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.8699 | 1.0598 | 2.7 | 1.065 | 1.6, 0.8 | 0.3, 0.1 | 34.2, 33.7 |
| ss | 0.8696 | 1.0943 | 2.5 | 0.941 | 0.8, 0.2 | 0.2, 0.1 | 25.9, 27.8 |
| ff | 0.8703 | 1.0461 | 2.5 | 1.092 | 2.1, 1.2 | 0.4, 0.1 | 34.4, 35.7 |
| sf | 0.8696 | 1.0731 | 2.5 | 1.051 | 1.3, 0.6 | 0.3, 0.0 |  |
| fs | 0.8702 | 1.0527 | 2.8 | 1.062 | 1.7, 0.9 | 0.4, 0.0 |  |

Predicted: worst detection 0.8 mV, worst residue 34.4 mV, ratio 0.024. The window's highest k is 1.0274, set at ff, and k* at rest spreads by 0.0416 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 0.2116 mV | ss | layout | no | tau 2.5 ns against the 10 ns to the sampling instant; the aligned charge gives 46 mV over 1457 fF, G 0.94 |
| offset | at least 200 mV | -0.2908 mV | ss | layout | no | an echo 2 ns off keeps 30% of the charge; tau 2.5 ns against the 10 ns to the sampling instant; the aligned charge gives 46 mV over 1457 fF, G 0.94 |
| reject_template | at most 50 mV | 0.362 mV | ss | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 0.362 mV | ss | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 33.67 mV | tt sample 12 | layout | yes | offset current 18.7 uA, the worst of 30 (88% from the quad), over g_diff 557 uS |
| reject_input_mc | at most 50 mV | 33.67 mV | tt sample 12 | layout | yes | offset current 18.7 uA, the worst of 30 (88% from the quad), over g_diff 557 uS |
| reject_template_mc_extremes | at most 50 mV | 35.7 mV | ff sample 12 | layout | yes | offset current 20.6 uA, the worst of 20 (87% from the quad), over g_diff 616 uS |
| reject_input_mc_extremes | at most 50 mV | 35.7 mV | ff sample 12 | layout | yes | offset current 20.6 uA, the worst of 20 (87% from the quad), over g_diff 616 uS |
| reset | at most 20 mV | 0.1885 mV | ss | layout | yes | the reset switch of 700 uS on 1457 fF |
| current | at most 900 uA | 826.1 uA | sf | layout | yes | the tail's 800 uA and the 25 uA reference |
| area | at most 5000 um2 | 2298 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at most 0.570. This attempt's weakest G of 0.941 lowers that ceiling to 0.536, and its corner spread of k* of 0.0416 brings the closed form down to 0.104, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 0.2116 mV at ss | 200 mV | 945.4 | with the residue at 50 mV the ceiling allows at most 26.8 mV, short by 7.5 |
| offset | -0.2908 mV at ss | 200 mV | wrong sign | with the residue at 50 mV the ceiling allows at most 26.8 mV, short by 7.5 |

The signed-off ratio of worst detection to worst residue is 0.006, under the closed form of 0.104 and under the ceiling of 0.536.
