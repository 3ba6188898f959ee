# The libraries of the first release

Every cell of `configs/release.toml` (the inverter family INVxp33 to INVx13, NAND2xp33, NOR3xp33, AOI22xp5, XOR2xp5, MAJx2 and BUFx8) was characterised in the R, L and SL flavours at tt and 25 C, at 0.50, 0.60, 0.70 and 0.80 V, on the committed grids of `configs/grids/tt_0pNNv/`. Eleven of the twelve libraries are read by `signoff/pifan.toml`. The 0.80 V SL library is written but read by no corner, and one cell is left out of the 0.50 V R library (see below).

| Library | Characterisation run | Cells written | Left out or held back |
|---|---|---|---|
| pifan_tt_0p50v_25c_R | characterize-20261220T161703Z-ab03b5b2 | 16 | XOR2xp5: midpoint error 7.24 ps (fall_transition B to Y when !A, 5.625 ps, 0.405 fF) over 0.5 ps |
| pifan_tt_0p50v_25c_L | characterize-20261220T162640Z-a0d18510 | 17 | |
| pifan_tt_0p50v_25c_SL | characterize-20261220T164712Z-a4f64f74 | 17 | |
| pifan_tt_0p60v_25c_R | characterize-20261220T161703Z-19c42b7c | 17 | |
| pifan_tt_0p60v_25c_L | characterize-20261220T162735Z-b5180d10 | 17 | |
| pifan_tt_0p60v_25c_SL | characterize-20261220T164812Z-af40fa03 | 17 | |
| pifan_tt_0p70v_25c_R | characterize-20261220T112832Z-d6db1cf6 | 17 | |
| pifan_tt_0p70v_25c_L | characterize-20261220T113232Z-193ed718 | 17 | |
| pifan_tt_0p70v_25c_SL | characterize-20261220T113621Z-c0c04795 | 17 | |
| pifan_tt_0p80v_25c_R | characterize-20261220T160401Z-f7eec5af | 17 | |
| pifan_tt_0p80v_25c_L | characterize-20261220T151832Z-a91d545e | 17 | |
| pifan_tt_0p80v_25c_SL | the command of the 0.80 V L library, whose run wrote all three flavours (the SL record was not kept) | 17 | the whole library: `pifan prove power` misses the fall_power of eight inverters (below) |

Each run is `pifan characterize --config configs/release.toml` with `--supplies` and, for the runs after the 0.70 V release, `--flavours`; its command line is in the `.prov.json` record beside the library. The 0.80 V R library was characterised again after the grid step gained its centre check (design review P10). Its first run left NOR3xp33 out by 0.53 ps over 0.5 ps, and the new grid of that cell adds 65 ps and 0.54 fF. XOR2xp5_R at 0.50 V misses by far more than interpolation can explain. The grid step with the centre check, run on that cell alone (grid run grids-20261220T171751Z-032c1fb8), split the intervals near 5 ps and 0.4 fF three more times and still missed by 7 to 14 ps at every new centre, so the fall transition of B to Y when !A steps between neighbouring points there and no grid closes it. That grid was not committed. An ngspice transient of the kit netlist, run outside the flow and not kept, shows the likely cause: with A low and B falling in about 5 ps, the output first dips by coupling from B, rises above the supply and only then falls. Where the dip reaches the 90% threshold the first 90% crossing comes early, and where it does not it comes late, while the 50% crossing hardly moves. A transition measured from the upper crossing nearest the 50% crossing would not step. That measurement is not built, so the cell stands in `signoff/pending`.

The grids at 0.50, 0.60 and 0.80 V were made by `pifan grids` in several runs, each named in its file. The grids of NOR3xp33 at 0.80 V and of NOR3xp33, XOR2xp5, MAJx2 and BUFx8 in SL at 0.50 and 0.60 V come from the grid step with the centre check, and the others from the step before it.

## Sign-off

`signoff run signoff/pifan.toml` on these libraries, run at 17:03 UTC on 20 December 2026 (report `build/signoff/pifan/report.json`), printed:

```text
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  liberty      574 of 592 items passed, 36 s
PASS  logic        186 of 186 items passed, 40 s
PASS  reference    1 of 1 items passed, 62 s
PASS  arcs         4464 of 4464 items passed, 83 s
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 349 s
SIGNOFF OPEN pifan (not signed off): 4 passed; open: liberty; not applicable: lock, spec, rebuilt, goals
```

The 18 open liberty items are the cells that the libraries lack: XOR2xp5_R at 0.50 V and the 17 SL cells at 0.80 V, each under its row of `signoff/pending`. Only SIGNOFF PASS is signed off, so the release is not cut.

| Library | Kit median error (plain, bound 25%) | Worst delay or slew against ngspice |
|---|---|---|
| pifan_tt_0p50v_25c_R | no kit table at 0.50 V | -1.89% (AOI22xp5 A2 to Y, rising slew, between grid points) |
| pifan_tt_0p50v_25c_L | no kit table at 0.50 V | -1.95% (INVx11 A to Y, falling slew, between grid points) |
| pifan_tt_0p50v_25c_SL | no kit table at 0.50 V | -1.82% (AOI22xp5 B1 to Y, rising slew, between grid points) |
| pifan_tt_0p60v_25c_R | no kit table at 0.60 V | -1.70% (INVx11 A to Y, falling slew, between grid points) |
| pifan_tt_0p60v_25c_L | no kit table at 0.60 V | -1.87% (INVx11 A to Y, falling slew, between grid points) |
| pifan_tt_0p60v_25c_SL | no kit table at 0.60 V | -1.79% (XOR2xp5 B to Y when A, falling slew, between grid points) |
| pifan_tt_0p70v_25c_R | 2.70% | -2.12% (AOI22xp5 B2 to Y, rising slew, between grid points) |
| pifan_tt_0p70v_25c_L | 2.01% | -1.71% (INVx1 A to Y, falling slew, between grid points) |
| pifan_tt_0p70v_25c_SL | 1.89% | +1.85% (XOR2xp5 A to Y when B, falling delay) |
| pifan_tt_0p80v_25c_R | no kit table at 0.80 V | -1.89% (NAND2xp33 B to Y, falling delay, between grid points) |
| pifan_tt_0p80v_25c_L | no kit table at 0.80 V | -2.13% (INVx1 A to Y, falling slew, between grid points) |

The kit median of each library is recomputed from the run's `models/reference.tt.csv`; signoff's own figure over the three 0.70 V libraries is 2.19%. The histograms of both comparisons, with every entry binned, are in `doc/results/histograms/errors.md`. The largest relative errors against the kit sit at the slowest input and the smallest load, where the kit's own delay is close to zero.

## Proofs of the release

| Step | Supply | Run | Result |
|---|---|---|---|
| `pifan prove power` (energy, pin capacitance and leakage of every cell, arc and state at one grid point, against ngspice) | 0.50 V, R and L | prove-power-20261220T163629Z-3e354b99 | 420 figures within their bounds |
| | 0.50 V, SL | prove-power-20261220T165421Z-4ed0f290 | 220 figures within their bounds |
| | 0.60 V, R and L | prove-power-20261220T163809Z-df363fdb | 440 figures within their bounds |
| | 0.60 V, SL | prove-power-20261220T165520Z-c582cfba | 220 figures within their bounds |
| | 0.70 V | prove-power-20261220T124336Z-c66d2295 | 661 figures within their bounds |
| | 0.80 V, R | prove-power-20261220T161649Z-c50b012f | 220 figures within their bounds |
| | 0.80 V, L and SL | prove-power-20261220T154243Z-c218223a | L within its bounds; SL misses fall_power of INVx1 to INVx11 (below) |
| `pifan prove paths` (OpenSTA on the Liberty against ngspice, one path through every written cell of each library, bound 10%) | 0.50 V | prove-paths-20261220T165724Z-efcc2553 | R +1.73% and +2.58% (16 cells), L +5.25% and +5.62%, SL +7.75% and +8.07% (rising and falling input) |
| | 0.60 V | prove-paths-20261220T165724Z-1525b519 | R +4.66% and +5.46%, L +7.39% and +7.78%, SL +8.74% and +9.31% |
| | 0.70 V | prove-paths-20261220T124354Z-b16ef210 | R +6.99% and +7.68%, L +8.73% and +9.32%, SL +9.28% and +10.06% (the SL fall misses) |
| | 0.80 V, R and L | prove-paths-20261220T164733Z-399fe8b6 | R +8.69% and +9.42%, L +9.47% and +10.15% (the L fall misses) |
| `sta/check_readers.sh` | every supply | the libraries above | Yosys maps the small design with ABC on each of the eleven libraries, and Yosys and OpenSTA read each with no warning |

OpenSTA reads each input pin as its full charge over swing, which holds the Miller charge of the gate-drain capacitance. A driver sees only part of that charge by its own 50% point, so in a path of lightly loaded stages each stage reads 11% to 17% slow in OpenSTA against ngspice (SL at 0.70 V, falling input: INVxp33 +10.9%, INVx8 +17.7%, NAND2xp33 +19.5%), while the characterised tables themselves meet signoff's 5% against ngspice. With every pin capacitance scaled by 0.85 the same path comes within 2.8%, so the pin model, not the tables, sets the path's error. The error grows with the supply and with the flavour's speed, and the two paths that miss (SL at 0.70 V and L at 0.80 V) stand in `signoff/pending`. The kit's own Liberty gives the same full charge as each pin's capacitance (0.62 fF for INVx1_R pin A, with a range down to 0.45 fF). The paths of the CI sample, of four stages, lie within 6%.

At 0.80 V the fall_power of the SL inverters is the difference between the charge that the supply gives during the edge and the Miller charge that it takes back, no more than 0.08 fJ in size against a rise_power of 0.42 to 4.0 fJ for INVx1 to INVx11 in the same run. INVx4_SL at 20 ps and 5.76 fF gives -0.0104 fJ in the library and -0.0146 fJ in ngspice, about 5 aC of supply charge apart (prove power run prove-power-20261220T154243Z-c218223a). The device-table bound on charge (0.5% of the on-state gate charge, about 10 aC for the 2 fC that INVx4's input takes) allows a gap of this size. The bound of `pifan prove power` (5% or 0.001 fJ) is not widened for this, so the SL library at 0.80 V is held back and listed.

## Time and speed

| Figure | Value | How it was made |
|---|---|---|
| Characterisation of the three 0.70 V libraries (51 cells) | 8 min 49 s on 8 cores (66 min of one core) | `pifan characterize --config configs/release.toml --supplies 0.70 --jobs 8` into a fresh build folder |
| `pifan prove power` of the release | 17 min 51 s on 8 cores | the run above; some arcs of XOR2xp5 and MAJx2 settle to within 1% of leakage only after hundreds of ns, and ngspice runs that whole window at the edge's step |

The grids and libraries at 0.50, 0.60 and 0.80 V and their proofs ran side by side on the same eight cores, so their times are not given as benchmarks.

`pifan bench --config configs/ci.toml`, pinned to one core with `taskset -c 3` on an otherwise idle machine, timed the first arc of each cell with a rising input, 20 ps and 2.88 fF at 0.70 V, in the solver and as an ngspice batch process on the same cell, ramp, load and window, one thread each:

| Cell | pifan (ms) | ngspice (ms) | ngspice over pifan | Solver steps | Delay, pifan and ngspice (ps) |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 7.80 | 63.57 | 8.2 | 149 | 18.136, 18.144 |
| NAND2xp33_ASAP7_75t_R | 39.64 | 145.53 | 3.7 | 224 | 34.724, 34.711 |
| AOI22xp5_ASAP7_75t_R | 117.07 | 32854.20 | 280.6 | 332 | 28.037, 28.022 |
| MAJx2_ASAP7_75t_R | 344.17 | 49732.00 | 144.5 | 344 | 30.931, 30.925 |

The window is the solver's own: the run ends when the output is within 0.1% of its rail and both supplies are back within 1% of leakage, which for AOI22xp5 and MAJx2 takes hundreds of ns. ngspice runs that window with its step held to a twentieth of the ramp, so most of its time is the settling tail; these ratios are of the whole runs and are benchmarks, not tests.
