# SKY130 attempt 1

This record is written by `python3 -m goorc record sky130 1` from the design intent, the goorc window study that `make predict KIT=sky130 ATTEMPT=1` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

`design/sky130/attempts/1.toml`: the bound's optimum: loads of 0.25 um, whose gm/C raises G most, with k 0.002 under the top of their window.

| Group | Choices | Fingers x width / length (um) |
|---|---|---|
| bias diode | gm_id 16, l 0.5, nf 1 | 1 x 10.045 / 0.5 |
| input | gm_id 16, l 0.15, nf 10 | 10 x 9.52 / 0.15 |
| quad | gm_id 16, l 0.25, nf 4 | 4 x 9.22 / 0.25 |
| load diode | gm_id 14, l 0.25, nf 18 | 18 x 10.395 / 0.25 |
| load cross | k 1.0827, nf 18 | 18 x 11.31 / 0.25 |
| reset | on_conductance_us 700, l 0.18, nf 1 | 1 x 5.655 / 0.18 |
| tail | | 35 x 10.045 / 0.5 |

The tail carries 800 uA from a 25 uA reference, the echo's common mode is 1 V and the template's 1.2 V.

## Sign-off run

| Command | Commit | Cores | Wall time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/attempts/sky130.toml -D attempt=1` | 748b4d7+ | 1 | 18.5 min | OPEN |

Every item that failed is covered by a row of `signoff/pending`, whose keys of the kit's name cover the attempt's run.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.0827 | 1.0998 | 15.0 | 1.331 | 73.2, 37.3 | 33.3, 13.9 | 221.3, 248.1 |
| ss | 1.0842 | 1.1082 | 11.1 | 1.276 | 57.9, 24.0 | 22.0, 8.3 | 200.9, 237.9 |
| ff | 1.0808 | 1.1023 | 11.2 | 1.414 | 64.4, 47.0 | 36.8, 18.8 | 190.2, 222.6 |
| sf | 1.0846 | 1.1060 | 11.7 | 1.369 | 63.3, 37.1 | 28.1, 13.6 |  |
| fs | 1.0809 | 1.0961 | 17.0 | 1.303 | 78.9, 34.3 | 36.1, 13.0 |  |

Predicted: worst detection 57.9 mV, worst residue 221.3 mV, ratio 0.262. The window's highest k is 1.0844, set at fs, and k* at rest spreads by 0.0154 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 24.01 mV | ss | layout | no | tau 11.1 ns against the 10 ns to the sampling instant; the aligned charge gives 152 mV over 655 fF, G 1.28 |
| offset | at least 200 mV | 8.308 mV | ss | layout | no | an echo 2 ns off keeps 32% of the charge; tau 11.1 ns against the 10 ns to the sampling instant; the aligned charge gives 152 mV over 655 fF, G 1.28 |
| reject_template | at most 50 mV | 1.849 mV | fs | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 1.634 mV | fs | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 248.1 mV | tt sample 12 | layout | no | offset current 24.7 uA, the worst of 30 (82% from the quad), over g_diff 44 uS |
| reject_input_mc | at most 50 mV | 248.1 mV | tt sample 12 | layout | no | offset current 24.7 uA, the worst of 30 (82% from the quad), over g_diff 44 uS |
| reject_template_mc_extremes | at most 50 mV | 237.9 mV | ss sample 12 | layout | no | offset current 20.3 uA, the worst of 20 (81% from the quad), over g_diff 59 uS |
| reject_input_mc_extremes | at most 50 mV | 237.9 mV | ss sample 12 | layout | no | offset current 20.3 uA, the worst of 20 (81% from the quad), over g_diff 59 uS |
| reset | at most 20 mV | 0.5078 mV | fs | layout | yes | the reset switch of 700 uS on 663 fF |
| current | at most 900 uA | 819 uA | sf | layout | yes | the tail's 800 uA and the 25 uA reference |
| area | at most 5000 um2 | 1635 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load-window reference allows the leaky integrator a ratio of worst detection to worst residue of at most 0.570. This attempt's weakest G of 1.276 lifts that ceiling to 0.727, and its corner spread of k* of 0.0154 brings the closed form down to 0.286, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 24.01 mV at ss | 200 mV | 8.3 | with the residue at 50 mV the ceiling allows at most 36.4 mV, short by 5.5 |
| offset | 8.308 mV at ss | 200 mV | 24.1 | with the residue at 50 mV the ceiling allows at most 36.4 mV, short by 5.5 |
| reject_template_mc | 248.1 mV at tt sample 12 | 50 mV | 5.0 | with the detection at 200 mV the ceiling needs a residue of at least 275 mV, 5.5 times the limit |
| reject_input_mc | 248.1 mV at tt sample 12 | 50 mV | 5.0 | with the detection at 200 mV the ceiling needs a residue of at least 275 mV, 5.5 times the limit |
| reject_template_mc_extremes | 237.9 mV at ss sample 12 | 50 mV | 4.8 | with the detection at 200 mV the ceiling needs a residue of at least 275 mV, 5.5 times the limit |
| reject_input_mc_extremes | 237.9 mV at ss sample 12 | 50 mV | 4.8 | with the detection at 200 mV the ceiling needs a residue of at least 275 mV, 5.5 times the limit |

The signed-off ratio of worst detection to worst residue is 0.097, under the closed form of 0.286 and under the ceiling of 0.727.
