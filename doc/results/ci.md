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
