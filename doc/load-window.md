# Load window

The load of the correlator, a diode-connected PMOS pair beside a cross-coupled pair, sets how long the outputs hold a charge and how much an offset current moves them. While the template stands near its peak the quad's output conductance falls, so the load regenerates and holds the echo's charge better than it would at rest. This document is the reference for `goorc window KIT`, which works out the load window of the drawn design at every corner of the kit's limits file with a load that follows the template, or with `--extracted` that of the drawn block with the layout's wiring on its nodes (`doc/sizing.md`), for `goorc load-map KIT` and `goorc bound KIT`, which bound the detection and rejection rows taken together over the load lengths, and for `goorc codes KIT`, which studies a bias setting chosen per corner.

## Equations

At the balanced point each output sees the diode pair's transconductance gm_diode, the cross pair's gm_cross = k gm_diode, and the output conductance g_out of the loads and the two quad devices on it. Its differential conductance and switching ratio are

g_diff = gm_diode + g_out - gm_cross, k* = 1 + g_out/gm_diode.

Below k* the balanced state is stable and the outputs leak with tau = C/g_diff, where C is the node capacitance of the differential half circuit (`doc/sizing.md`) plus the 5 fF load. With the template at its peak, one quad device of each pair carries both currents while its partner is off, so it stands as a cascode on the input device and an output sees its conductance divided by its gain, gds gds_in/(gm + gmb + gds + gds_in). That lowers g_out and with it k*.

**Signal charge.** The input pair turns the echo into a differential current gm_in v_rf(t). The current reaches the quad through xp and xn, whose capacitance C_x, the devices' with the source and drain junctions that the layout draws on them (`doc/sizing.md`), against the two quad sources 2 gm_q is a pole near the carrier, with gain |H| = 1/sqrt(1 + (w C_x/2 gm_q)^2) and a phase lag atan(w C_x/2 gm_q) at 4 GHz. The pole costs its cosine twice, once in |H|, which equals the cosine of the lag, and once in the correlation of the delayed current with the template. The quad passes the share f(v_lo) = (I_A - I_B)/(I_A + I_B) of it to the outputs, where f is the quad pair's switching curve solved from the tables at each differential template voltage with its common source free. The charge of an echo shifted by d is Q(d) = integral of gm_in |H| v_rf(t - d - lag) f(v_lo(t)) dt. The aligned echo and the echoes 2 ns early and late each have their own centroid, and the output decays from Q/C at that centroid to the sampling instant at 25 ns.

**Held output at rest.** The cross pair's negative conductance saturates above a few tens of mV, so the output is held by the load's large-signal differential current i(V), not by g_diff alone. `goorc window` sweeps a floating source between the outputs of the schematic at every corner, with both inputs at their common modes and the template at rest, and takes i(V) as twice the source current, so that its slope at zero is g_diff. The held output then follows C dV/dt = -i(V) from Q/C at the charge centroid. The offset row takes the smaller of the early and late outputs.

**Offset.** At rest each quad pair splits its current evenly, so a threshold difference within a pair reaches the outputs as gm_q times that difference. The input pair's difference reaches both outputs alike and cancels, and the tail's is common mode. With sigma(dVT) = A_VT/sqrt(WL) from the Pelgrom coefficients at each group's length,

sigma_I^2 = 2 (gm_q sigma_q)^2 + (gm_diode sigma_diode)^2 + (gm_cross sigma_cross)^2,

with the current-factor terms added on SG13G2, whose models vary it. The worst of N samples is taken as z_N sigma_I, where z_N is the median of the largest |x| of N standard normal draws, 2.276 for the 30 samples at tt and 2.119 for the 20 at ss and ff. The residue is the held output of C dV/dt = z_N sigma_I - i(V) after the 100 ns from the reset release to the rejection instant.

**Load that follows the template.** The quad switches fully only near the crests of the 4 GHz carrier, and at the slow corners not quickly enough for a load held at each instantaneous template level. `goorc window` therefore measures the load's conductance averaged over the carrier. A transient of the schematic at each corner holds the outputs 5 mV apart with a floating source while the template swings at a steady amplitude, and averages the source current over eight carrier cycles after the first nanosecond. This gives g_avg(A), the carrier-averaged g_diff at zero output, at the nine amplitudes A = 0, 50, ..., 400 mV and at k and 1.04 k. The load current is then

i(V, A) = i_rest(V) - (g_avg(0) - g_avg(A)) V,

the swept load at rest less the fall of the averaged slope, and the held output follows

C dV/dt = i_signal(t) + i_offset - i(V, A(t))

through the pulse, A(t) being the template's triangular envelope. The signal current keeps its carrier, and the integration takes 1 ps steps while the template stands and 10 ps steps elsewhere. For comparison `goorc window` also sweeps the floating source with the template held at the same nine levels and integrates through every carrier cycle with the load at the instantaneous |v_lo(t)|. That held-level load is the quasi-static model of the review.

**Regenerative gain.** G is the growth of a 1 mV charge placed 1 ns before the pulse, held to the pulse's end with the load that follows the template, over the same with the load at rest. In closed form

ln G = (1/C) integral over the pulse of (g_avg(0) - g_avg(A(t))) dt.

The cross pair adds the same conductance at rest and during the pulse, so k cancels out of G. The template lowers only the quad's conductance. The ceiling of G is exp(4 ns (g_rest - g_peak)/C), the fall with the template held at its peak lasting the whole pulse.

**Window.** k* at rest is the k at which g_diff at zero output reaches zero with the template at rest, and the highest k that the design may take lies the sizing's margin of 0.01 under the smallest k* at rest over the corners. k* swinging is the k at which g_avg, averaged over the nanosecond at the top of the envelope, reaches zero. Above it the output grows during the pulse. Both follow from the two scales of the cross pair, since g_diff is linear in its width. The sweeps scale the cross pair by its multiplier m and leave its widths as written, because on the SKY130 ss corner a width given as a parameter expression models a different device than the same width written out. The earlier sweeps scaled the width and read k* at ss 0.011 low.

## Drawn designs

The tables below are of the designs drawn before the recorded attempts, with k = 1.048 on SKY130 and 1.115 on SG13G2, and without the drawn junctions. They are printed by `goorc window` on this machine at commit 0dd2426. The chosen intent's figures are in its record (Recorded attempts). G is the integration with the load that follows the template, its closed form beside it, and G at 1.04 k shows that k cancels out. The held-level columns give G of the quasi-static load integrated through every carrier cycle and of the same load averaged over each cycle, whose agreement states the error of averaging over the carrier at every corner. The detection columns give the sample at 25 ns with the load following the template, with the load at rest and with the held-level load.

SKY130:

| Corner | G | G closed form | G at 1.04 k | G held levels, full, averaged | G ceiling | g_diff rest, swinging, held peak (uS) | k* rest | k* swinging | k* held peak | output grows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.159 | 1.159 | 1.159 | 1.189, 1.189 | 1.45 | 64.5, -22.4, -69.1 | 1.0726 | 1.0395 | 1.0217 | yes |
| ss | 1.092 | 1.092 | 1.095 | 1.206, 1.206 | 1.49 | 133.0, 97.7, -7.5 | 1.1047 | 1.0890 | 1.0453 | no |
| ff | 1.185 | 1.185 | 1.186 | 1.196, 1.196 | 1.41 | 39.5, -61.1, -91.2 | 1.0601 | 1.0277 | 1.0180 | yes |
| sf | 1.170 | 1.170 | 1.170 | 1.219, 1.219 | 1.48 | 98.0, 10.1, -44.6 | 1.0858 | 1.0523 | 1.0316 | no |
| fs | 1.145 | 1.145 | 1.146 | 1.169, 1.169 | 1.40 | 45.8, -34.9, -76.0 | 1.0650 | 1.0342 | 1.0185 | yes |

| Corner | pulse end, load following, at rest (mV) | detect following, at rest, held levels (mV) | offset (mV) | worst residue following, at rest (mV) |
|---|---|---|---|---|
| tt | 80.5, 74.9 | 54.8, 51.2, 55.5 | 18.8 | 225.1, 225.1 |
| ss | 59.4, 56.9 | 27.8, 26.6, 29.1 | 8.3 | 134.5, 134.5 |
| ff | 114.1, 105.1 | 83.7, 78.1, 83.9 | 31.5 | 236.5, 236.5 |
| sf | 79.7, 73.8 | 45.6, 42.4, 46.5 | 15.3 |  |
| fs | 79.4, 74.3 | 59.6, 56.0, 60.2 | 20.3 |  |

SG13G2:

| Corner | G | G closed form | G at 1.04 k | G held levels, full, averaged | G ceiling | g_diff rest, swinging, held peak (uS) | k* rest | k* swinging | k* held peak | output grows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.349 | 1.349 | 1.350 | 1.396, 1.396 | 2.25 | 184.5, -59.3, -186.7 | 1.1916 | 1.0906 | 1.0379 | yes |
| ss | 1.289 | 1.289 | 1.291 | 1.394, 1.394 | 2.27 | 292.3, 94.8, -70.7 | 1.2528 | 1.1593 | 1.0826 | no |
| ff | 1.322 | 1.322 | 1.322 | 1.353, 1.353 | 1.97 | 82.8, -145.0, -241.5 | 1.1435 | 1.0638 | 1.0300 | yes |
| sf | 1.323 | 1.323 | 1.323 | 1.364, 1.364 | 2.11 | 153.3, -74.0, -189.6 | 1.1799 | 1.0836 | 1.0345 | yes |
| fs | 1.369 | 1.369 | 1.370 | 1.426, 1.426 | 2.36 | 215.5, -38.5, -174.2 | 1.2024 | 1.0998 | 1.0451 | yes |

| Corner | pulse end, load following, at rest (mV) | detect following, at rest, held levels (mV) | offset (mV) | worst residue following, at rest (mV) |
|---|---|---|---|---|
| tt | 56.1, 48.5 | 24.7, 21.4, 25.0 | 8.1 | 114.9, 114.9 |
| ss | 41.2, 36.5 | 10.9, 9.7, 11.3 | 3.2 | 68.5, 68.5 |
| ff | 71.4, 62.3 | 47.9, 42.3, 48.4 | 15.9 | 153.9, 153.9 |
| sf | 55.9, 48.8 | 28.2, 24.7, 28.6 | 9.2 |  |
| fs | 57.4, 49.3 | 21.9, 18.9, 22.3 | 7.1 |  |

G is 1.09 to 1.19 on SKY130 and 1.29 to 1.37 on SG13G2, and moves by at most 0.2% between k and 1.04 k. The quasi-static load gives 1.17 to 1.22 and 1.35 to 1.43, and overstates G most at ss, where the slow quad does not follow the carrier. The residue, read 88 ns after the pulse, keeps none of G: its following and resting figures agree to the printed digit. The regenerative gain raises the detection by 4 to 16% and leaves the residue, so the ratio of detection to worst residue becomes 0.117 on SKY130 (27.8 mV at ss against 236.5 mV at ff) and 0.071 on SG13G2 (10.9 mV at ss against 153.9 mV at ff).

The window of k follows from tau alone, since G does not depend on k. The highest k is 1.0501 on SKY130 and 1.1335 on SG13G2, both set at ff. The output grows during the pulse at every corner only above k = 1.0890 (SKY130) and 1.1593 (SG13G2), both set at ss, so on neither kit does a k below the highest one regenerate at ss. k* at rest spreads by 0.045 over the SKY130 corners and by 0.109 over the SG13G2 corners. The drawn SKY130 k of 1.0475 lies 0.003 under its highest k, and the drawn SG13G2 k of 1.115 lies 0.018 under.

## Prediction against simulation

`tests/test_window.py` holds the study to the schematic. Its tolerances are written in the test. The detection and offset at rest must lie within 20% and the worst residue of 30 within 35%, because the worst of 30 draws has a 10% to 90% spread from 0.79 to 1.28 times its median. With the load that follows the template, the detection and offset must lie within 15%, ln G within 25% and the echo's lag within 12%. The predicted k* must lie within 0.015 of the sweep's. The figures of both kits come from `signoff sim --schematic`, since both sign-offs run on the extracted layouts. After the sign-offs, `tests/test_after_signoff.py` holds each kit's extracted detection at every corner within 15% of the schematic's, which `make test` recorded at tt and ss and which the test simulates at the other corners.

G is measured on the schematic the way the review's probe did. A 100 ps current pulse between the outputs 2 ns before the pulse places a charge with the echo off, and G is the ratio of its growth to the pulse's end with the template to that without. The echo's lag is measured from the detection at two echo delays, zero and a quarter period, since the detection follows A cos(w (d - d0)) in the delay d. The lower edge of the window is tested at ss with one transient at 0.01 above and one at 0.01 below k* swinging, whose growth over the nanosecond at the top of the envelope must lie on the predicted side of 1. A design with k = 1.130 on SG13G2, in the upper half of the span from the drawn k to the highest, is sized, studied and simulated as well. On SKY130 that span is 0.003 wide, and no such design is built.

The figures below come from the `make test` of this machine at commit 680386f and, for SG13G2's detect and offset, from its sign-off in the `.ci/run` of commit d2da02f, whose schematic is the same.

| Figure | SKY130 predicted, simulated | SG13G2 predicted, simulated |
|---|---|---|
| G at tt | 1.159, 1.158 | 1.349, 1.387 |
| G at ss | 1.092, 1.093 | 1.289, 1.325 |
| echo's lag at tt (ps) | 23.8, 25.3 | 24.7, 22.8 |
| detect at tt, load following (mV) | 54.8, 51.0 | 24.7, 24.2 |
| offset at tt, load following (mV) | 18.8, 16.1 | 8.1, 7.2 |
| detect at ss, load following (mV) | 27.8, 27.2 | 10.9, 10.6 |
| offset at ss, load following (mV) | 8.3, 7.9 | 3.2, 2.9 |
| detect at tt, load at rest (mV) | 51.0, 51.0 | 21.3, 24.2 |
| worst residue of 30 at tt (mV) | 225, 182 | 115, 133 |
| growth at ss, 0.01 below and above k* swinging | 0.987, 1.020 | 0.992, 1.017 |
| upper design, detect at tt and ss (mV) | | 29.7, 29.7 and 13.0, 12.8 |

Every figure lies within its tolerance but the SKY130 offset at tt with the load following the template, 16.5% over the simulated one against 15%. That case stays in the tests and is listed in `signoff/pending`. The held-level load of the review's model gave ln G of 0.187 at SKY130's ss against the schematic's 0.089, and put the lower edge at ss about 0.03 too low on both kits. The carrier-averaged load replaced it for those two reasons.

The schematic and the equations now carry the source and drain junctions that the layout draws. The figures below come from the same tests in `make pytest` on this machine at commit f3da2f2, on cores 5 and 6, and the simulated SG13G2 figures of the drawn design from `signoff sim signoff/sg13g2.toml detect --schematic` and `reject --samples 30` at the same commit.

| Figure | SKY130 predicted, simulated | SG13G2 predicted, simulated |
|---|---|---|
| G at tt | 1.134, 1.134 | 1.364, 1.386 |
| G at ss | 1.038, 1.040 | 1.306, 1.326 |
| echo's lag at tt (ps) | 27.1, 29.5 | 22.6, 22.4 |
| detect at tt, load following (mV) | 47.4, 43.1 | 26.5, 24.5 |
| offset at tt, load following (mV) | 16.2, 13.9 | 8.7, 7.2 |
| detect at ss, load following (mV) | 22.8, 22.0 | 11.8, 10.8 |
| offset at ss, load following (mV) | 6.7, 6.4 | 3.4, 2.9 |
| worst residue of 30 at tt (mV) | 225, 182 | 115, 123 |
| growth at ss, 0.01 below and above k* swinging | 0.996, 1.026 | 0.990, 1.016 |
| upper design, detect at tt and ss (mV) | | 32.1, 30.1 and 14.1, 13.0 |
| upper design, offset at tt and ss (mV) | | 10.4, 8.7 and 4.2, 3.6 |

The junctions add 32 fF to xp and xn on SKY130, which moves the echo's lag on the schematic from 25.3 to 29.5 ps and the source-node model's from 23.8 to 27.1 ps, 8% short of it against the 12% that the test allows. The schematic's aligned detection at tt falls from 51.0 to 43.1 mV. On SG13G2 the tables held the junctions of single fingers before, more than the drawn ones, so the equations' output capacitance falls and their lag moves from 24.7 to 22.6 ps, now within 1% of the schematic's. The offsets of the SKY130 design at tt, of the SG13G2 upper design at tt and ss and of the SG13G2 design at tt and ss lie 16%, 19%, 16%, 20% and 17% over the simulated ones against 15%, while the aligned detections lie within 10%. Those five cases stay in the tests and are listed in `signoff/pending`; the SG13G2 design's two were compared with its schematic sign-off after it, and now run in `tests/test_window.py`. The same seed gives other mismatch samples once the SG13G2 models are given the junction geometry, whose capacitance cannot move a residue read 88 ns after the pulse, so the worst of 30 at tt moves from 132.7 mV (sample 2) to 122.7 mV (sample 15). The tables above this one were not run again with the junctions.

The study makes, per kit and corner, one ngspice run of 28 DC sweeps over k, one of 18 DC sweeps over the template levels and one of 18 transients of 3 ns for the averaged load. The tests add, per kit, two transients for G at each of tt and ss, two for the lag, two at the lower edge, one SKY130 detect run at ss, and for the SG13G2 upper design one sizing with its sweeps, one study and two detect runs.

## The bound

### Leaky integrator

The detection is Q/C exp(-dt/tau) with dt = 10 ns from the centroid to the sampling instant, and the residue is z sigma_I tau/C once the 100 ns are long against tau. Their ratio, Q exp(-dt/tau)/(z sigma_I tau), no longer holds C, k or the current, and is greatest at tau = dt:

R_max = Q / (e dt z sigma_I).

With the input pair at (gm/ID)_in carrying 2 I_q, ideal hard switching (Q = (gm/ID)_in 2 I_q s with s = (vpp/2)(2/pi) 2 ns = 15.9 fV s for the 50 mVpp echo), and the quad's threshold mismatch alone, sigma_I = sqrt(2) (gm/ID)_q I_q A_VT / sqrt(W_q L_q) with W_q = I_q/(ID/W)_q, the current enters only through the quad's area:

R_max = sqrt(2) (gm/ID)_in s sqrt(I_q L_q / (ID/W)_q) / (e dt z (gm/ID)_q A_VT(L_q)).

`goorc window` evaluates it at tt with the supply current held 5% under 900 uA, so I_q = 207.5 uA, over every table length of the quad and its highest gm/ID whose fT is at least 1.5 times the carrier and whose full-switching voltage is at most the template's 400 mV peak over 1.25, with the quad's four gates in at most a quarter of the area limit. The input pair takes the highest gm/ID at the kit's shortest length that keeps its fT at 1.5 times the carrier.

The figures below come from `goorc window` on this machine at commit 0dd2426, and `tests/test_window.py` holds them to this table.

| Kit | R_max | quad length (um) | quad gm/ID (1/V) | input gm/ID (1/V) | A_VT (mV um) | short of 4 by |
|---|---|---|---|---|---|---|
| SKY130 | 0.570 | 0.35 | 12.5 | 19 | 6.10 | 7.0 |
| SG13G2 | 0.543 | 0.35 | 10 | 18 | 5.73 | 7.4 |

### With the regenerative gain and the corner spread

A single tau for every corner is not available, because k* at rest differs between corners by a spread S. With k at the margin m = 0.01 under the smallest k*, tau at the fastest corner is m/(S + m) of tau at the slowest. The detection at the fastest corner and the residue at the slowest then give, at the best slowest tau of dt (S + m)/m,

R_max = G Q m / (e dt z sigma_I (S + m)),

the leaky integrator's bound times G times m/(S + m). `goorc load-map KIT` sizes the drawn intent with its loads at each length from the kit's minimum to 1 um, the longer loads in proportionally more fingers, places k 0.002 under the top of that design's own window from the swept k*, and runs the study of the drawn design on it. `goorc bound KIT` prints the map and the bound from `build/KIT/map.json`. The tables below come from `goorc load-map` on this machine at commit 76b3b26. The later commits change only the span over which the output's growth is judged, which the map does not print.

SKY130:

| Load length (um) | k | highest k | k* rest spread | worst detect (mV) | worst residue (mV) | ratio | G by corner | tau (ns) |
|---|---|---|---|---|---|---|---|---|
| 0.15 | refused: k of the 0.15 um loads did not settle under the window's top in 3 passes |||||||
| 0.25 | 1.0827 | 1.0844 | 0.0154 | 57.9 | 221.3 | 0.262 | 1.33, 1.28, 1.41, 1.37, 1.30 | 11.1 to 17.0 |
| 0.35 | 1.0598 | 1.0618 | 0.0346 | 35.0 | 223.9 | 0.156 | 1.26, 1.20, 1.32, 1.29, 1.24 | 8.0 to 21.5 |
| 0.5 | 1.0480 | 1.0501 | 0.0445 | 27.8 | 236.5 | 0.117 | 1.16, 1.09, 1.18, 1.17, 1.14 | 10.5 to 36.1 |
| 0.75 | 1.0415 | 1.0434 | 0.0598 | 18.4 | 241.7 | 0.076 | 1.08, 1.02, 1.09, 1.08, 1.07 | 16.9 to 75.7 |
| 1 | 1.0402 | 1.0421 | 0.0685 | 12.8 | 224.0 | 0.057 | 1.04, 1.01, 1.05, 1.04, 1.04 | 25.4 to 130.0 |

SG13G2:

| Load length (um) | k | highest k | k* rest spread | worst detect (mV) | worst residue (mV) | ratio | G by corner | tau (ns) |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 1.2526 | 1.2555 | 0.1579 | 0.0 | 164.0 | 0.000 | 7.38, 3.60, 7.03, 6.56, 7.51 | 0.7 to 8.9 |
| 0.2 | 1.1784 | 1.1806 | 0.1217 | 0.9 | 166.4 | 0.005 | 2.99, 2.29, 2.86, 2.79, 3.10 | 1.7 to 14.7 |
| 0.3 | 1.1510 | 1.1538 | 0.1136 | 5.7 | 166.9 | 0.034 | 1.89, 1.67, 1.83, 1.81, 1.94 | 3.1 to 23.1 |
| 0.5 | 1.1318 | 1.1334 | 0.1110 | 13.3 | 170.2 | 0.078 | 1.35, 1.29, 1.32, 1.32, 1.37 | 6.6 to 43.0 |
| 0.75 | 1.1262 | 1.1284 | 0.1103 | 13.2 | 172.3 | 0.077 | 1.17, 1.14, 1.15, 1.16, 1.18 | 13.0 to 101.6 |
| 1 | 1.1215 | 1.1239 | 0.1099 | 10.6 | 172.0 | 0.061 | 1.10, 1.09, 1.09, 1.09, 1.10 | 21.4 to 164.5 |

| Kit | leaky bound | largest G at every corner | bound with G and spread | at loads of | best ratio of the map | best worst-corner detection (mV) |
|---|---|---|---|---|---|---|
| SKY130 | 0.570 | 1.276 (0.25 um) | 0.286, short of 4 by 14 | 0.25 um | 0.262 (0.25 um) | 57.9 (0.25 um) |
| SG13G2 | 0.543 | 3.601 (0.13 um) | 0.116, short of 4 by 34 | 0.13 um | 0.078 (0.5 um) | 13.3 (0.5 um) |

Without the spread, the largest G would lift the SG13G2 bound to 1.96 with loads of 0.13 um, and G of 3.6 to 7.5 at such short loads is the regeneration that the specification describes. It cannot be used, because the short loads spread k* over 0.16 and take tau at some corners down to 0.7 ns, where the echo's charge is gone 10 ns later. The corner spread of k* at rest is what limits the ratio on both kits, and the load's gm over C, which sets tau for a given spread, comes next. The compression of the held output is in the integration, and no design of the map holds more than 58 mV at its worst corner. Short loads narrow the SKY130 spread from 0.045 at 0.5 um to 0.015 at 0.25 um and double both the ratio and the worst detection. On SG13G2 the spread stays at 0.11 or more at every load length, because it comes from the 0.18 um quad, whose output conductance carries most of g_out.

No design of either kit meets the detection, offset and mismatch rejection rows together, the best by a factor of 15 (SKY130) and 51 (SG13G2) against the ratio of 4 that they need. Detection alone falls short of 200 mV by a factor of 3.5 and 15 at the best load length, and the offset row with it. By the leaky integrator's equations the rejection rows under mismatch can be met alone: the worst SKY130 offset current of 22.9 uA at tt stays under 50 mV once g_diff exceeds 458 uS, a k about 0.17 under k*, at the cost of most of the detection. No such design was simulated. The rejection rows without mismatch, the reset, current and area rows are met.

## Bias chosen per corner

The next release's process sensor will pick a tail-bias code per die. `goorc codes KIT` predicts k* at rest at each corner from the equations of `doc/sizing.md` over reference current scales of 0.6 to 1.2, and over template common-mode steps of -0.1 to +0.1 V, the only other per-die setting among the block's ports that moves k*. It then chooses at each corner the setting that brings k* nearest a common value, and scales the drawn design's rows to the new highest k, with ln G in proportion to the quad's gds over C, the detection to G gm_in/C exp(-dt/tau) and the residue to gm_in tau/C. The tables are its printout on this machine at commit 0dd2426, from the `goorc window` run above. The signed-off benches keep one bias until the sensor exists.

SKY130:

| Setting per corner | k* spread, drawn setting | least k* spread | settings by corner | highest k | worst detect (mV) | worst residue (mV) | ratio |
|---|---|---|---|---|---|---|---|
| drawn at every corner | 0.0441 | 0.0441 | tt 1, ss 1, ff 1, sf 1, fs 1 | 1.0503 | 28.7 | 288.0 | 0.100 |
| reference current scale | 0.0441 | 0.0282 | tt 1.2, ss 0.6, ff 1.2, sf 0.6, fs 1.2 | 1.0516 | 31.1 | 303.9 | 0.102 |
| template common-mode step (V) | 0.0441 | 0.0151 | tt 0, ss -0.1, ff 0.1, sf -0.1, fs 0.1 | 1.0561 | 39.4 | 323.7 | 0.122 |

| Corner | k* over the reference current scales 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2 | k* over the template common-mode steps -0.1, -0.05, +0, +0.05, +0.1 |
|---|---|---|
| tt | 1.0679, 1.0691, 1.0703, 1.0715, 1.0728, 1.0741, 1.0754 | 1.0644, 1.0678, 1.0728, 1.0793, 1.0877 |
| ss | 1.0898, 1.0932, 1.0968, 1.1005, 1.1044, 1.1083, 1.1122 | 1.0812, 1.0899, 1.1044, 1.1305, 1.1843 |
| ff | 1.0580, 1.0585, 1.0591, 1.0597, 1.0603, 1.0609, 1.0616 | 1.0563, 1.0580, 1.0603, 1.0630, 1.0661 |
| sf | 1.0776, 1.0794, 1.0813, 1.0832, 1.0854, 1.0877, 1.0900 | 1.0716, 1.0781, 1.0854, 1.0989, 1.1230 |
| fs | 1.0623, 1.0629, 1.0636, 1.0644, 1.0652, 1.0660, 1.0669 | 1.0598, 1.0620, 1.0652, 1.0686, 1.0741 |

SG13G2:

| Setting per corner | k* spread, drawn setting | least k* spread | settings by corner | highest k | worst detect (mV) | worst residue (mV) | ratio |
|---|---|---|---|---|---|---|---|
| drawn at every corner | 0.1091 | 0.1091 | tt 1, ss 1, ff 1, sf 1, fs 1 | 1.1350 | 13.9 | 374.6 | 0.037 |
| reference current scale | 0.1091 | 0.1002 | tt 1.2, ss 0.6, ff 1.2, sf 0.6, fs 0.6 | 1.1355 | 14.9 | 393.7 | 0.038 |
| template common-mode step (V) | 0.1091 | 0.0542 | tt -0.05, ss -0.1, ff 0.1, sf 0.05, fs -0.05 | 1.1485 | 24.1 | 376.0 | 0.064 |

| Corner | k* over the reference current scales 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2 | k* over the template common-mode steps -0.1, -0.05, +0, +0.05, +0.1 |
|---|---|---|
| tt | 1.1915, 1.1914, 1.1913, 1.1913, 1.1913, 1.1914, 1.1916 | 1.1725, 1.1813, 1.1913, 1.2022, 1.2170 |
| ss | 1.2457, 1.2472, 1.2491, 1.2514, 1.2541, 1.2570, 1.2602 | 1.2127, 1.2290, 1.2541, 1.2990, 1.3902 |
| ff | refused, 1.1438, 1.1443, 1.1446, 1.1450, 1.1452, 1.1455 | 1.1332, 1.1388, 1.1450, 1.1514, 1.1585 |
| sf | 1.1802, 1.1801, 1.1800, 1.1798, 1.1797, 1.1796, 1.1795 | 1.1633, 1.1711, 1.1797, 1.1893, 1.1996 |
| fs | 1.2005, 1.2006, 1.2008, 1.2011, 1.2016, 1.2022, 1.2029 | 1.1800, 1.1902, 1.2016, 1.2168, 1.2431 |

A tail current chosen per corner hardly moves k*, because the diode pair's gm and the quad's conductance scale together. It narrows the SKY130 spread from 0.044 to 0.028 and the SG13G2 spread from 0.109 to 0.100, raises the highest k by at most 0.0013 and leaves the ratio where it was. The template common mode moves the quad's drain-source voltage and with it the quad's conductance. Chosen per corner it halves the spread on both kits, raises the highest k by 0.006 (SKY130) and 0.014 (SG13G2), and raises the ratio by a fifth and by three quarters, to 0.122 and 0.064 by these equations. A per-corner template common mode is therefore the setting that the sensor should drive, and even so it leaves the ratio short by a factor of 30 or more.

## Regimes

For each corner the floating-source sweep runs at 14 values of k from 0.9 to 1.2 times the drawn one, with the template at rest and held at its peak, in the same `goorc window` run as above. An equilibrium is a zero of i(V), stable where its slope is positive.

| Regime | Where | Equilibria |
|---|---|---|
| leaky integrator | k below k* at the template's peak | the balanced state alone, stable at rest and at the peak |
| template regenerates | k between k* at the peak and k* at rest | the balanced state, stable at rest, unstable while the template stands at its peak |
| latch | k above k* at rest | the balanced state unstable, two stable latched states at a level that grows with k |
| threshold latch | a stable balanced state beside stable latched states | not found at any k or corner on either kit |

SKY130:

| Corner | k* rest (DC) | k* peak (DC) | regime at the drawn k | regimes over k |
|---|---|---|---|---|
| tt | 1.0724 | 1.0224 | template regenerates | leaky integrator 0.943 to 0.996; template regenerates 1.027 to 1.069; latch 1.079 to 1.258 |
| ss | 1.1045 | 1.0449 | template regenerates | leaky integrator 0.943 to 1.027; template regenerates 1.048 to 1.090; latch 1.111 to 1.258 |
| ff | 1.0606 | 1.0195 | template regenerates | leaky integrator 0.943 to 0.996; template regenerates 1.027 to 1.058; latch 1.069 to 1.258 |
| sf | 1.0852 | 1.0315 | template regenerates | leaky integrator 0.943 to 1.027; template regenerates 1.048 to 1.079; latch 1.090 to 1.258 |
| fs | 1.0653 | 1.0198 | template regenerates | leaky integrator 0.943 to 0.996; template regenerates 1.027 to 1.058; latch 1.069 to 1.258 |

SG13G2:

| Corner | k* rest (DC) | k* peak (DC) | regime at the drawn k | regimes over k |
|---|---|---|---|---|
| tt | 1.1944 | 1.0389 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.182; latch 1.204 to 1.338 |
| ss | 1.2599 | 1.0823 | template regenerates | leaky integrator 1.004 to 1.059; template regenerates 1.093 to 1.227; latch 1.260 to 1.338 |
| ff | 1.1449 | 1.0314 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.137; latch 1.149 to 1.338 |
| sf | 1.1824 | 1.0357 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.182; latch 1.204 to 1.338 |
| fs | 1.2057 | 1.0457 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.204; latch 1.227 to 1.338 |

k* at rest runs from 1.061 (ff) to 1.105 (ss) on SKY130, the template held at its peak lowers it by 0.04 to 0.06, and the transition at k* is a supercritical pitchfork, the latched states growing from zero, so no threshold latch exists with these devices. On SG13G2 the peak lowers k* by 0.11 to 0.18, as the short quad's conductance counts for more of g_out.

A die with the worst sample's offset, in a window with the template alone, behaves by regime as follows. As a leaky integrator, or where only the template regenerates, it settles to the residue of the tables above, 237 mV at ff on SKY130 and 154 mV at ff on SG13G2, far above the 28 mV and 11 mV that the worst corner detects, so its comparator input would read as a detection. In the latch regime it latches High or Low at a level set by the bias, and reads as a detection on every window. Only the absent threshold latch would keep such a die quiet.

`doc/figures/sky130-window.png` and `doc/figures/sg13g2-window.png` draw g_diff at zero output against k at every corner, at rest and with the template held at its peak, with k* of each corner dotted and the drawn k dashed. `goorc plot-window KIT` made them from `build/KIT/window.json` of the same run.

## Earlier candidates


`goorc candidates KIT` sizes each intent in `design/KIT/candidates/` with the equations of `doc/sizing.md` and runs the study on it. The tables below are its printout on this machine at commit 668a8e0, with the held output at rest and the earlier width-scaled sweep, and were not run again. The three candidates of each kit follow the analysis: a k lower by about 0.02 (SKY130) or 0.035 (SG13G2), which brings tau towards the 10 ns of the bound's optimum, a wider input pair at 17.5 /V with 16 fingers, which raises the charge, and both together. A template common mode 30 mV higher keeps the wider input pair in saturation.

SKY130:

| Candidate | worst detect (mV) | offset (mV) | worst residue (mV) | ratio | tau (ns) | regime at tt |
|---|---|---|---|---|---|---|
| lower_k | 24.0 | 6.9 | 181.5 | 0.132 | 7.9 to 15.4 | template regenerates |
| wide_input | 24.4 | 7.1 | 214.4 | 0.114 | 8.4 to 31.9 | template regenerates |
| wide_input_lower_k | 18.0 | 5.0 | 172.6 | 0.104 | 6.7 to 14.5 | template regenerates |

SG13G2:

| Candidate | worst detect (mV) | offset (mV) | worst residue (mV) | ratio | tau (ns) | regime at tt |
|---|---|---|---|---|---|---|
| lower_k | 6.2 | 1.6 | 117.2 | 0.053 | 4.6 to 9.9 | template regenerates |
| wide_input | 6.9 | 1.8 | 149.1 | 0.046 | 5.0 to 18.7 | template regenerates |
| wide_input_lower_k | 4.5 | 1.1 | 113.1 | 0.039 | 4.1 to 9.4 | template regenerates |

No candidate improves the ratio. A lower k shortens tau at the slow corner and costs more detection than residue, and the wider input pair loads xp and xn, so its source node loses the charge that its gm adds. The design intent of each kit therefore stayed as drawn until the recorded attempts below.

## Recorded attempts

Each kit has three attempts, design intents of the design's own form in `design/KIT/attempts/N.toml`, whose first comment says what the analysis chose each for. They are built, predicted, signed off and recorded apart from the drawn design.

| Step | Command | Result |
|---|---|---|
| build | `make attempt KIT=sky130 ATTEMPT=1` | sizes, bias deck and schematic in `build/sky130/attempts/1/`, and on SKY130 the GDS |
| prediction | `make predict KIT=sky130 ATTEMPT=1` | the operating point against ngspice's at every corner, k* at tt against goorc op's and at every corner against the window's DC sweep, and the window study `window.json` of the attempt |
| sign-off | `make signoff-attempt KIT=sky130 ATTEMPT=1` | `signoff run signoff/attempts/sky130.toml -D attempt=1` once the prediction has passed, into `build/signoff/sky130-attempt-1/`, with the run's commit, cores, wall time and verdict in `signoff-run.json` beside the build |
| record | `make record KIT=sky130 ATTEMPT=1` | `doc/attempts/sky130-1.md`, written by `goorc record` from the intent, the study and the sign-off |

The sign-off configuration of the attempts includes the kit's locked limits and names each run KIT-attempt-N. It holds no faults, which follow the chosen intent, and no rebuilt views. The attempts of both kits are signed off after extraction. signoff keys the variants of a configuration by the file's name, so a pending row of the kit covers the attempts too. An attempt whose unmet rows are all listed ends OPEN, and one that meets a row that is listed for the drawn design ends FAIL on that row, which has nothing failing under it.

A record gives the intent and its sizes, the sign-off run, the predictions beside the signed-off figures at every corner, every binding row with its worst value, where it stood and what limits it, and the unmet rows held to the bound. The ceiling there is the leaky integrator's bound times the attempt's weakest G, which the corner spread of k* can only lower. With the residue at its 50 mV limit, no detection row can exceed 50 mV times the ceiling, and with the detection at 200 mV no residue row can fall under 200 mV over it.

### The attempts

Attempt 1 is the bound's optimum of the load map, the 0.25 um loads on SKY130 and the drawn 0.5 um loads on SG13G2, each with k 0.002 under the top of its window. The SKY130 attempt takes its reset switch at 0.18 um, because the 4 um finger that 0.15 um needs beside the short loads predicts its on-conductance 10.4% off at ff, outside the prediction test's 10%.

Attempt 2 is the leaky integrator at its own optimum. The bound's quad, 0.35 um at 12.5 /V on SKY130 and at 10 /V on SG13G2, is refused by `goorc size` at ss. The SKY130 quad's fT there is 5.5 GHz against the 6 GHz of 1.5 times the carrier, and the SG13G2 quad finds no balanced operating point at ss under a 0.85 V template. The bound checks the fT at tt only. Attempt 2 therefore takes the longest quad that meets its fT and its full switching at every corner, 0.32 um at 13 /V on SKY130 and 0.27 um at 12 /V on SG13G2, with the input pair at the bound's 19 and 18 /V, common modes that keep the input pair and the tail in saturation, and k for tau near 10 ns at ss. On SKY130 the window's top holds tau at ss to 9.1 ns.

Attempt 2 shows two things. The wide input pair loads xp and xn, whose pole lags the current by 48 degrees at ss and passes 0.66 of it on SKY130, and 54 degrees and 0.59 on SG13G2, so the charge that the bound counts from the input pair's gm/ID does not arrive. The longer quad lowers the offset current by a fifth, sigma 8.2 against 10.1 uA at tt on SKY130 and 8.3 against 10.8 uA on SG13G2, and narrows the SG13G2 spread of k* from 0.111 to 0.067. Attempt 3 therefore keeps that quad, returns to the drawn input pair, and meets the mismatch rows alone with k about 0.18 under k*, where g_diff is 490 to 620 uS at every corner, at the cost of almost all the detection.

The predictions are goorc window's from `make predict` at commit 3c5c915 for SKY130 and b4fa73b for SG13G2, on the schematic with the drawn junctions. The sign-offs are those of `make signoff-attempt` at the same commits, the three runs of a kit side by side on 2 cores each.

| Kit | Attempt | k | Predicted worst detect, worst residue (mV), ratio | Signed-off worst detect, worst residue (mV), ratio | Binding rows met | Verdict | Sign-off time |
|---|---|---|---|---|---|---|---|
| SKY130 | 1 | 1.0827 | 50.7, 221.3, 0.229 | 31.4, 287.6, 0.109 | 5 of 11 | OPEN | 8.7 min on 2 cores |
| SKY130 | 2 | 1.0359 | 12.7, 240.6, 0.053 | 4.4, 294.0, 0.015 | 5 of 11 | OPEN | 11.3 min on 2 cores |
| SKY130 | 3 | 0.8699 | 0.8, 34.4, 0.024 | 0.2, 35.7, 0.006 | 9 of 11 | FAIL | 9.5 min on 2 cores |
| SG13G2 | 1 | 1.1318 | 14.5, 170.2, 0.085 | 10.8, 182.5, 0.059 | 5 of 11 | FAIL | 6.1 min on 2 cores |
| SG13G2 | 2 | 1.1002 | 14.4, 165.1, 0.087 | 9.9, 143.9, 0.069 | 5 of 11 | FAIL | 7.3 min on 2 cores |
| SG13G2 | 3 | 0.9200 | 1.2, 33.7, 0.035 | 0.9, 41.6, 0.021 | 9 of 11 | FAIL | 6.1 min on 2 cores |

The figures are those of the extracted layouts. Every attempt passes DRC and LVS on both kits. SKY130 attempt 1 keeps 0.62 of its predicted schematic detection after extraction at ss, the same extraction loss as the drawn design (`doc/correlator-sky130.md`, Layout). On SG13G2 the schematic sign-offs at commit 3c5c915 gave 13.4, 14.8 and 1.0 mV of worst detection, so the extracted attempts keep 0.81, 0.67 and 0.91 of it, and their worst residues moved from 185.1, 169.4 and 32.6 mV. Attempt 3 meets the four mismatch rows on both kits, 33.7 mV at tt and 35.7 mV at ff on SKY130, 36.9 mV at tt and 41.6 mV at ff on SG13G2. Its verdict is FAIL only on the kit's pending row of the narrow_reset fault, which the attempts' configuration does not plant. The SG13G2 attempts 1 and 2 fail the four mismatch rows as well, which the chosen intent meets and which therefore have no pending row.

### Chosen intent

The design intent of each kit takes the attempt that meets the most binding rows with margin. Attempt 3 meets 9 of the 11 binding rows on both kits, against 5 for the other attempts, so `design/KIT/correlator.toml` is attempt 3 on both kits, the SG13G2 one with its reset switch drawn in six fingers for its area (`doc/correlator-sg13g2.md`, Devices). It gives up the detection and offset rows, which no attempt meets, for the four mismatch rows, which only a load well under its switching ratio meets.

## Summary

The table gives, per kit and binding row, whether the chosen intent meets it, and for each row that it misses the best figure of the kit's three attempts against the bound of this document. The bound of the leaky integrator allows a ratio of worst detection to worst residue of at most 0.570 on SKY130 and 0.543 on SG13G2, and the regenerative gain and the corner spread of k* bring it to 0.286 and 0.116 (With the regenerative gain and the corner spread). With the residue at its 50 mV limit, the detection can then reach 14 mV on SKY130 and 6 mV on SG13G2 at most, against the 200 mV that the rows need.

| Row | SKY130 | SG13G2 |
|---|---|---|
| detect | out of reach; best 31.4 mV at ss (attempt 1), short by 6.4, with a residue of 287.6 mV | out of reach; best 10.8 mV at ss (attempt 1), short by 18.5, with a residue of 138.5 mV |
| offset | out of reach; best 10.7 mV at ss (attempt 1), short by 18.7 | out of reach; best 2.8 mV at ss (attempt 1), short by 70 |
| reject_template, reject_input | met by every attempt | met by every attempt |
| the four mismatch rows | met by attempt 3 at 33.7 mV (tt) and 35.7 mV (ff) | met by attempt 3 at 36.9 mV (tt) and 41.6 mV (ff) |
| reset, current | met by every attempt | met by every attempt |
| area | met by every attempt, 1705 to 2380 um2 against 5000 | met by every attempt, 2396 to 2493 um2 against 2500 |

The detection and offset rows are out of reach on both kits by this bound and the three records of each kit (`doc/attempts/`). No attempt meets them even alone, and the bound shows that none can while the mismatch rows hold. The records hold each unmet row to the ceiling of the leaky bound times the attempt's weakest G, which the corner spread can only lower.
