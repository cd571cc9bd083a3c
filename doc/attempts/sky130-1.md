# SKY130 attempt 1

This record is written by `python3 -m goorc record sky130 1` from the design intent, the goorc window study that `make predict KIT=sky130 ATTEMPT=1` ran and the figures of the sign-off below. Edit the generator, not the record.

## Design intent

The intent is `design/sky130/attempts/1.toml`. The analysis chose it as the bound's optimum, the loads of 0.25 um whose gm/C raises G most, with k 0.002 under the top of their window.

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
| `signoff run signoff/attempts/sky130.toml -D attempt=1` | 77eb220 | 2 | 8.7 min | FAIL |

The items that failed with no pending row to cover them are `spec:reject_template_mc`, `spec:reject_input_mc`, `spec:reject_template_mc_extremes`, `spec:reject_input_mc_extremes`, `faults:pending/narrow_reset`.

## Predicted and signed-off figures

The predictions are goorc window's with the load that follows the template. The offset is the smaller of the early and late echoes, and the residue the worst mismatch sample, predicted as the median worst of the samples.

| Corner | k | k* at rest, DC sweep | tau (ns) | G | detect predicted, signed (mV) | offset predicted, signed (mV) | worst residue predicted, signed (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.0827 | 1.0998 | 16.1 | 1.277 | 68.8, 46.4 | 29.0, 17.1 | 221.3, 287.6 |
| ss | 1.0842 | 1.1082 | 12.1 | 1.202 | 50.7, 31.4 | 17.8, 10.7 | 200.9, 278.3 |
| ff | 1.0808 | 1.1023 | 11.9 | 1.369 | 64.4, 53.5 | 34.8, 22.6 | 190.2, 258.0 |
| sf | 1.0846 | 1.1060 | 12.6 | 1.312 | 61.0, 45.2 | 25.6, 16.4 |  |
| fs | 1.0809 | 1.0961 | 18.3 | 1.250 | 72.4, 43.8 | 30.4, 16.5 |  |

Predicted: worst detection 50.7 mV, worst residue 221.3 mV, ratio 0.229. The window's highest k is 1.0844, set at fs, and k* at rest spreads by 0.0154 over the corners.

## Binding rows

| Row | Limit | Worst | Where | Netlist | Met | Limited by |
|---|---|---|---|---|---|---|
| detect | at least 200 mV | 31.38 mV | ss | layout | no | tau 12.1 ns against the 10 ns to the sampling instant; the aligned charge gives 118 mV over 714 fF, G 1.20 |
| offset | at least 200 mV | 10.72 mV | ss | layout | no | an echo 2 ns off keeps 32% of the charge; tau 12.1 ns against the 10 ns to the sampling instant; the aligned charge gives 118 mV over 714 fF, G 1.20 |
| reject_template | at most 50 mV | 3.005 mV | fs | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_input | at most 50 mV | 3.048 mV | fs | layout | yes | no mismatch, so only the balanced circuit's own asymmetry |
| reject_template_mc | at most 50 mV | 287.6 mV | tt sample 18 | layout | no | offset current 24.7 uA, the worst of 30 (82% from the quad), over g_diff 44 uS |
| reject_input_mc | at most 50 mV | 287.6 mV | tt sample 18 | layout | no | offset current 24.7 uA, the worst of 30 (82% from the quad), over g_diff 44 uS |
| reject_template_mc_extremes | at most 50 mV | 278.3 mV | ss sample 18 | layout | no | offset current 20.3 uA, the worst of 20 (81% from the quad), over g_diff 59 uS |
| reject_input_mc_extremes | at most 50 mV | 278.3 mV | ss sample 18 | layout | no | offset current 20.3 uA, the worst of 20 (81% from the quad), over g_diff 59 uS |
| reset | at most 20 mV | 0.5839 mV | fs | layout | yes | the reset switch of 700 uS on 715 fF |
| current | at most 900 uA | 819 uA | sf | layout | yes | the tail's 800 uA and the 25 uA reference |
| area | at most 5000 um2 | 1705 um2 | the bounding box of correlator | layout | yes | the drawn block's bounding box |

## Out of reach

The bound of the load window (Load window, The bound) allows the leaky integrator a ratio of worst detection to worst residue of at most 0.570. This attempt's weakest G of 1.202 lifts that ceiling to 0.685, and its corner spread of k* of 0.0154 brings the closed form down to 0.270, against the 4 that the detection and mismatch rows need together. The table holds each unmet row to the ceiling.

| Row | Worst | Limit | Short by | Against the bound |
|---|---|---|---|---|
| detect | 31.38 mV at ss | 200 mV | 6.4 | with the residue at 50 mV the ceiling allows at most 34.3 mV, short by 5.8 |
| offset | 10.72 mV at ss | 200 mV | 18.7 | with the residue at 50 mV the ceiling allows at most 34.3 mV, short by 5.8 |
| reject_template_mc | 287.6 mV at tt sample 18 | 50 mV | 5.8 | with the detection at 200 mV the ceiling needs a residue of at least 292 mV, 5.8 times the limit |
| reject_input_mc | 287.6 mV at tt sample 18 | 50 mV | 5.8 | with the detection at 200 mV the ceiling needs a residue of at least 292 mV, 5.8 times the limit |
| reject_template_mc_extremes | 278.3 mV at ss sample 18 | 50 mV | 5.6 | with the detection at 200 mV the ceiling needs a residue of at least 292 mV, 5.8 times the limit |
| reject_input_mc_extremes | 278.3 mV at ss sample 18 | 50 mV | 5.6 | with the detection at 200 mV the ceiling needs a residue of at least 292 mV, 5.8 times the limit |

The signed-off ratio of worst detection to worst residue is 0.109, under the closed form of 0.270 and under the ceiling of 0.685.
