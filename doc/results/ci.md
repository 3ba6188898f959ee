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

## Steps with the corner models

`make effort` and `make first-order` now fit and prove the models at ss and ff as well, in the R flavour of `configs/ci_ss.toml` and `configs/ci_ff.toml`. The run below was made on a clean clone of branch cmodels at commit 6de37ee, with `JOBS=2 bash .ci/run` and no `taskset`, while other work kept the machine's load average near 8 on its eight cores. Its build folder held only a link to the shared device tables, so the compiler cache was cold and the sweep step swept none.

| Step | Budget on 2 cores (min) | This run on 2 cores (s) |
|---|---|---|
| Install and build | 8 | 596 |
| Device sweeps | 9 | 3, no table swept |
| Unit tests | 1 | 69 |
| Characterisation | 8 | 116 |
| Logical effort | 3 | 104 |
| First-order model, chain model and sizer | 8 | 1258 |
| Prove devices, power and paths | 3 | 331 |
| Readers, pending list and signoff | 5 | 75 |
| Total | 45 | 2552 |

Every step of `make test` passed, and `pifan check-pending` found each miss of the run listed. The run ended with `SIGNOFF FAIL pifan_ci (not signed off): 3 passed; failed: rebuilt, faults; open: liberty; not applicable: lock, spec, goals`, the same verdict as the run above it, for the same two causes.

The corner models' own share was timed command by command in a work tree on the same machine, with `--jobs 2`. The first-order step gains about 430 s and the logical-effort step about 50 s, so the first-order step stays well over its line, as it was at tt alone.

| Command | ss, R (s) | ff, R (s) |
|---|---|---|
| `pifan fit` (first-order fits and chain sweep, solver only) | 15 | 19 |
| `pifan prove solver` | 48 | 84 |
| `pifan prove fit` | 30 | 87 |
| `pifan prove chain` (the chains of `configs/chains.toml` and the four tt designs) | 71 | 72 |
| `pifan effort` | 7 | 7 |
| `pifan prove effort` | 11 | 23 |

No part of the corner sample was cut. The training runs are the solver's and take seconds, and what takes the time is ngspice on the held-out points and on the chains of `configs/chains.toml`, none of which may be dropped. At ff one deck dominates, FO4 at f = 10, which ngspice takes 67 s to 77 s to run (against 12 s at ss) because it holds its step near 0.07 ps through the first 10 ps. `pifan prove solver` and `pifan prove fit` each run that deck and the six other held-out decks of INVx1 in ngspice, so taking the second step's ngspice delays from the first would save about 80 s at ff and 30 s at ss with every check kept. That change has not been made.

## Clean clone with the corners, their models and multiple-input switching

The run below is `.ci/run` on a clean clone of main at commit d0000cf, with an empty `HOME`, pinned to two cores by `taskset -c 0,1`, while the release ran on the other six cores. It swept the ten device tables of the CI sample (six at tt, and nmos_rvt and pmos_rvt at ss and ff) with a cold compiler cache.

| Step | Budget on 2 cores (min) | This run on 2 cores (s) |
|---|---|---|
| Install and build | 8 | 577 |
| Device sweeps | 9 | 494 |
| Unit tests | 1 | 61 |
| Characterisation | 8 | 107 |
| Logical effort and multiple-input switching | 3 | 98 |
| First-order model, chain model and sizer | 8 | 1234 |
| Prove devices, power and paths | 3 | 382 |
| Readers, pending list and signoff | 5 | 1425 |
| Total | 45 | 4378 |

Every step passed, and both sign-offs ended in `SIGNOFF PASS` (`pifan_ci`: 6 passed, `pifan_ci_corners`: 5 passed). The run took 73 minutes, past both the plan's 45 and the limit of 60. Three steps carry the excess. The first-order step holds the corner models of R at ss and ff and the chain into 1024 inputs. The sign-off step took 1425 s because both planted-fault builds in signoff's copies of the project compiled every source at one job with no compiler cache hit, although the copies held the run's cache. The cause of those misses was not found. In the sign-off of commit 085fae3 in a work tree, the fault builds took 58 s, and the CI run of an earlier commit on record took 69 s for them.

A second clean clone, of commit 4d928af, ran `.ci/run` with an empty `HOME` on all eight cores of the machine after the release had ended, to check the commits after d0000cf. Every step passed and both sign-offs ended in `SIGNOFF PASS`, in 3011 s. The planted-fault builds took 1379 s of it, again with no compiler cache hit. This is not a two-core figure.

## Clean clone with the balanced pin capacitance

Two clean clones ran `.ci/run` with an empty `HOME` on all eight cores, while a review's ngspice runs and the multiple-input switching runs of the release cells used some of them. Both passed, and `signoff run signoff/pifan_ci.toml` ended in `SIGNOFF PASS pifan_ci: 6 passed` (arcs 259 of 259, kit median 2.24% at tt). `signoff/pifan_ci_corners.toml` is no longer run, because both of its libraries miss a timed path and are left out.

| Step | Budget on 2 cores (min) | Commit b69ac35 (s) | Commit b5103b0 (s) |
|---|---|---|---|
| Install and build | 8 | 208 | 285 |
| Device sweeps | 9 | 341 | 345 |
| Unit tests | 1 | 58 | 58 |
| Characterisation | 8 | 57 | 54 |
| Logical effort and multiple-input switching | 3 | 64 | 80 |
| First-order model, chain model and sizer | 8 | 778 | 941 |
| Prove devices, power and paths | 3 | 292 | 310 |
| Readers, pending list and signoff | 5 | 1890 | 1456 |
| Total | 45 | 3688 | 3529 |

The two planted-fault builds of the sign-off took 1441 s of the second run. These are not two-core figures.

## Clean clone with light receivers on the timed paths

A clean clone of commit 570870f ran `.ci/run` with an empty `HOME` on all eight cores of an otherwise idle machine and passed in 1651 s. `pifan check-pending` found 36 rows, every miss listed and no gate row. R at tt and ss misses a timed path and is left out, so both sign-offs ended in `SIGNOFF OPEN`, with only the rows of the left-out library open. `pifan_ci` passed arcs (191 of 191, kit median 2.09% at tt), logic, reference, rebuilt and both planted faults. `pifan_ci_corners` passed arcs (44 of 44, kit median 2.35% at ff), logic, reference and rebuilt.

| Step | Budget on 2 cores (min) | Commit 570870f (s) |
|---|---|---|
| Install and build | 8 | 91 |
| Device sweeps | 9 | 193 |
| Unit tests | 1 | 36 |
| Characterisation | 8 | 23 |
| Logical effort and multiple-input switching | 3 | 30 |
| First-order model, chain model and sizer | 8 | 387 |
| Prove devices, power and paths | 3 | 198 |
| Readers, pending list and signoff | 5 | 693 |
| Total | 45 | 1651 |

The two planted-fault builds of the sign-off took 684 s. These are not two-core figures.

## Clean clone with slews taken between 5% and 95%

A clean clone of commit 4bb3cc0 ran `.ci/run` with an empty `HOME` on eight cores and passed in 3256 s. For its first 18 minutes the machine also ran `pifan prove paths` on the release cells at 0.70 V with eight workers, so the early steps' times are not those of an idle machine. `pifan check-pending` found 38 rows, every miss listed and no gate row. R and SL at tt and R at ss miss a timed path and are left out, so both sign-offs ended in `SIGNOFF OPEN`, with only the rows of the left-out libraries open. `pifan_ci` passed arcs (45 of 45, kit median 10.46% at tt, L alone), logic, reference, rebuilt and both planted faults; the drain-current fault build wrote L's INVx1, whose arcs failed. `pifan_ci_corners` passed arcs (44 of 44, kit median 8.57% at ff), logic, reference and rebuilt.

| Step | Budget on 2 cores (min) | Commit 4bb3cc0 (s) |
|---|---|---|
| Install and build | 8 | 363 |
| Device sweeps | 9 | 346 |
| Unit tests | 1 | 52 |
| Characterisation | 8 | 42 |
| Logical effort and multiple-input switching | 3 | 56 |
| First-order model, chain model and sizer | 8 | 576 |
| Prove devices, power and paths | 3 | 488 |
| Readers, pending list and signoff | 5 | 1333 |
| Total | 45 | 3256 |

The two planted-fault builds of the sign-off took 1324 s. These are not two-core figures.

## Clean clone with the kit's slew thresholds and the kit's library on the timed paths

A clean clone of commit 53af91f ran `.ci/run` with an empty `HOME` on eight otherwise idle cores and passed in 1595 s. `pifan check-thresholds` found the thresholds and derate of all five libraries equal to the kit's headers, and `pifan check-pending` found 37 rows, every miss listed and no gate row. R at tt and at ss miss the 20% bound of the kit's class on `end_nand2_b_20ps` and are left out, so both sign-offs ended in `SIGNOFF OPEN`, with only their rows open. `pifan_ci` passed arcs (191 of 191, L and SL), logic, reference (kit median 2.09% at tt against 10%), rebuilt and both planted faults, whose builds took 658 s. `pifan_ci_corners` passed arcs (44 of 44, R at ff), logic, reference (kit median 2.35% at ff) and rebuilt.

| Step | Budget on 2 cores (min) | Commit 53af91f (s) |
|---|---|---|
| Install and build | 8 | 72 |
| Device sweeps | 9 | 153 |
| Unit tests | 1 | 32 |
| Characterisation | 8 | 22 |
| Logical effort and multiple-input switching | 3 | 29 |
| First-order model, chain model and sizer | 8 | 351 |
| Prove devices, power and paths | 3 | 266 |
| Readers, pending list and signoff | 5 | 670 |
| Total | 45 | 1595 |

These are not two-core figures.
