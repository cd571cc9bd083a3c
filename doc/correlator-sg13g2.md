# SG13G2 correlator

The SG13G2 correlator is the SKY130 block's circuit on IHP's 130 nm BiCMOS process at 1.2 V, with sg13_lv_nmos and sg13_lv_pmos devices. A differential NMOS pair takes the echo, an NMOS quad steers its current by the template, and a PMOS load of a diode pair beside a cross-coupled pair turns the steered current into a differential voltage. One NMOS switch shorts the outputs while `rst` is high.

`design/sg13g2/layout.py` draws the block with the kit's SG13_dev PCells, and `signoff run signoff/sg13g2.toml` signs it off after extraction with wiring resistance and capacitance. The figures below are those of the extracted block unless a table says otherwise.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | supply | ground and substrate |
| rf_p, rf_n | input | echo, at vcm_rf = 0.75 V |
| lo_p, lo_n | input | template, at vcm_lo = 0.87 V |
| rst | input | reset, active high |
| ibias | input | reference current, 25 uA into the block |
| out_p, out_n | output | correlation result, out_p rises on positive correlation |

## Devices

The design intent is `design/sg13g2/correlator.toml`, in the form that `doc/sizing.md` describes. It is the third of the recorded attempts (`doc/load-window.md`, Recorded attempts), which meets the most binding rows, with its reset switch in six fingers instead of two, so that the switch's row is no taller than a load row. The sizing then takes 45.0 um of switch for the same 600 uS, against 29.2 um in two fingers, since the narrower finger conducts less per width at the switch's low VGS. `goorc size sg13g2` sizes it with the SG13G2 tables, and `goorc schematic sg13g2` writes the xschem schematic and symbol with the kit's sg13g2_pr symbols and has xschem netlist it. The netlist is xschem's simulation format, because the symbols' LVS format writes M lines that ngspice can't simulate with the kit's subcircuit models.

| Group | Devices | gm/ID (1/V) | Finger width (um) | Length (um) | Fingers | Total width (um) |
|---|---|---|---|---|---|---|
| bias diode | MB | 16 | 4.71 | 0.5 | 2 | 9.42 |
| tail | MT | | 4.71 | 0.5 | 67 | 315.57 |
| input pair | MIP, MIN | 16 | 7.48 | 0.13 | 10 | 74.8 |
| quad | MQ1 to MQ4 | 12 | 5.04 | 0.27 | 4 | 20.16 |
| diode load | MLDP, MLDN | 14 | 9.21 | 0.5 | 20 | 184.2 |
| cross load | MLXP, MLXN | k = 0.92 | 9.42 | 0.5 | 18 | 169.56 |
| reset switch | MR | 600 uS | 7.505 | 0.13 | 6 | 45.03 |

At tt the sizing predicts k* = 1.132 at rest, so g_diff = 587 uS on 1733 fF of output node with 70 fF of drawn junction, and tau is 2.7 to 3.1 ns over the corners (`build/sg13g2/sizes.json` at commit b4fa73b). The longer quad at 12 /V lowers the offset current, and the load forgets an output within a few nanoseconds, which holds the mismatch residue under its limit and leaves little of the echo's charge at the sampling instant.

## Sizing

The equations are those of `doc/sizing.md`. The hand calculations and the table below are those of the design drawn before the recorded attempts, with k = 1.115, a quad of 0.18 um at 14 /V and 18 diode fingers, from the tables as they were before the drawn junctions. They were not redone for the chosen intent, whose prediction test runs in `make test` all the same.

**Bias mirror.** At 16 /V and 0.5 um with VDS = VGS = 0.341 V the table gives 2.653 uA/um, so the 25 uA reference takes 9.42 um, two fingers of 4.71 um. One such finger at the tail node's 0.231 V carries 11.38 uA, so the 760 uA tail takes 67 fingers, which carry 763 uA. The tail's VDS stands 0.110 V above 2/(gm/ID).

**Input pair.** At 16 /V, 0.13 um, VDS = 0.169 V and VSB = 0.231 V the table gives 5.148 uA/um, so 380 uA takes 73.8 um, ten fingers of 7.38 um. Each device has gm = 6.09 mS and fT = 8.5 GHz. The tail node sits at 0.75 - 0.519 = 0.231 V.

**Quad.** At 14 /V, 0.18 um, VDS = 0.338 V and VSB = 0.400 V the table gives 7.341 uA/um, so 190 uA takes 25.9 um, four fingers of 6.47 um. xp sits at 0.9 - 0.500 = 0.400 V. Its fT is 8.9 GHz, 2.2 times the carrier, and a pair switches fully at 236 mV of differential template.

**Load.** The diode pair carries 380 uA / 2.115 = 179.7 uA at 14 /V, where the table gives 1.074 uA/um at VSG = 0.462 V, so it takes 167.3 um in 18 fingers and holds the outputs at 0.738 V. The cross pair has 1.115 times its gm, 2.813 mS, in 187.6 um. At one output g_out = 30.3 + 33.8 + 2 × 209.2 = 482.6 uS, so k* = 1 + 482.6/2522 = 1.191 and g_diff = 2522 + 482.6 - 2813 = 192.3 uS. The node capacitance is 651.8 + 240.4 + 855.7 + 48.4 + 26.7 = 1823 fF by the terms of `doc/sizing.md`, and tau = 9.5 ns. The short quad's output conductance is 87% of g_out, so k* lies well above the SKY130 block's.

**Reset switch.** With rst at 1.2 V and the outputs at 0.738 V, the switch has only 0.462 V of VGS with 0.738 V of VSB, and the table gives 20.67 uS/um, so 600 uS takes 29.0 um in two fingers of 14.62 um. At sf, where the outputs sit at 0.765 V, the same switch conducts 144 uS.

| Corner | supply (uA) | tail VDS - VDSAT (V) | input VDS - VDSAT (V) | quad VDS - VDSAT (V) | quad fT (GHz) | full switching (mV) | k* | g_diff (uS) | tau (ns) | reset on (uS) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 787.8 | 0.110 | 0.043 | 0.195 | 8.88 | 236 | 1.1913 | 192.3 | 9.5 | 604 |
| ss | 767.6 | 0.069 | 0.029 | 0.075 | 8.06 | 259 | 1.2541 | 303.9 | 5.8 | 709 |
| ff | 803.6 | 0.147 | 0.057 | 0.329 | 9.56 | 207 | 1.1450 | 91.1 | 20.9 | 384 |
| sf | 757.4 | 0.089 | 0.050 | 0.243 | 8.82 | 230 | 1.1797 | 160.1 | 11.5 | 144 |
| fs | 818.4 | 0.131 | 0.038 | 0.149 | 8.98 | 238 | 1.2016 | 222.6 | 8.1 | 1739 |

The prediction test holds this operating point to ngspice's at every corner, with the tolerances of `doc/sizing.md`. Each cell gives the predicted figure, then the simulated one, from the tests of the CI run named in Run times.

| Corner | V(tail) (V) | V(xp) (V) | V(out_p) (V) | supply (uA) | reset on (uS) | worst ID error | worst gm error |
|---|---|---|---|---|---|---|---|
| tt | 0.231, 0.231 | 0.400, 0.400 | 0.738, 0.738 | 787.8, 786.8 | 604, 599 | +0.3% (MLDP) | -0.2% (MIP) |
| ss | 0.211, 0.211 | 0.372, 0.372 | 0.603, 0.603 | 767.6, 766.7 | 709, 703 | +0.3% (MLDP) | +0.2% (MLDP) |
| ff | 0.247, 0.247 | 0.421, 0.421 | 0.880, 0.880 | 803.6, 802.4 | 384, 380 | +0.3% (MLDP) | +0.2% (MLDP) |
| sf | 0.209, 0.209 | 0.381, 0.381 | 0.765, 0.765 | 757.4, 756.3 | 144, 142 | +0.3% (MLDP) | +0.2% (MLDP) |
| fs | 0.254, 0.253 | 0.418, 0.418 | 0.712, 0.712 | 818.4, 817.5 | 1739, 1730 | +0.3% (MLDP) | +0.2% (MLDP) |

## Layout

`design/sg13g2/layout.py` draws the layout plan `build/sg13g2/plan.json` at the sizes of `build/sg13g2/sizes.json` in KLayout's Python, places one sg13_lv_nmos or sg13_lv_pmos PCell of the kit's SG13_dev library for each finger, and writes the GDS, flattened, with `build/sg13g2/wiring.json`, which holds the rows it drew and the bounding box. The PCells are placed at their own finger pitch, the gate length plus 0.38 um, so that neighbouring fingers share their source and drain column, and each diffusion breaks where the plan breaks it. The PCell draws no gate contact, so the generator draws a poly head with its contact and metal 1 above each finger, and for the input pair and the quad a second one below, which contacts those gates at both ends. A dummy's gate is tied to its outer column. The PCells' pin shapes and labels carry no net and are dropped.

The plan stacks the rows as on SKY130. From the bottom they hold the bias mirror in four rows, the input pair, the quad and the reset switch, and then, in one n-well, a cross-pair row, the two diode-pair rows and the other cross-pair row, so that both load pairs have one centroid along the supply. Each matched pair is interdigitated with a dummy at each row end, and every source column lies between one finger of each device that it feeds. Substrate taps to vss and n-well taps to vdd run along every row.

Metal 1 carries the contact columns and the gate heads. Metal 2 carries the tracks over each diffusion, where each column meets its net's track through one via, and the gate rails beyond it. Metal 3 carries vertical channels through the whole block, from left to right vss, rf_p, lo_p, xp, out_p, tail and vdd, out_n, xn, lo_n, rf_n, and ibias and rst. The outputs' channels are 2 um wide with the 2 um channel of the tail and the supply between them, and those of xp and xn 0.8 um, the others 0.4 um. The input pair's drain columns keep their contacts and metal 1 only from the top of the diffusion down past their track, 1.58 um of the 7.48 um finger, so that xp and xn couple little to the tail's columns beside them. Every port is labelled on its metal 3 channel, which reaches the top or the bottom edge. `design/lef.tcl` writes the LEF from the GDS with Magic, and `design/sg13g2/correlator.lef` is its committed copy, which the sign-off's rebuilt check holds to the built one.

The core is 21.88 um by 106.81 um, 2337 um², against 2500 um². The layout plan predicts the same box from the kit's floorplan (`doc/sizing.md`, Layout plan). In two rows the 67 tail fingers make the mirror rows 33 um wide, and the third attempt's reset switch of two 14.62 um fingers takes a 15.4 um row. Both together drew 3666 um² in the first layout, before the mirror took four rows and the switch six fingers.

The first layout at the drawn area, with 0.4 um channels and full contact columns, kept 0.78 of the schematic's aligned detection at tt after extraction. `signoff sim signoff/sg13g2.toml detect --corner tt` on its extraction, with some wiring resistances or capacitances taken out of signoff's netlist, put the loss in the capacitance of xp and xn and in the resistance of the outputs, the sources and the tail. The outputs' own capacitance raises the detection, since tau lies under the 10 ns to the sampling instant. The table gives those runs, made while the layout was drawn. No commit holds the intermediate layouts, whose runs are not repeatable from the repository.

| Layout and netlist | Aligned detection at tt (mV) | Of the schematic's 1.697 mV |
|---|---|---|
| first layout at the drawn area | 1.315 | 0.78 |
| the same with every wiring resistance shorted | 1.459 | 0.86 |
| the same with the wiring capacitance of xp and xn also removed | 1.700 | 1.00 |
| input drain columns cut back | 1.383 | 0.82 |
| and 1.2 um output channels, 2 um tail channel | 1.492 | 0.88 |
| and 2 um output channels, 0.8 um xp and xn channels, as drawn | 1.529 | 0.90 |

The drawn block keeps 0.88 to 0.93 of the schematic's detection at every corner in the sign-off of Results, within the 15% that `tests/test_after_signoff.py` allows. Both kits' antenna checks find no violation (`make antenna`, README, Antenna check).

## Results

The table is `spec/table.md` of the sign-off in the `.ci/run` of commit 5184a03 named in Run times, simulated on the extracted netlist with wiring resistance and capacitance. DRC, LVS, extraction, the LEF check and the rebuilt check of the committed LEF passed in the same run. The CIs of commits a4fc05b and e5ae115 signed off the same layout and gave every row within 0.1%.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| aligned 50 mVpp input, differential output at the sampling instant | at least 200 | 0.9076 | mV | ss | 0.9076 | 1.8615 | missed |
| 50 mVpp input 2 ns early or late, differential output at the sampling instant | at least 200 | 0.18662 | mV | ss | 0.18662 | 0.68803 | missed |
| template alone, residue 100 ns after reset release | at most 50 | 0.060114 | mV | ss | 0.026772 | 0.060114 | met |
| input alone, residue 100 ns after reset release | at most 50 | 0.060118 | mV | ss | 0.026772 | 0.060118 | met |
| template alone under mismatch, residue after 100 ns | at most 50 | 32.061 | mV | tt sample 10 | 0.45744 | 32.061 | met |
| input alone under mismatch, residue after 100 ns | at most 50 | 32.061 | mV | tt sample 10 | 0.45743 | 32.061 | met |
| template alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 36.344 | mV | ff sample 10 | 0.29763 | 36.344 | met |
| input alone under mismatch at ss and ff, residue after 100 ns | at most 50 | 36.344 | mV | ff sample 10 | 0.29763 | 36.344 | met |
| residue 20 ns after the reset edge, from a strong detection | at most 20 | 0.038084 | mV | sf | 0.0034195 | 0.038084 | met |
| supply current while on, bias reference included | at most 900 | 807.57 | uA | fs | 748.13 | 807.57 | met |
| core bounding box | at most 2500 | 2337 | um2 | the bounding box of correlator | 2337 | 2337 | met |
| aligned 20 mVpp input, differential output at the sampling instant | at least 200 | 0.37688 | mV | ss | 0.37688 | 0.72758 | missed (stretch) |
| template alone, residue at the sampling instant | at most 50 | 0.028724 | mV | sf | 0.006626 | 0.028724 | met (stretch) |
| dynamic latched comparator input offset | at most 30 |  | mV |  |  |  | not measured (stretch) |
| process sensor corner resolution, NMOS-to-PMOS speed ratio per code step | no limit |  | % |  |  |  | not measured (stretch) |

The chosen intent meets every binding row but the detection and offset rows after extraction, the four mismatch rows at 32.1 mV (tt) and 36.3 mV (ff) against 50 mV. The extraction raised them from 31.2 and 32.6 mV on the schematic. The detection and offset rows miss by factors of 220 and 1070 at ss, out of reach by the bound and the three recorded attempts (`doc/load-window.md`, Summary), and stand in `signoff/pending` with their figures. The extracted detection keeps 0.90, 0.92, 0.90, 0.88 and 0.93 of the schematic's at tt, ss, ff, sf and fs (1.53, 0.91, 1.86, 1.79 and 1.30 mV against 1.70, 0.99, 2.07, 2.03 and 1.40 mV from `signoff sim signoff/sg13g2.toml detect --schematic`), within the 15% that `tests/test_after_signoff.py` holds it to after the sign-off.

### Planted faults

| Fault | Patch | Caught by | Figure in the same run |
|---|---|---|---|
| wide cross-coupled load drawn with 24 fingers against 18, k about 1.23 | `tests/faults/wide_load.patch` | spec:reject_template after extraction | 220.1 mV at ff |
| the same wide load | `tests/faults/wide_load.patch` | `goorc load-check sg13g2` | drawn k against k* at every corner |
| the mirror's source columns left off their vss track, as open_tail_source | `tests/faults/open_tail_source_sg13g2.patch` | lvs | 55 NMOS in the layout against 9 in the schematic, vss short of the tail's sources |
| reset switch at 0.15 um with one finger | `tests/faults/narrow_reset.patch` | not caught by spec:reset | the reset row holds at 0.39 mV at sf after extraction, listed as sg13g2:faults:narrow_reset |
| the same narrow reset switch, as narrow_reset_drawn | `tests/faults/narrow_reset.patch` | `tests/test_prediction.py`, drawn figures against the intent | 1.23 uS against the intent's 600 uS at tt |
| reset switch drawn at six sevenths of its width, as lost_finger | `tests/faults/lost_finger.patch` | `tests/test_prediction.py`, drawn figures against the intent | 460.3 uS against the intent's 600 uS at tt |

## Run times

The `.ci/run` of both kits on a clean clone of commit 5184a03 with an empty HOME, pinned to 2 cores with `taskset -c 0,1`, took 1941 s against the 45 minutes on 2 cores that the extracted SG13G2 sign-off is held to, and within the 60 minutes of the budget. A `make test` of another fresh clone ran on two other cores during its first 14 minutes. The CI of commit a4fc05b, the same design beside the same load, took 2245 s, and that of commit e5ae115 with nothing else running took 2005 s. The step times are those that `.ci/run` prints.

| Step | CI of 5184a03 | CI of a4fc05b |
|---|---|---|
| SKY130 tables, 26 ngspice runs on 2 workers | 156 s | 172 s |
| SG13G2 tables, 26 ngspice runs on 2 workers | 91 s | 95 s |
| SKY130 build, sizes, plan, schematic, the layout, wiring report and LEF | 21 s | 23 s |
| SG13G2 build, sizes, plan, schematic, the layout, its rows and LEF | 10 s | 11 s |
| SKY130 antenna check | 3 s | 3 s |
| SG13G2 antenna check | 3 s | 4 s |
| `make test`, 522 tests, the load-window study of both kits and both schematics' detect and reject runs among them | 515 s | 537 s |
| SKY130 sign-off, DRC, LVS, extraction and spec rows, then eight faults | 683 s (475 s and 208 s) | 824 s (587 s and 236 s) |
| SG13G2 sign-off, DRC, LVS, extraction and spec rows, then six faults | 449 s (375 s and 74 s) | 564 s (478 s and 86 s) |
| `make after-signoff`, the extracted detection of both kits against the schematic's at every corner | 8 s | 10 s |
| in all | 1941 s | 2245 s |

No row, corner or sample was cut for the extracted SG13G2 sign-off. The SG13G2 comparisons of the load-window study, which read the schematic sign-off's figures after it while SG13G2 had no layout, now run the schematic's detect and reject benches in `make test`, at about 1 s a run. The Budgets section counts the cost of a sign-off in run-seconds, the time of each simulation summed over the run folders, which `make run-seconds` reads. The table sets the CI of commit 5184a03 beside that of commit ce5b1d3, whose SG13G2 sign-off ran on the schematic. Both ran 95 simulations on each kit.

| Measure | CI of ce5b1d3 | CI of 5184a03 |
|---|---|---|
| wall time, pinned to 2 cores | 2517 s | 1941 s |
| SKY130 spec rows, 85 runs | 1580.5 run-s | 933.7 run-s |
| SKY130 faults, 10 runs | 372.8 run-s | 179.5 run-s |
| SG13G2 spec rows, 85 runs | 74.1 run-s on the schematic | 736.2 run-s after extraction |
| SG13G2 faults, 10 runs | 11.6 run-s | 124.2 run-s |
| both kits, 190 runs | 2038.9 run-s | 1973.6 run-s |
| mean SKY130 run | 20.6 s | 11.7 s |
| mean SG13G2 run | 0.8 s | 9.1 s |

The extracted SG13G2 block adds 775 run-seconds to its sign-off, which took 449 s against 92 s. Over both kits the 190 runs took fewer run-seconds than in the CI of commit ce5b1d3, whose SKY130 runs shared a busier machine. An extracted SG13G2 run takes 16.4 s for the detect bench, 8.4 s for the reject bench and 4.9 s for the reset bench, against 1.6, 0.7 and 0.5 s on the schematic. The SG13G2 extraction has 342 fF and about 2250 resistors of wiring.

`make test` alone on that fresh clone of commit 5184a03, with a fresh virtual environment named by `PYTHON` and an empty HOME, pinned to cores 4 and 5, built the tables and the designs of both kits, installed the packages and passed 515 tests with the 7 listed misses in 810 s, as it had on commit a4fc05b in 858 s. The per-test times are in build/pytest.xml of each run. The attempts are signed off outside CI, each in its record (`doc/load-window.md`, Recorded attempts), and CI signs off the chosen intent alone.
