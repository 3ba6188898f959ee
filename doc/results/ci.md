# CI timing

`.ci/run` was timed on a clean clone of main with an empty `HOME`, pinned to two cores with `taskset -c 0,1`. It installs nothing when every package is present, builds with a cold compiler cache, sweeps the six device tables, runs `make test` and then `signoff run signoff/pifan_ci.toml` with its two planted faults, and prints `signoff/pending`.

| Run | Cores | Time | Last line of signoff |
|---|---|---|---|
| clone of commit afef3d1, `taskset -c 0,1 bash .ci/run`, while one grid and three short ngspice runs used two other cores (`time` gave 26 min 25 s) | 2 | 1585 s | SIGNOFF PASS pifan_ci: 6 passed; not applicable: lock, spec, goals |
| clone of commit 6c32c68, `taskset -c 0,1 bash .ci/run`, while grids of the 0.80 V and 0.60 V release were refined on the other six cores (`time` gave 29 min 37 s) | 2 | 1776 s | SIGNOFF PASS pifan_ci: 6 passed; not applicable: lock, spec, goals |
| clone of commit d09fa08, `taskset -c 0,1 bash .ci/run` on an otherwise idle machine (1993 s is the script's own figure; `time` gave 33 min 13 s) | 2 | 1993 s | SIGNOFF PASS pifan_ci: 6 passed; not applicable: lock, spec, goals |
| clone of commit 540f6a6, `taskset -c 0,1 bash .ci/run`, while the release was characterised on the other six cores | 2 | 2318 s | SIGNOFF PASS pifan_ci: 6 passed; not applicable: lock, spec, goals |
| clone of commit "Table grid test follows the vbs range", `taskset -c 0,1 bash .ci/run` | 2 | 790 s | SIGNOFF PASS pifan_ci: 6 passed; not applicable: lock, spec, goals |

The CI sample of commits afef3d1, 6c32c68, d09fa08 and 540f6a6 is nine cells in three libraries (INVx1, INVx2, INVx5, INVx8 and NAND2xp33 in R, INVx1 and NAND2xp33 in L, INVx1 and AOI22xp5 in SL), and `make test` also fits the chain model over 390 one-stage sweeps, sizes the chain and proves 75 chains in ngspice. The oldest row is kept for comparison: it had INVx1_R alone and no chain model.

## Steps with the ss and ff corners

`.ci/run` now prints the time of each step, in the order of the CI budget of the plan. The run below was made in a work tree on a machine whose other five cores ran a release characterisation, with `JOBS=3 bash .ci/run` and no `taskset`. The build folder was empty but for the device tables, which are shared, so the compiler cache was cold and the sweep step found every table up to date and swept none. The CI sample is that of the rows above at tt, and INVx1, NAND2xp33 and INVx4 of R at ss and at ff.

| Step | Budget on 2 cores (min) | This run on 3 cores (s) |
|---|---|---|
| Install and build | 8 | 288 |
| Device sweeps | 9 | 4, no table swept |
| Unit tests | 1 | 52 |
| Characterisation | 8 | 72 |
| Logical effort | 3 | 46 |
| First-order model, chain model and sizer | 8 | 637 |
| Prove devices, power and paths | 3 | 271 |
| Readers, pending list and signoff | 5 | 91 |
| Total | 45 | 1461 |

The first-order step exceeds its budget line on three cores with tt alone, before the corner models join it. Within the prove step, `pifan prove power` took about 60 s at ff against 8 s at ss, most of it one ngspice run of NAND2xp33_R over a 253 ns window. The run ended with `SIGNOFF FAIL pifan_ci (not signed off): 3 passed; failed: rebuilt, faults; open: liberty; not applicable: lock, spec, goals`. The rebuilt check failed on the tt sample, which predates the written pin capacitance, and the faults check failed because the build of the drain-current fault stops in the pin capacitance search of INVx1_SL (T_true is not bracketed). The open items are the cells of the CI sample that a corner does not characterise. A run on a clean clone on two cores, with the sweeps, has not been made.
