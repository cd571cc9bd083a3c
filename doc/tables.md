# Device tables

The sizing equations read the devices from gm/ID tables and their mismatch from Pelgrom coefficients. `goorc tables KIT` (or `make tables KIT=...`) builds both for every corner of `signoff/KIT.limits.toml` into `build/tables/KIT/`. The tables are generated and never committed. They depend on the sweep code (`goorc/sweeps.py`, `goorc/pelgrom.py`, `goorc/spice.py`, `goorc/kits.py`) and the limits file alone, so make rebuilds them only when one of those changes.

## What a table holds

There is one table for each kit, corner and device, `build/tables/KIT/CORNER-DEVICE.npz`. It is swept at the process and temperature of the corner. Its metadata names the kit, device, model, corner, process, temperature, supply, lengths, widths and ngspice version. Each point of the grid below holds the eight quantities of the second table.

| Axis | SKY130 (nfet_01v8, pfet_01v8) | SG13G2 (sg13_lv_nmos, sg13_lv_pmos) |
|---|---|---|
| length (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0 | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0 |
| finger width (um) | 0.42, 0.55, 0.75, 1, 2, 3, 5, 7, 10, 15 | 0.15, 0.3, 0.5, 0.75, 1, 2, 3, 5, 7, 10, 15 |
| VSB (V) | 0 to 1.0 in 0.2 steps | 0 to 0.9 in 0.15 steps |
| VDS (V) | 0.05 to 0.3 in 50 mV steps, then to 2.0 in 100 mV steps | 0.05 to 0.3 in 50 mV steps, then to 1.35 in 100 mV steps |
| VGS (V) | 0 to 2.0 in 25 mV steps | 0 to 1.35 in 25 mV steps |

VGS and VDS run to the highest supply of the kit's corners, rounded up to 50 mV. Voltages of the PMOS tables are magnitudes, source to gate, source to drain and bulk to source. The SKY130 widths include every width-bin edge of the models (0.42, 0.55, 1, 3, 5 and 7 um), since ID/W at one length differs by a third between bins. Each device is swept with one finger (nf = 1 on SKY130, ng = 1 on SG13G2).

| Quantity | Meaning | SKY130 (BSIM4) | SG13G2 (PSP 103) |
|---|---|---|---|
| id | drain current magnitude | id | ids |
| gm, gds, gmb | transconductance, output and body conductance | gm, gds, gmbs | gm, gds, gmb |
| cgg | total gate capacitance | cgg + cgso + cgdo | cgg + cgsol + cgdol |
| cgd | gate to drain capacitance | cgdo - cgd | cgd + cgdol |
| cdd | total drain capacitance | cdd + cgdo + capbd | cdd + cgdol + cjd |
| vth | threshold voltage magnitude | vth | vth |

Both models report the intrinsic capacitances apart from the overlap and junction parts, so each capacitance of the table is the sum in the last two columns. Without the overlap, the SKY130 cgg of a 2/0.15 um nfet reads 1.55 fF against 2.51 fF in an AC run. Each table also holds gds0, the channel conductance at zero VDS over the same lengths, widths, VSB and VGS, which gives the on-conductance of a switch.

The devices are swept without source or drain junction geometry, so capbd and cjd hold only the junction along the gate edge. The SG13G2 devices take a source area of 1e-30 m2 for it, because the kit's models draw end columns of their own where as is zero. The junctions that the layout draws come from a separate table, `build/tables/KIT/junction.json`: for each corner and polarity, the drain junction capacitance per um2 of area and per um of perimeter beyond the gate edge, against reverse bias in 50 mV steps. `doc/sizing.md` gives its runs and its use.

The SKY130 models scale their corner threshold shift by a device's total width, while the tables sweep one finger. A device of several narrow fingers therefore departs from the table at corners other than tt. Two fingers of 0.9 um conduct 13% more than one table finger of 0.9 um at fs, while fingers of several um differ by under 1%.

## Runs

Each kit, corner and device is one ngspice process on one thread, with a `.spiceinit` written into its run folder (`set ngbehavior=hsa` on SKY130, the kit's OSDI models on SG13G2). The deck places every length and width side by side on shared gate, drain and bulk nodes, so a single two-source DC sweep of VGS and VDS covers them all. It repeats the sweep at each VSB, after a sweep of VGS alone at zero VDS for gds0. Mismatch runs, described below, use one process for each device and mismatch length. `goorc tables` runs these processes side by side (`--jobs`, every core by default) and prints a line as each one ends.

## Lookup

`goorc.lookup.Table.open(KIT, CORNER, DEVICE)` reads one table. `Table.at(length, width, vds, vsb, gm_id)` returns the device at a given gm/ID on the strong-inversion branch of its gm/ID curve, with VGS, ID/W, gm/W, gds/W, gmb/W, gm/gds, fT = gm/(2 pi cgg), VTH and the capacitances per um of width. `Table.gm_id(length, width, vds, vsb, vgs)` returns gm/ID at a given VGS.

The lookup works in four steps.

1. It takes the two table values around the point on each axis, or the one value when the point lies on it.
2. At each table length and width it interpolates linearly in VDS and VSB, taking current and conductances in their logarithm.
3. It finds the VGS at which that curve reaches the asked gm/ID on its strong-inversion branch, with cubic splines along VGS.
4. It interpolates the results between widths linearly in 1/W, and between lengths on log scales for current, conductances and capacitances and linearly for VGS, VTH and cgd.

Interpolating at a fixed gm/ID rather than a fixed VGS keeps the threshold's shift with length out of the current per width. The lookup refuses a length, width, VDS, VSB, gm/ID or VGS outside the table. It also refuses a missing or garbled table and a table whose kit, corner or device is not the one asked.

The strong-inversion branch is the part of the curve after its last stall. A stall is a 25 mV step of VGS below VTH + 0.1 V over which gm/ID rises, or falls by less than 3%, after a steeper step. Below threshold the SKY130 pfet's gm/ID falls from its peak, then levels off or dips and rises again before it falls for good, so the same gm/ID can also be reached below the stall, at a few nA/um. The lookup takes only the branch and refuses any other gm/ID with a message that names the device, the length and the branch's gm/ID range. The table below gives two such curves at tt, W = 2 um, |VDS| = 0.9 V and VSB = 0, from the tables that `make tables` built at commit b2fa30f.

| pfet L (um) | Peak | Below threshold | Branch begins | Crossing below the stall |
|---|---|---|---|---|
| 0.15 | 23.8 /V at VGS = 0 | falls to 13.9 /V at 0.4 V, rises to 15.1 /V at 0.6 V | 0.65 V, 14.7 /V, 675 nA/um | 15 /V at 0.24 V, 1.9 nA/um |
| 0.5 | 30.7 /V at VGS = 0 | levels off at 17.1 /V from 0.8 to 0.9 V | 0.95 V, 16.4 /V, 257 nA/um | 20 /V at 0.69 V, 2.5 nA/um |

Every tt curve of the SKY130 pfet table stalls, with a fall of at most 2.2% a step, and its branch begins at 30 nA/um or more. Where the SKY130 nfet's fall slows at tt it still falls by at least 4% a step, and the SG13G2 curves steepen steadily from their peak, so for these devices the branch is the whole falling side from the peak. Neither design depends on the rule, and `goorc size` writes the same `build/KIT/sizes.json` for both kits whether the lookup takes the branch or the first crossing after the peak. At the other corners the rule leaves a weak-inversion side on 118 of the 9660 SKY130 pfet curves at ss, whose stalls fall by 3 to 3.9% a step, and it finds a stall on 280 SKY130 nfet curves at ff.

`goorc.lookup.pelgrom(KIT, DEVICE, length)` returns A_VT and A_beta at a length between the mismatch lengths, interpolated in 1/L.

## Mismatch

The Pelgrom coefficients come from pairs of identical devices in the kit's typical mismatch library section at 27 C. For each device, 400 pairs are drawn with the fixed seed 1 at each of two widths, 2 and 8 um, and at each of three lengths, the kit minimum, 0.5 and 1.0 um. All pairs sit at VDS = VDD/2 and VSB = 0 while VGS is swept in 10 mV steps.

At a fixed drain current the two devices of a pair differ in VGS by dVT - (ID/gm) dbeta/beta. The VGS of each device is read at two currents, the one where the mean gm/ID is 0.75 of its peak and the one where it is 5 /V, and the two equations give dVT and dbeta/beta of each pair. At each length, A_VT is the geometric mean over the two widths of sigma(dVT) times the square root of WL, and A_beta is taken the same way from dbeta/beta. The SKY130 models vary the threshold alone, so no A_beta is given there. What the two currents leave on SKY130, a sigma(dbeta/beta) of 0.04 to 0.9%, is the method's own error.

The figures below come from `goorc tables` with the sweep code of this document.

| Kit | Device | L (um) | A_VT (mV um) | A_beta (% um) |
|---|---|---|---|---|
| SKY130 | nfet_01v8 | 0.15 | 7.83 | not modelled |
| SKY130 | nfet_01v8 | 0.5 | 5.71 | not modelled |
| SKY130 | nfet_01v8 | 1.0 | 5.28 | not modelled |
| SKY130 | pfet_01v8 | 0.15 | 8.12 | not modelled |
| SKY130 | pfet_01v8 | 0.5 | 8.34 | not modelled |
| SKY130 | pfet_01v8 | 1.0 | 8.34 | not modelled |
| SG13G2 | sg13_lv_nmos | 0.13 | 6.39 | 1.02 |
| SG13G2 | sg13_lv_nmos | 0.5 | 5.61 | 1.03 |
| SG13G2 | sg13_lv_nmos | 1.0 | 5.61 | 0.97 |
| SG13G2 | sg13_lv_pmos | 0.13 | 3.20 | 2.74 |
| SG13G2 | sg13_lv_pmos | 0.5 | 3.15 | 0.92 |
| SG13G2 | sg13_lv_pmos | 1.0 | 3.12 | 0.82 |

The SKY130 nfet scales its threshold mismatch by factors of 1/L, 1/W and 1/WL on top of the area, so its A_VT rises at short lengths and, at one length, is 8 to 19% higher at W = 2 um than at W = 8 um. The other three devices follow the area alone.

## Checks

`tests/test_tables.py` compares the tables with separate simulations. Its tolerances are written once, in that file. The figures below come from the test run named in the last section.

The lookup at one point of each device against a fresh ngspice operating point of one device at the lookup's VGS, and the operating point's cgg against the imaginary gate current of a 1 MHz AC run (tolerance 2% on each).

| Device | L, W (um) | VDS, VSB (V) | gm/ID (1/V) | ID lookup, op (uA) | gm lookup, op (uS) | fT lookup, op (GHz) | cgg op, AC (fF) |
|---|---|---|---|---|---|---|---|
| SKY130 nfet | 0.15, 4.75 | 0.62, 0.13 | 12 | 82.00, 82.42 | 984.0, 990.0 | 26.71, 26.87 | 5.864, 5.830 |
| SKY130 pfet | 0.5, 9.65 | 0.55, 0 | 10 | 21.42, 21.43 | 214.2, 214.3 | 1.282, 1.282 | 26.60, 26.49 |
| SG13G2 nmos | 0.13, 3.3 | 0.45, 0.1 | 14 | 24.74, 24.57 | 346.4, 344.5 | 10.92, 10.87 | 5.046, 5.046 |
| SG13G2 pmos | 0.3, 6.0 | 0.4, 0.05 | 9 | 30.13, 30.34 | 271.2, 272.2 | 2.486, 2.496 | 17.36, 17.37 |

A_VT at L = 0.5 um against 400 pairs at W = 4 um drawn with seed 2, an area that the fit did not use (tolerance 15%, about three and a half times the sampling error of the two estimates).

| Device | A_VT (mV um) | sigma(dVT) predicted, measured (mV) | sigma(dbeta/beta) predicted, measured (%) |
|---|---|---|---|
| SKY130 nfet | 5.71 | 4.04, 3.89 | not modelled, 0.06 |
| SKY130 pfet | 8.34 | 5.90, 5.78 | not modelled, 0.09 |
| SG13G2 nmos | 5.61 | 3.97, 3.67 | 0.73, 0.73 |
| SG13G2 pmos | 3.15 | 2.22, 2.06 | 0.65, 0.66 |

A_VT at L = 1 um against the kit's own threshold mismatch coefficient of one device times the square root of 2 (tolerance 10%). This hand calculation holds for the three devices whose mismatch scales with the area alone. It gives 8.28 mV um for the SKY130 pfet (8.34 fitted), 5.52 for the SG13G2 nmos (5.61) and 3.11 for the SG13G2 pmos (3.12).

## Curves

`goorc plot KIT` draws the typical-corner curves of each device at W = 2 um, |VDS| = VDD/2 and VSB = 0, one line per table length, into `doc/figures/KIT-DEVICE.png`. Each figure names the command and table that made it.

| Figure | Device |
|---|---|
| `doc/figures/sky130-nmos.png` | sky130_fd_pr__nfet_01v8 |
| `doc/figures/sky130-pmos.png` | sky130_fd_pr__pfet_01v8 |
| `doc/figures/sg13g2-nmos.png` | sg13_lv_nmos |
| `doc/figures/sg13g2-pmos.png` | sg13_lv_pmos |

## Build time

The budget is 5 minutes a kit on 2 cores. In the `.ci/run` on a clean clone of commit 975b743 with an empty HOME, pinned to 2 cores, `make tables` took 189 s for SKY130 and 110 s for SG13G2, with two ngspice processes side by side. Each kit has 16 runs, ten sweeps of about 22 s (SKY130) or 16 s (SG13G2) and six mismatch runs of about 15 s (SKY130) or 6 s (SG13G2). The test figures of the Checks section come from `make test` in the same run, which added 4 operating-point and AC runs and 4 mismatch runs to the other tests. All 165 tests took 242 s in that run.
