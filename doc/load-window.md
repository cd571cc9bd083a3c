# Load window

The load of the correlator, a diode-connected PMOS pair beside a cross-coupled pair, sets how long the outputs hold a charge and how much an offset current moves them. This document is the reference for `goorc window KIT`, which works out the load window of the drawn design at every corner of the kit's limits file, and for the bound that the topology puts on the detection and rejection rows taken together.

## Equations

At the balanced point each output sees the diode pair's transconductance gm_diode, the cross pair's gm_cross = k gm_diode, and the output conductance g_out of the loads and the two quad devices on it. Its differential conductance and switching ratio are

g_diff = gm_diode + g_out - gm_cross, k* = 1 + g_out/gm_diode.

Below k* the balanced state is stable and the outputs leak with tau = C/g_diff, where C is the node capacitance of the differential half circuit (`doc/sizing.md`) plus the 5 fF load. With the template at its peak, one quad device of each pair carries both currents while its partner is off, so it stands as a cascode on the input device and an output sees its conductance divided by its gain, gds gds_in/(gm + gmb + gds + gds_in). That lowers g_out and with it k*.

**Signal charge.** The input pair turns the echo into a differential current gm_in v_rf(t). The current reaches the quad through xp and xn, whose capacitance C_x against the two quad sources 2 gm_q is a pole near the carrier, with gain 1/sqrt(1 + (w C_x/2 gm_q)^2) and a phase lag atan(w C_x/2 gm_q) at 4 GHz. The quad passes the share f(v_lo) = (I_A - I_B)/(I_A + I_B) of it to the outputs, where f is the quad pair's switching curve solved from the tables at each differential template voltage with its common source free. The charge of an echo shifted by d is Q(d) = integral of gm_in G v_rf(t - d - lag) f(v_lo(t)) dt. The aligned echo and the echoes 2 ns early and late each have their own centroid, and the output decays from Q/C at that centroid to the sampling instant at 25 ns.

**Held output.** The cross pair's negative conductance saturates above a few tens of mV, so the output is held by the load's large-signal differential current i(V), not by g_diff alone. `goorc window` sweeps a floating source between the outputs of the schematic at every corner, with both inputs at their common modes and the template at rest, and takes i(V) as twice the source current, so that its slope at zero is g_diff. The held output then follows C dV/dt = -i(V) from Q/C at the charge centroid. The offset row takes the smaller of the early and late outputs.

**Offset.** At rest each quad pair splits its current evenly, so a threshold difference within a pair reaches the outputs as gm_q times that difference. The input pair's difference reaches both outputs alike and cancels, and the tail's is common mode. With sigma(dVT) = A_VT/sqrt(WL) from the Pelgrom coefficients at each group's length,

sigma_I^2 = 2 (gm_q sigma_q)^2 + (gm_diode sigma_diode)^2 + (gm_cross sigma_cross)^2,

with the current-factor terms added on SG13G2, whose models vary it. The worst of N samples is taken as z_N sigma_I, where z_N is the median of the largest |x| of N standard normal draws, 2.276 for the 30 samples at tt and 2.119 for the 20 at ss and ff. The residue is the held output of C dV/dt = z_N sigma_I - i(V) after the 100 ns from the reset release to the rejection instant.

## The bound

The detection is Q/C exp(-dt/tau) with dt = 10 ns from the centroid to the sampling instant, and the residue is z sigma_I tau/C once the 100 ns are long against tau. Their ratio, Q exp(-dt/tau)/(z sigma_I tau), no longer holds C, k or the current, and is greatest at tau = dt:

R_max = Q / (e dt z sigma_I).

With the input pair at (gm/ID)_in carrying 2 I_q, ideal hard switching (Q = (gm/ID)_in 2 I_q s with s = (vpp/2)(2/pi) 2 ns = 15.9 fV s for the 50 mVpp echo), and the quad's threshold mismatch alone, sigma_I = sqrt(2) (gm/ID)_q I_q A_VT / sqrt(W_q L_q) with W_q = I_q/(ID/W)_q, the current enters only through the quad's area:

R_max = sqrt(2) (gm/ID)_in s sqrt(I_q L_q / (ID/W)_q) / (e dt z (gm/ID)_q A_VT(L_q)).

`goorc window` evaluates it at tt with the supply current held 5% under 900 uA, so I_q = 207.5 uA, over every table length of the quad and its highest gm/ID whose fT is at least 1.5 times the carrier and whose full-switching voltage is at most the template's 400 mV peak over 1.25, with the quad's four gates in at most a quarter of the area limit. The input pair takes the highest gm/ID at the kit's shortest length that keeps its fT at 1.5 times the carrier.

The figures below come from `goorc window` on this machine at commit 668a8e0.

| Kit | R_max | quad length (um) | quad gm/ID (1/V) | input gm/ID (1/V) | A_VT (mV um) | short of 4 by |
|---|---|---|---|---|---|---|
| SKY130 | 0.570 | 0.35 | 12.5 | 19 | 6.10 | 7.0 |
| SG13G2 | 0.543 | 0.35 | 10 | 18 | 5.73 | 7.4 |

The detection and mismatch rows cannot be met together on either kit, by a factor of 7. The bound leaves out the loads' offset, the source node's loss and the compression of the held output, all of which lower the ratio further, and it holds the quad's fT and switching only at tt. At ss the candidates below found a quad of 0.35 um either too slow or too soft to switch within the sizing checks.

The rows alone, without mismatch, are bounded by the held output. Over the k sweep of the drawn design, with its charges and node capacitances, the worst-corner detection grows with k only up to the smallest k* at rest, above which the block latches on any offset. Just below it, the worst corner reaches 38 mV of detection and 12 mV of offset on SKY130 (k = 1.06) and 12.5 mV and 3.4 mV on SG13G2 (k = 1.14). On SKY130 that is a fifth and a sixteenth of the 200 mV rows, so neither row is met alone either.

## SKY130

`goorc window sky130` on the drawn design, as printed on this machine at commit 668a8e0:

| Corner | gm_diode (uS) | gm_cross (uS) | g_out (uS) | k | k* rest | k* peak | g_diff (uS) | C (fF) | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2713 | 2843 | 197.5 | 1.0480 | 1.0728 | 1.0261 | 67.3 | 1450 | 21.5 |
| ss | 2402 | 2518 | 250.6 | 1.0485 | 1.1044 | 1.0626 | 134.2 | 1408 | 10.5 |
| ff | 3238 | 3391 | 195.2 | 1.0474 | 1.0603 | 1.0216 | 41.9 | 1519 | 36.1 |
| sf | 2746 | 2879 | 234.5 | 1.0485 | 1.0854 | 1.0421 | 101.4 | 1454 | 14.3 |
| fs | 2676 | 2803 | 174.5 | 1.0475 | 1.0652 | 1.0220 | 47.4 | 1445 | 30.4 |

| Corner | Q aligned, early, late (fC) | detect held, small-signal (mV) | offset (mV) | sigma I_os (uA) | quad, diode, cross share | samples | worst residue held, small-signal (mV) |
|---|---|---|---|---|---|---|---|
| tt | 119.4, 39.9, 39.9 | 51.0, 51.7 | 16.7 | 10.06 | 0.92, 0.04, 0.04 | 30 | 225.1, 337.1 |
| ss | 96.7, 31.1, 31.1 | 32.3, 26.4 | 9.7 | 8.80 | 0.92, 0.04, 0.04 | 20 | 159.0, 139.0 |
| ff | 171.7, 59.9, 59.9 | 66.3, 85.7 | 23.6 | 11.76 | 0.91, 0.04, 0.04 | 20 | 215.0, 557.3 |
| sf | 123.3, 41.0, 41.0 | 42.2, 42.1 | 13.3 | 10.15 | 0.92, 0.04, 0.04 |  |  |
| fs | 115.1, 38.5, 38.5 | 55.8, 57.3 | 18.6 | 9.95 | 0.92, 0.04, 0.04 |  |  |

The worst detection is 32.3 mV at ss and the worst residue 225 mV at tt, a ratio of 0.144 against the 4 that the rows need together.

## SG13G2

`goorc window sg13g2` on the drawn design, at schematic level, as printed on this machine at commit 668a8e0:

| Corner | gm_diode (uS) | gm_cross (uS) | g_out (uS) | k | k* rest | k* peak | g_diff (uS) | C (fF) | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2522 | 2813 | 482.6 | 1.1151 | 1.1913 | 1.0493 | 192.3 | 1828 | 9.5 |
| ss | 2193 | 2446 | 557.2 | 1.1155 | 1.2541 | 1.1051 | 303.9 | 1767 | 5.8 |
| ff | 2988 | 3331 | 433.2 | 1.1145 | 1.1450 | 1.0390 | 91.1 | 1910 | 20.9 |
| sf | 2469 | 2752 | 443.5 | 1.1148 | 1.1797 | 1.0447 | 160.1 | 1838 | 11.5 |
| fs | 2579 | 2876 | 519.8 | 1.1153 | 1.2016 | 1.0588 | 222.6 | 1818 | 8.1 |

| Corner | Q aligned, early, late (fC) | detect held, small-signal (mV) | offset (mV) | sigma I_os (uA) | quad, diode, cross share | samples | worst residue held, small-signal (mV) |
|---|---|---|---|---|---|---|---|
| tt | 108.7, 35.1, 35.1 | 21.3, 20.7 | 6.2 | 10.80 | 0.99, 0.01, 0.01 | 30 | 114.9, 127.9 |
| ss | 89.3, 28.1, 28.1 | 9.6, 9.0 | 2.5 | 9.67 | 0.99, 0.01, 0.01 | 20 | 68.5, 67.4 |
| ff | 131.0, 43.4, 43.5 | 42.1, 42.5 | 14.0 | 12.15 | 0.98, 0.01, 0.01 | 20 | 153.9, 280.0 |
| sf | 106.2, 34.4, 34.4 | 24.6, 24.1 | 7.4 | 10.53 | 0.99, 0.01, 0.01 |  |  |
| fs | 113.6, 36.6, 36.6 | 18.8, 18.3 | 5.4 | 11.17 | 0.99, 0.01, 0.01 |  |  |

The worst detection is 9.6 mV at ss and the worst residue 154 mV at ff, a ratio of 0.062. The short quad of 0.18 um makes g_out large, so k* lies at 1.14 to 1.26, and the quad carries 98 to 99% of the offset.

## Regimes

For each corner the floating-source sweep runs at 14 values of k from 0.9 to 1.2 times the drawn one, with the template at rest and at its peak. An equilibrium is a zero of i(V), stable where its slope is positive.

| Regime | Where | Equilibria |
|---|---|---|
| leaky integrator | k below k* at the template's peak | the balanced state alone, stable at rest and at the peak |
| template regenerates | k between k* at the peak and k* at rest | the balanced state, stable at rest, unstable while the template stands at its peak |
| latch | k above k* at rest | the balanced state unstable, two stable latched states at a level that grows with k |
| threshold latch | a stable balanced state beside stable latched states | not found at any k or corner on either kit |

SKY130:

| Corner | k* rest (DC) | k* peak (DC) | regime at the drawn k | regimes over k |
|---|---|---|---|---|
| tt | 1.0735 | 1.0213 | template regenerates | leaky integrator 0.943 to 0.996; template regenerates 1.027 to 1.069; latch 1.079 to 1.258 |
| ss | 1.0936 | 1.0328 | template regenerates | leaky integrator 0.943 to 1.027; template regenerates 1.048 to 1.090; latch 1.111 to 1.258 |
| ff | 1.0710 | 1.0272 | template regenerates | leaky integrator 0.943 to 1.027; template regenerates 1.048 to 1.069; latch 1.079 to 1.258 |
| sf | 1.0867 | 1.0308 | template regenerates | leaky integrator 0.943 to 1.027; template regenerates 1.048 to 1.079; latch 1.090 to 1.258 |
| fs | 1.0661 | 1.0187 | template regenerates | leaky integrator 0.943 to 0.996; template regenerates 1.027 to 1.058; latch 1.069 to 1.258 |

SG13G2:

| Corner | k* rest (DC) | k* peak (DC) | regime at the drawn k | regimes over k |
|---|---|---|---|---|
| tt | 1.1944 | 1.0389 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.182; latch 1.204 to 1.338 |
| ss | 1.2599 | 1.0823 | template regenerates | leaky integrator 1.004 to 1.059; template regenerates 1.093 to 1.227; latch 1.260 to 1.338 |
| ff | 1.1449 | 1.0314 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.137; latch 1.149 to 1.338 |
| sf | 1.1824 | 1.0357 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.182; latch 1.204 to 1.338 |
| fs | 1.2057 | 1.0457 | template regenerates | leaky integrator 1.004 to 1.004; template regenerates 1.059 to 1.204; latch 1.227 to 1.338 |

The sweeps confirm the review's probe on SKY130. k* at rest runs from 1.066 (fs) to 1.094 (ss), the template at its peak lowers it by 0.04 to 0.06, and the transition at k* is a supercritical pitchfork, the latched states growing from zero, so no threshold latch exists with these devices. On SG13G2 the peak lowers k* by 0.11 to 0.18, as the short quad's conductance counts for more of g_out.

A die with the worst sample's offset, in a window with the template alone, behaves by regime as follows. As a leaky integrator, or where only the template regenerates, it settles to the residue of the tables above, 225 mV at tt on SKY130 and 154 mV at ff on SG13G2, far above the 32 mV and 10 mV that the worst corner detects, so its comparator input would read as a detection. In the latch regime it latches High or Low at a level set by the bias, and reads as a detection on every window. Only the absent threshold latch would keep such a die quiet.

`doc/figures/sky130-window.png` and `doc/figures/sg13g2-window.png` draw g_diff at zero output against k at every corner, at rest and at the template's peak, with k* of each corner dotted and the drawn k dashed. `goorc plot-window KIT` makes them from `build/KIT/window.json`.

## Prediction against simulation

`tests/test_window.py` holds `goorc window` to `signoff sim` on the schematic at tt, and its k* to the floating-source sweep at every corner. The tolerances are written in the test. Detection and offset must lie within 20%. The residue, the worst of 30 samples, must lie within 35%, because the worst of 30 draws has a 10% to 90% spread from 0.79 to 1.28 times its median. k* must lie within 0.015. The tests write the compared figures to `build/KIT/window-figures.json`, and those below come from the `.ci/run` named in `doc/tables.md`.

| Kit | detect predicted, simulated (mV) | offset predicted, simulated (mV) | worst residue of 30 predicted, simulated (mV) |
|---|---|---|---|
| SKY130 | 51.0, 51.0 | 16.7, 16.1 | 225, 182 |
| SG13G2 | 21.3, 24.2 | 6.2, 7.2 | 115, 133 |

The predicted k* lies within 0.011 of the sweep's at every corner on both kits. The window tests make, per kit, 5 sweep runs of 28 DC sweeps each, one detect run and 30 reject runs.

## Candidates

`goorc candidates KIT` sizes each intent in `design/KIT/candidates/` with the equations of `doc/sizing.md` and runs the study on it. The tables below are its printout on this machine at commit 668a8e0. The three candidates of each kit follow the analysis: a k lower by about 0.02 (SKY130) or 0.035 (SG13G2), which brings tau towards the 10 ns of the bound's optimum, a wider input pair at 17.5 /V with 16 fingers, which raises the charge, and both together. A template common mode 30 mV higher keeps the wider input pair in saturation.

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

No candidate improves the ratio. A lower k shortens tau at the slow corner and costs more detection than residue, and the wider input pair loads xp and xn, so its source node loses the charge that its gm adds. The design intent of each kit therefore stays as drawn, and the three recorded attempts come in a later issue.
