# The 0.70 V libraries of the first release

Every cell of `configs/release.toml` (the inverter family INVxp33 to INVx13, NAND2xp33, NOR3xp33, AOI22xp5, XOR2xp5, MAJx2 and BUFx8) was characterised in the R, L and SL flavours at tt, 0.70 V and 25 C on the committed grids of `configs/grids/tt_0p70v/`, by `pifan characterize --config configs/release.toml --supplies 0.70` (runs characterize-20261220T112832 for R, characterize-20261220T113232 for L and characterize-20261220T113621 for SL). No cell was left out: every delay and transition table met the midpoint check in every grid cell. The 0.50, 0.60 and 0.80 V libraries are not built and stand in `signoff/pending`.

## Sign-off

`signoff run signoff/pifan.toml` on these libraries, run at 13:04 UTC on 20 December 2026 (report `build/signoff/pifan/report.json`), printed:

```text
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  liberty      157 of 160 items passed, 7 s
PASS  logic        51 of 51 items passed, 12 s
PASS  arcs         1228 of 1228 items passed, 30 s
PASS  reference    1 of 1 items passed, 32 s
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 96 s
SIGNOFF OPEN pifan (not signed off): 4 passed; open: liberty; not applicable: lock, spec, rebuilt, goals
```

The three open liberty items are the corners at 0.50, 0.60 and 0.80 V, which have no library yet. Only SIGNOFF PASS is signed off, so the release is not cut.

| Library | Kit median error (plain) | Bound | Worst delay or slew against ngspice |
|---|---|---|---|
| pifan_tt_0p70v_25c_R | 2.70% | 25% | -2.12% (AOI22xp5 B2 to Y, rising slew, between grid points) |
| pifan_tt_0p70v_25c_L | 2.01% | 25% | -1.71% (INVx1 A to Y, falling slew, between grid points) |
| pifan_tt_0p70v_25c_SL | 1.89% | 25% | +1.85% (XOR2xp5 A to Y when B, falling delay) |

The kit median of each library is recomputed from the run's `models/reference.tt.csv`; signoff's own figure over the three together is 2.19%. The histograms of both comparisons, with every entry binned, are in `doc/results/histograms/errors.md`. The largest relative errors against the kit sit at the slowest input and the smallest load, where the kit's own delay is close to zero.

## Proofs of the release

| Step | Run | Result |
|---|---|---|
| `pifan prove power` (energy, pin capacitance and leakage of every cell, arc and state at one grid point, against ngspice) | prove-power-20261220T124336Z-c66d2295 | 661 figures within their bounds |
| `pifan prove paths` (OpenSTA on the Liberty against ngspice, one path through all 17 cells of each library) | prove-paths-20261220T124354Z-b16ef210 | R +6.99% and +7.68%, L +8.73% and +9.32%, SL +9.28% and +10.06% (rising and falling input); SL falling misses the 10% bound and stands in `signoff/pending` |
| `sta/check_readers.sh` | the run above | Yosys maps the small design with ABC on each library, and Yosys and OpenSTA read each with no warning |

OpenSTA reads each input pin as its full charge over swing, which holds the Miller charge of the gate-drain capacitance. A driver sees only part of that charge by its own 50% point, so in a path of lightly loaded stages each stage reads 11% to 17% slow in OpenSTA against ngspice (SL, falling input: INVxp33 +10.9%, INVx8 +17.7%, NAND2xp33 +19.5%), while the characterised tables themselves meet signoff's 5% against ngspice. With every pin capacitance scaled by 0.85 the same path comes within 2.8%, so the pin model, not the tables, sets the path's error. The paths of the CI sample, of four stages, lie within 6%.

## Time and speed

| Figure | Value | How it was made |
|---|---|---|
| Characterisation of the three 0.70 V libraries (51 cells) | 8 min 49 s on 8 cores (66 min of one core) | `pifan characterize --config configs/release.toml --supplies 0.70 --jobs 8` into a fresh build folder |
| `pifan prove power` of the release | 17 min 51 s on 8 cores | the run above; some arcs of XOR2xp5 and MAJx2 settle to within 1% of leakage only after hundreds of ns, and ngspice runs that whole window at the edge's step |

`pifan bench --config configs/ci.toml`, pinned to one core with `taskset -c 3` on an otherwise idle machine, timed the first arc of each cell with a rising input, 20 ps and 2.88 fF at 0.70 V, in the solver and as an ngspice batch process on the same cell, ramp, load and window, one thread each:

| Cell | pifan (ms) | ngspice (ms) | ngspice over pifan | Solver steps | Delay, pifan and ngspice (ps) |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 7.80 | 63.57 | 8.2 | 149 | 18.136, 18.144 |
| NAND2xp33_ASAP7_75t_R | 39.64 | 145.53 | 3.7 | 224 | 34.724, 34.711 |
| AOI22xp5_ASAP7_75t_R | 117.07 | 32854.20 | 280.6 | 332 | 28.037, 28.022 |
| MAJx2_ASAP7_75t_R | 344.17 | 49732.00 | 144.5 | 344 | 30.931, 30.925 |

The window is the solver's own: the run ends when the output is within 0.1% of its rail and both supplies are back within 1% of leakage, which for AOI22xp5 and MAJx2 takes hundreds of ns. ngspice runs that window with its step held to a twentieth of the ramp, so most of its time is the settling tail; these ratios are of the whole runs and are benchmarks, not tests.
