# The release libraries

Every cell of `configs/release.toml` (the inverter family INVxp33 to INVx13, NAND2xp33, NOR3xp33, AOI22xp5, XOR2xp5, MAJx2 and BUFx8) was characterised in the R, L and SL flavours at tt and 25 C at 0.50, 0.60, 0.70 and 0.80 V, and at the kit supplies of ss (0.63 V, 100 C) and ff (0.77 V, 0 C), on the committed grids. No cell was left out of any of the 18 libraries, XOR2xp5_R at 0.50 V included (worst midpoint error 0.496 ps against its bound of 0.608 ps, fall_transition B to Y when A at 60 ps and 1.08 fF). Each input pin of these libraries carries the capacitance of the composition's root alone, with three side copies of the cell on the pin (change P17 of `doc/design_review.rst`). The flow now writes the larger of the capacitances that the driver's arrival at the pin and the delay through driver and cell need, with each side copy driving one of its own inputs (the README's Solver and measurements section). The release libraries have not been characterised again with it, so every figure below is of the earlier value (`plan:release:pin_capacitance` in `signoff/pending`). With this value the CI sample's R library missed the `end_` gate paths (`end_nand2_b_20ps` +18.12% at tt, +19.49% at ss, prove paths runs prove-paths-20261221T130116Z-1f90fa7a and prove-paths-20261221T130215Z-9c0b0e2b), so these libraries fail the 10% path bound on paths that end on input pins.

The libraries come from `make release JOBS=4` at commit 7d0c0fd. That run was stopped in `pifan prove power`, which would have taken hours at four jobs, and the steps after characterisation were run again one at a time from commit d0000cf, whose characterisation code is the same, with the commands of `scripts/release.sh` and `--jobs 6`. The model steps of the release (fits, proofs and reports of the first-order model, the chain model and the logical effort at every corner) were not run again here. Their reports in this folder name the runs that made them.

| Library | Characterisation run | Cells written |
|---|---|---|
| pifan_tt_0p50v_25c_R | characterize-20261221T030200Z-70cbebee | 17 |
| pifan_tt_0p50v_25c_L | characterize-20261221T031030Z-eabdd014 | 17 |
| pifan_tt_0p50v_25c_SL | characterize-20261221T032124Z-61ee91c8 | 17 |
| pifan_tt_0p60v_25c_R | characterize-20261221T030454Z-77678da3 | 17 |
| pifan_tt_0p60v_25c_L | characterize-20261221T031302Z-bcad007d | 17 |
| pifan_tt_0p60v_25c_SL | characterize-20261221T032249Z-e054d0e6 | 17 |
| pifan_tt_0p70v_25c_R | characterize-20261221T030711Z-53b63f23 | 17 |
| pifan_tt_0p70v_25c_L | characterize-20261221T031458Z-3ec4b175 | 17 |
| pifan_tt_0p70v_25c_SL | characterize-20261221T032406Z-91c19b43 | 17 |
| pifan_tt_0p80v_25c_R | characterize-20261221T030841Z-8d84b355 | 17 |
| pifan_tt_0p80v_25c_L | characterize-20261221T031910Z-57e34d22 | 17 |
| pifan_tt_0p80v_25c_SL | characterize-20261221T032541Z-c8c612bc | 17 |
| pifan_ss_0p63v_100c_R | characterize-20261221T032712Z-4a12d462 | 17 |
| pifan_ss_0p63v_100c_L | characterize-20261221T032911Z-df0b71b2 | 17 |
| pifan_ss_0p63v_100c_SL | characterize-20261221T033030Z-17147e6d | 17 |
| pifan_ff_0p77v_0c_R | characterize-20261221T033149Z-c8828b55 | 17 |
| pifan_ff_0p77v_0c_L | characterize-20261221T033330Z-281bc07a | 17 |
| pifan_ff_0p77v_0c_SL | characterize-20261221T033513Z-6580575f | 17 |

## Device tables

`pifan prove devices` compared every table with ngspice DC at 200 drawn biases and the stacked bias, each corner at its own temperature. Each entry is the worst error over its bound among the table's currents and charges, with the quantity.

| Corner | Run | nmos_rvt | pmos_rvt | nmos_lvt | pmos_lvt | nmos_slvt | pmos_slvt |
|---|---|---|---|---|---|---|---|
| tt | prove-devices-20261221T033714Z-54dcf3ff | 0.38 (qb) | 0.25 (qb) | 0.20 (qb) | 0.13 (id) | 0.28 (ib) | 0.14 (id) |
| ss | prove-devices-20261221T033721Z-e68b1536 | 0.68 (qb) | 0.21 (qb) | 0.20 (qg) | 0.10 (qb) | 0.34 (ib) | 0.15 (id) |
| ff | prove-devices-20261221T033727Z-6dad0207 | 0.26 (qb) | 0.21 (qb) | 0.29 (ib) | 0.09 (id) | 0.48 (ib) | 0.18 (id) |

## Timed paths

`pifan prove paths` timed every path of every library, for a rising and a falling input, with OpenSTA on the written Liberty against ngspice on the kit netlists. The `end_` paths, whose end net holds input pins alone, `chain_light` and `chain_light_long` did not exist then and were not run on these libraries. Every gate path of that run lies within the bound of 10%, so no library was dropped (runs prove-paths-20261221T041745Z-16341e14 at tt, prove-paths-20261221T051003Z-b7670cc2 at ss and prove-paths-20261221T052335Z-ce79eed5 at ff). Each entry gives OpenSTA's error for a rising and a falling input. `fanout_4_open` is the probe, which decides nothing.

| Library | `every_cell` | `fanout_4` | `fanout_4_light` | `branch` | `small_to_large` | `fanout_4_open` |
|---|---|---|---|---|---|---|
| pifan_tt_0p50v_25c_R | -1.06%, -0.40% | +0.41%, -0.15% | -4.06%, -4.55% | -1.06%, -0.40% | +4.98%, +6.99% | -5.64%, -6.00% |
| pifan_tt_0p50v_25c_L | +0.59%, +0.78% | +1.23%, +1.11% | -3.65%, -3.78% | +0.58%, +0.78% | +7.92%, +9.08% | -5.68%, -5.73% |
| pifan_tt_0p50v_25c_SL | +2.31%, +2.35% | +1.97%, +2.29% | -3.18%, -2.93% | +2.31%, +2.35% | +7.57%, +8.01% | -5.65%, -5.36% |
| pifan_tt_0p60v_25c_R | +0.25%, +0.74% | +1.11%, +0.97% | -3.71%, -3.87% | +0.24%, +0.74% | +7.57%, +8.86% | -5.75%, -5.81% |
| pifan_tt_0p60v_25c_L | +1.97%, +2.10% | +1.81%, +2.04% | -3.28%, -3.12% | +1.96%, +2.10% | +8.45%, +8.93% | -5.74%, -5.52% |
| pifan_tt_0p60v_25c_SL | +2.97%, +3.28% | +2.32%, +2.83% | -2.94%, -2.50% | +2.96%, +3.28% | +6.86%, +7.57% | -5.68%, -5.23% |
| pifan_tt_0p70v_25c_R | +1.60%, +2.01% | +1.69%, +1.92% | -3.35%, -3.19% | +1.59%, +2.01% | +8.89%, +9.45% | -5.81%, -5.59% |
| pifan_tt_0p70v_25c_L | +2.81%, +3.16% | +2.26%, +2.61% | -2.96%, -2.70% | +2.80%, +3.16% | +7.63%, +8.21% | -5.76%, -5.46% |
| pifan_tt_0p70v_25c_SL | +3.41%, +3.89% | +2.67%, +3.31% | -2.64%, -2.07% | +3.39%, +3.88% | +6.29%, +7.20% | -5.54%, -5.01% |
| pifan_tt_0p80v_25c_R | +2.61%, +3.13% | +2.19%, +2.52% | -3.00%, -2.76% | +2.61%, +3.13% | +8.38%, +8.92% | -5.85%, -5.56% |
| pifan_tt_0p80v_25c_L | +3.35%, +3.81% | +2.65%, +3.15% | -2.66%, -2.24% | +3.34%, +3.80% | +6.98%, +7.83% | -5.72%, -5.28% |
| pifan_tt_0p80v_25c_SL | +3.84%, +4.34% | +2.92%, +3.66% | -2.42%, -1.75% | +3.83%, +4.34% | +5.85%, +6.74% | -5.38%, -4.78% |
| pifan_ss_0p63v_100c_R | +0.97%, +1.02% | +1.75%, +1.29% | -3.25%, -3.73% | +0.96%, +1.02% | +8.24%, +9.29% | -5.53%, -5.90% |
| pifan_ss_0p63v_100c_L | +2.36%, +2.36% | +2.23%, +2.30% | -3.00%, -2.99% | +2.35%, +2.35% | +7.46%, +8.06% | -5.61%, -5.53% |
| pifan_ss_0p63v_100c_SL | +3.24%, +3.50% | +2.44%, +2.94% | -2.89%, -2.45% | +3.22%, +3.49% | +5.58%, +6.52% | -5.56%, -5.12% |
| pifan_ff_0p77v_0c_R | +2.28%, +2.93% | +2.06%, +2.44% | -3.02%, -2.76% | +2.27%, +2.93% | +8.66%, +9.01% | -5.68%, -5.40% |
| pifan_ff_0p77v_0c_L | +3.08%, +3.69% | +2.59%, +3.20% | -2.53%, -2.05% | +3.07%, +3.68% | +7.13%, +7.95% | -5.47%, -4.99% |
| pifan_ff_0p77v_0c_SL | +3.65%, +4.34% | +2.96%, +3.74% | -2.15%, -1.47% | +3.65%, +4.33% | +5.74%, +6.67% | -5.06%, -4.48% |

`small_to_large` carries the largest errors, up to +9.45% in pifan_tt_0p70v_25c_R with a falling input. The side copies load INVx1 with four pins of the larger inverter when its value is written, which puts INVx1's output slew far above the one it gives into a single large pin (finding W1 of the design review).

Before this change every pin carried its full charge over swing, and the one timed path, through every written cell, read OpenSTA slow by up to 10.15%. The table gives that path's error in the earlier release beside this one's `every_cell`, rising and falling input.

| Library | Full charge over swing (earlier release) | This release |
|---|---|---|
| R at 0.50 V | +1.73%, +2.58% (prove-paths-20261220T165724Z-efcc2553, 16 cells) | -1.06%, -0.40% |
| L at 0.50 V | +5.25%, +5.62% | +0.59%, +0.78% |
| SL at 0.50 V | +7.75%, +8.07% | +2.31%, +2.35% |
| R at 0.60 V | +4.66%, +5.46% (prove-paths-20261220T165724Z-1525b519) | +0.25%, +0.74% |
| L at 0.60 V | +7.39%, +7.78% | +1.97%, +2.10% |
| SL at 0.60 V | +8.74%, +9.31% | +2.97%, +3.28% |
| R at 0.70 V | +6.99%, +7.68% (prove-paths-20261220T124354Z-b16ef210) | +1.60%, +2.01% |
| L at 0.70 V | +8.73%, +9.32% | +2.81%, +3.16% |
| SL at 0.70 V | +9.28%, +10.06% (missed) | +3.41%, +3.89% |
| R at 0.80 V | +8.69%, +9.42% (prove-paths-20261220T164733Z-399fe8b6) | +2.61%, +3.13% |
| L at 0.80 V | +9.47%, +10.15% (missed) | +3.35%, +3.81% |
| SL at 0.80 V | not timed (held back for its energy) | +3.84%, +4.34% |

## Sign-off

`signoff run signoff/pifan.toml` (signoff 1.6c) on the 18 libraries printed:

```text
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  liberty      942 of 942 items passed, 34 s
PASS  reference    3 of 3 items passed, 171 s
PASS  logic        306 of 306 items passed, 231 s
PASS  arcs         6900 of 6900 items passed, 432 s
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 947 s
SIGNOFF PASS pifan: 5 passed; not applicable: lock, spec, rebuilt, goals
```

`sta/check_readers.sh` had OpenSTA and Yosys read every library with no warning, map the small design with ABC on each, and read each input pin's capacitance as written. The kit median below is recomputed for each flavour from the run's `models/reference.CORNER.csv` (signoff's own figures over the three flavours are 2.19% at tt, 2.91% at ss and 1.76% at ff). The worst arc is the largest error of a delay or slew table against signoff's ngspice run, at a grid point or between points, and every one of them lies within 5% or 2 ps.

| Corner | Flavour | Kit median error (plain, bound 25%) | Worst delay or slew against ngspice |
|---|---|---|---|
| tt 0.50 V | R, L, SL | no kit table at 0.50 V | -2.15% (XOR2xp5_R B to Y when A, falling slew), -2.13% (INVx11_L), -1.83% (AOI22xp5_SL) |
| tt 0.60 V | R, L, SL | no kit table at 0.60 V | -1.93% (INVx11_R), -1.99% (INVx11_L), -1.79% (XOR2xp5_SL) |
| tt 0.70 V | R | 2.71% | -2.21% (AOI22xp5 A2 to Y, falling slew, between points) |
| tt 0.70 V | L | 2.01% | -1.84% (INVx1 A to Y, falling slew, between points) |
| tt 0.70 V | SL | 1.89% | +1.94% (XOR2xp5 A to Y when B, falling delay) |
| tt 0.80 V | R, L, SL | no kit table at 0.80 V | -1.89% (NAND2xp33_R), -2.24% (INVx1_L), +5.48% (XOR2xp5_SL A to Y when B, falling delay, within 2 ps) |
| ss | R | 3.61% | -1.86% (BUFx8 A to Y, falling slew, between points) |
| ss | L | 2.74% | -1.95% (MAJx2 C to Y when A and not B, falling slew, between points) |
| ss | SL | 2.48% | +2.81% (NAND2xp33 A to Y when B, falling delay) |
| ff | R | 2.04% | -1.89% (AOI22xp5 B2 to Y, falling slew, between points) |
| ff | L | 1.58% | -1.91% (INVx11 A to Y, rising delay, between points) |
| ff | SL | 1.64% | +3.19% (NAND2xp33 A to Y when B, falling delay) |

Note that signoff does not compare the written pin capacitance, which the configuration declares under `differs`, and compares energy and leakage only roughly. `pifan prove power` holds those figures.

## Energy, pin capacitance and leakage

`pifan prove power` compares every cell's energy, pin capacitance, full charge and leakage at one grid point with ngspice. In this release it judged the libraries of ss alone. At tt 0.70 V and at ff it stopped on a deck that ngspice could not start, and at 0.50, 0.60 and 0.80 V it was not run.

| Libraries | Run | Result |
|---|---|---|
| tt at 0.70 V | no report | stopped after 52 of 54 cells at AOI22xp5_R: ngspice finds no operating point for the pin capacitance deck of one pin and edge, with its three side copies on the pin, at reltol 1e-5 and again at 1e-4 (the driver's internal node) |
| ss | prove-power-20261221T052951Z-7e27a0b2 | 906 figures within their bounds, the worst at 0.17 of its bound (full charge of AOI22xp5_L A1 rising) |
| ff | no report | stopped at NOR3xp33_R with A, B and C high: ngspice finds no operating point for that leakage state at 0 C (reltol 1e-5, gmin 1e-15), and the state deck gets no retry at a looser reltol |
| tt at 0.50, 0.60 and 0.80 V | not run | The energy windows run until both supply currents are back within 1% of leakage, up to 321 ns at a 1.1 ps step for MAJx2_R at 0.60 V, so the first pass at 0.50 V had proved 20 of 216 cells in 16 minutes on four jobs |

The libraries that were not judged stand in `signoff/pending` as `plan:release:power_check/...`. `pifan report histograms` needs the power report of every corner, so it did not run, and `doc/results/histograms/` still holds the histograms of the release run of 20 December.

## Multiple-input switching

`pifan mis`, `pifan prove mis` and `pifan report mis` ran again, with the fit that adds slews and loads where the depth of the effect needs them, on 0.70 V libraries of NAND2xp33, NOR3xp33 and AOI22xp5 characterised for it on the release's committed grids (mis runs mis-20261221T135433Z-059a9fe5, mis-20261221T135433Z-cd48890f and mis-20261221T135433Z-d07b12c9, prove mis run prove-mis-20261221T135815Z-5528c99d). Those libraries are not the release libraries above. The report is `doc/results/multiple_input_switching.md`. Of the 54 sets and edges, 36 are modelled within 5% or 2 ps at the proof points and 18 are left out of the model files and listed in `signoff/pending`: sixteen series stacks whose skew range never ends within 1% of the arc, and two sets that miss at 150 ps and 9 fF. `pifan prove mis` therefore exits non-zero, as it must while a set misses.

## Time and speed

| Figure | Before KLU | With KLU | How it was made |
|---|---|---|---|
| Characterisation of the three 0.70 V libraries of `configs/release.toml` (51 cells) on 8 cores | 11 min 24 s (83 min of one core) | 2 min 9 s (15 min of one core) | `pifan characterize --config configs/release.toml --supplies 0.70 --jobs 8` into a fresh build folder on an otherwise idle machine; before is commit 8e2a6de with the pin capacitance bracket of 68d762f (characterize runs characterize-20261221T021116Z-4450bc9b, -021504Z-04dca36c and -021859Z-c24b259d), after is main at 68d762f (characterize-20261221T014129Z-ce66bc93, -014209Z-a9e2f518 and -014253Z-92fa91c1) |

`pifan bench --config configs/ci.toml` times the first arc of each cell with a rising input, 20 ps and 2.88 fF at 0.70 V, in the solver and as an ngspice batch process over the same window, one thread each. Both simulators run until the measures are complete, each with the step control of the proofs. The last line times both delay tables of INVx1_R's first arc on its committed grid (10 slews by 12 loads, 240 edges). The two builds ran in turn on the same machine, twice each, while other work used the remaining cores, and each ratio comes from one run.

| Cell | Before KLU, ngspice over pifan (two runs) | With KLU (bench-20261220T233136Z-a0177a0a, bench-20261220T233215Z-8a7b8ef9) | Delay, pifan and ngspice (ps) |
|---|---|---|---|
| INVx1_ASAP7_75t_R | 3.3, 2.9 | 9.8, 8.5 | 18.151, 18.144 |
| NAND2xp33_ASAP7_75t_R | 1.9, 1.9 | 6.3, 6.2 | 34.725, 34.711 |
| AOI22xp5_ASAP7_75t_R | 1.7, 1.0 | 4.8, 5.0 | 28.035, 28.022 |
| MAJx2_ASAP7_75t_R | 0.6, 0.6 | 3.7, 3.2 | 30.931, 30.925 |
| INVx1_ASAP7_75t_R, whole delay table | 3.8, 3.7 | 12.2, 12.0 | largest difference 0.08% |

The goal of 20 times ngspice is not reached on any bench cell. The before build is commit 1f6c554, which printed no run id.
