# Pifan

Pifan characterises ASAP7 standard cells from the kit's own BSIM-CMG devices. It sweeps each device flavour once in ngspice into look-up tables of terminal currents and charges, runs the kit's extracted cell netlists on those tables with its own transient solver, and writes NLDM Liberty that OpenSTA and Yosys read. Every table in a library names the run that made it, and the device tables, the solver and the written figures are each compared with ngspice on the kit netlist.

## Quick start

You need the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `ngspice`, `sta` (OpenSTA), `yosys` and `signoff` on `PATH`. The Debian packages that Pifan builds with are installed by the first step of both commands below (as root), so these two commands are all the set-up a fresh machine needs.

| Command | What it does |
|---|---|
| `make` | The main job: builds `pifan`, sweeps the device tables, checks the cell names and functions, characterises the CI sample of `configs/ci.toml`, and writes the Liberty to `build/liberty/` and its report to `build/reports/`. |
| `make test` | Every test: unit tests, the shell tests of the readers' pin capacitance check and of the release script, kit and table tests, the characterisation, `pifan prove devices`, `pifan prove power`, the first-order model, the chain model, the sizer and the logical effort with their proofs, the OpenSTA and Yosys readers, and the check of `signoff/pending`. |

The sign-off of a build is a separate tool that the project needs, `signoff`. You run it on what `make` has built:

    signoff run signoff/pifan_ci.toml

Its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed is on the pending list, and `SIGNOFF FAIL` means that something failed that is not. CI (`.ci/run`) runs `make test`, then this command, and prints `signoff/pending`.

## Outputs

| Path | Contents |
|---|---|
| `build/tables/tt_25c_nmos_rvt.tbl` | Device table of one fin, with its provenance record beside it (`.prov.json`) |
| `build/liberty/pifan_tt_0p70v_25c_R.lib` | Liberty of one flavour and supply, with its provenance record |
| `build/reports/pifan_tt_0p70v_25c_R.md` | Cells, arcs, grids, transients and the midpoint check of that library |
| `build/reports/pifan_tt_0p70v_25c_R/CELL.json` | Every table of a cell, kept or left out |
| `build/reports/misses.txt` | Cells left out of a library, in the pending list's form |
| `build/reports/prove_devices/` | `pifan prove devices`: device tables against ngspice DC |
| `build/reports/prove_power/` | `pifan prove power`: energy, pin capacitance and leakage against ngspice |
| `build/reports/sta/` | OpenSTA and Yosys logs, the mapped test design, and the netlist and log of each library's pin capacitance check |
| `build/fit/first_order.json` | tp0, gamma, Kd, Von and alpha_d of each flavour, with every training run's deck and its SHA-256 |
| `build/fit/chain_model.json` | The chain model of each flavour, with every stage of its sweep |
| `build/fit/logical_effort.json` | g and p of every cell, pin and edge, with every side state's delays |
| `build/reports/prove_solver/`, `prove_fit/`, `prove_chain/`, `prove_effort/` | The solver, the fits, the chain model and the efforts against ngspice at held-out points |
| `build/sizer/designs.json` | The sized chains of each flavour and mode |
| `build/reports/prove_snapped/` | `pifan prove snapped`: the sized design on kit cells, OpenSTA against ngspice |
| `build/reports/histograms/` | `pifan report histograms`: error histograms of a signoff run and the prove steps, as text (`errors.md`) and PNG |
| `build/reports/first_order_model.md`, `chain_sizer.md`, `logical_effort.md` | Generated reports, committed under `doc/results/` |

`doc/samples/` holds a small committed sample of a generated library, and `doc/results/` the figures of the last runs with the commands that made them: the first-order and chain model (`first_order_model.md`), the chain sizer and the worked example (`chain_sizer.md`), the logical effort (`logical_effort.md`), the release libraries with their sign-off (`release.md`) and its error histograms (`histograms/`), and the time of CI (`ci.md`).

## The flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| Check names | `pifan check-names` | cell list, kit netlists, kit Liberty | an error naming each missing cell and the files searched |
| Sweep | `pifan sweep` | model card, `bsimcmg.osdi`, `decks/device_sweep.sp` | `build/tables/` |
| Check functions | `pifan check-functions` | device tables, kit netlist, kit Liberty | each cell's DC truth table, or an error naming the cell and input state |
| Characterise | `pifan characterize` | tables, kit netlist, kit Liberty, `configs/grids/` | `build/liberty/`, `build/reports/` |
| Refine grids | `pifan grids` (`make grids`) | tables, kit Liberty grid | `configs/grids/`, committed |
| Prove | `pifan prove devices`, `pifan prove power` | tables, Liberty, ngspice | `build/reports/` |
| First-order and chain model, sizer | `pifan fit`, `pifan size`, `pifan prove solver`, `pifan prove fit`, `pifan prove chain`, `pifan prove snapped`, `pifan report first-order`, `pifan report sizer` (`make first-order`) | tables, Liberty, `configs/first_order.toml`, `configs/chains.toml`, `configs/sizer.toml`, `decks/fanout.sp`, `decks/chain.sp`, `decks/path.sp` | `build/fit/`, `build/sizer/`, `build/reports/` |
| Logical effort | `pifan effort`, `pifan prove effort`, `pifan report effort` (`make effort`) | tables, `configs/logical_effort.toml`, `decks/cell_edge.sp` | `build/fit/`, `build/reports/` |
| Read | `sta/check_readers.sh` (`make sta`) | Liberty | OpenSTA and Yosys logs |
| Sign off | `signoff run signoff/pifan_ci.toml` | Liberty, kit netlist | `build/signoff/pifan_ci/report.json` and the verdict |

Every `pifan` command takes `--config` (default `configs/ci.toml`), `--build` (default `build`) and `--jobs` (default: the number of cores). A configuration names the kit, the corner, the flavours, the supplies and the base cell names:

    kit = "asap7"
    corner = "tt"
    flavours = ["R"]
    supplies = [0.70]
    cells = ["INVx1"]

`configs/ci.toml` is the sample that CI characterises and signs off, and `configs/release.toml` is the whole first release. `signoff/pifan_ci.toml` and `signoff/pifan.toml` list exactly their cells and libraries, which a unit test keeps equal.

## Device tables

Each table holds one fin at L = 20 nm over vgs and vds from -1.15 V to 1.25 V in 10 mV steps and vbs from -1.15 V to 0.40 V in 50 mV steps, with the four terminal currents and the four terminal charges. A p device is stored with its voltages, currents and charges negated. Interpolation is separable Catmull-Rom in all three axes, with partial derivatives.

The sweep runs each device with 1000 fins and divides by 1000. A single fin reads its drain and source currents through a 1 mohm internal resistor, so ngspice resolves them only to about 1.1e-13 A; with 1000 fins the step is far below 1e-15 A a fin. The same resistor's drop lowers the on-current of a fin by 1.2e-4 of itself, which `test_device` measures.

Every deck sets `.temp`, and a run whose ngspice log reports another analysis temperature fails, because ngspice's default is 27 C. In the reference decks that ngspice runs for the proofs, each resistor below 0.1 ohm is written as a 0 V source, which gives it a current of its own in ngspice as in the solver.

`pifan prove devices` compares every table with ngspice DC of its own device at 200 off-grid biases drawn with a fixed seed and at the stacked bias of NOR3xp33 M0 and NAND2xp33 M3 (all three voltages at minus the kit supply). A current must lie within 0.5% of the on-current where it exceeds 1% of the on-current, and within 5% of itself below that, but never within less than 1e-14 A, which is the reference's own resolution (ngspice's abstol of 1e-12 A over the 100 fins of each reference instance). A charge must lie within 0.5% of the on-state gate charge.

## Solver and measurements

The solver writes the flattened netlist in charge-oriented modified nodal form and integrates it by variable-step BDF2, with backward Euler for the first two steps after each corner of an input waveform. Newton judges each node residual against the largest current into that node (1e-4 of it plus 1 pA) and each update against the node voltage (1e-4 of it plus 1 uV), as SPICE does. A resistor below 0.1 ohm gets a current unknown of its own, because as a conductance its current could move only in steps of about 11 pA at 0.7 V. The Jacobian is factorised by KLU of SuiteSparse, because KLU orders a circuit's matrix once and refactorises it with the kept pivots at every Newton iteration, where a general sparse LU redoes that symbolic work each time. Limits are counts: 200,000 accepted steps, 40 Newton iterations a step and 20 step cuts a point.

| Figure | Measurement |
|---|---|
| Delay | kit Liberty input and output thresholds (50%) |
| Transition | kit Liberty slew thresholds (10% and 90%) |
| Energy (`rise_power`, `fall_power`) | VDD's delivered charge times VDD, less leakage, less C_L VDD (v_end - v_start) on an edge that charges the load |
| Pin capacitance (`rise_capacitance`, `fall_capacitance`) | charge delivered by the input source up to the input's own delay threshold, over that share of the swing, at the cell's FO4 point, and the largest side state of each pin |
| Pin capacitance (`capacitance`) | the larger of the two edges |
| Leakage | VDD times its current at each input state, and the mean |

The supply charge is integrated by the integrator's own rule, so it balances the charge that the discrete circuit stores. A transient runs until the output lies within 0.1% of its rail and both supply currents are back within 1% of leakage.

A pin's capacitance is the one that its driver sees. The Miller charge of an input's gate-drain capacitance arrives mostly as the output moves, after the input has crossed its delay threshold, so the full charge over swing would make OpenSTA time a lightly loaded stage slow. The charge that the input source has delivered is read at the interpolated crossing of the input's threshold t (input_threshold_pct_rise or _fall of the kit Liberty, 50%) and divided by t VDD on a rising input and (1 - t) VDD on a falling one. That is the capacitance that gives an ideal driver the same charge at the same threshold, and on an ideal capacitor it is exactly C. On INVx1_R at 0.70 V it is 0.456 fF for a rising input against 0.615 fF of full charge over swing (run characterize-20261220T210547Z-9b1daf17).

The value is taken at the cell's FO4 point. The input slew is that of INVx1 of the same flavour at FO4 at the library's supply, and the load is four times the pin's own full charge over swing in the same run. INVx1's FO4 slews are a fixed point in which each input edge drives four times INVx1's own full charge over swing, a rising input takes INVx1's rising output slew and a falling input its falling one. The slews and loads start from 20 ps and no load and are iterated together, and each pin's load starts from no load, until every figure moves by 1% or less. A point that has not settled after 20 rounds stops the run. INVx1's point is computed for every flavour and supply, whether or not INVx1 is among the cells of the run.

## First-order model

The reference inverter (INVx1 of each flavour) runs in a uniform chain, `decks/fanout.sp`: two shaping stages each drive f inputs, one of them the next stage, and the inverter under test drives f copies, each with a load of its own. tp, the mean of tpHL and tpLH, is fitted to the sizing document's tp = tp0 (1 + f/gamma) over f = 1, 2, 3, 4, 6 and 8 at 0.70 V by linear least squares, and FO4 from 0.45 V to 0.90 V in 50 mV steps to tp = Kd Vdd / (Vdd - Von)^alpha_d by Levenberg-Marquardt. The document's model holds for chains whose every stage has the same fanout. Gamma is an effective figure, because the driver's slope grows with f and is counted in it, so it is reported beside C_out / C_in (charge over swing) and not held to it. tp0 must lie within 15% of INVx1 alone, driven by a 1 ps ramp and driving nothing, and a miss must stand in the pending list.

A stage inside a chain also depends on its driver's fanout, so the sizer uses the chain model:

    d = a + b f + c p + e sqrt(p f)

where f is the stage's own fanout and p its driver's. It is fitted to the relative errors of one-stage chains of `decks/chain.sp` at 0.70 V (p and f of 1, 2, 5, 10, 16 and 24, load fanouts of 1 and 8) and again at 0.45, 0.55 and 0.90 V (load fanout 1), on the pairs whose ratio is at most 5 either way. Between those supplies the delay follows the FO4 law's ratio t(V) / t(0.70 V), with each coefficient over that ratio interpolated linearly, because the slope term grows faster than the FO4 law as the supply falls. The model refuses a fanout outside 1 to 24, a stage whose fanout is more than 5 times its driver's or less than a fifth of it, and a supply outside 0.45 V to 0.90 V. A stage of size x in a chain deck is x parallel copies of INVx1 (nfin and every capacitor times x, every resistor over x), and ngspice takes a non-integer nfin.

| Command | Compares | Bound |
|---|---|---|
| `pifan prove solver` | the solver against ngspice on the same decks at f = 5, 7 and 10, at FO4 at 0.45, 0.475, 0.625, 0.775 and 0.875 V, at one unseen stage of the chain deck, and at one unseen point of each logical-effort cell | 5% or 2 ps, and the solver's share of the budget, 3% or 1.2 ps |
| `pifan prove fit` | each fit of the document's model at the same held-out points against ngspice | 5% or 2 ps; a fit that misses is left out and listed |
| `pifan prove chain` | the chain model against ngspice on the chains of `configs/chains.toml` in every flavour and on every design of the sizer in its own flavour, with the document's model beside it; a sized design's supply energy against the model's E | 10%, the bound of a timed path, and 10% on energy; a miss fails |

## Chain sizer

`pifan size` sizes the chain of `configs/sizer.toml` (the sizing document's shape: five stages, branching 5 after stage 2 and 3 after stage 4, stage 1 driven by INVx1 at fanout 4, a load of 128 INVx1 inputs) with the chain model of each flavour. It minimises the chain's delay subject to E <= (1 - r) E_ref with r = 0.3, where

    E = V^2 ((1 + c) sum x_i + sum (b_i - 1) x_(i+1) + C_L)

counts the self-load with the measured C_out / C_in (c) and the inputs of the off-path branch gates, and E_ref is the energy of the least-delay design at 0.70 V. It sizes the stages alone, the supply alone and both, by NLopt's SLSQP with analytic gradients and sizes in logs, and keeps every stage inside the chain model's fanout range and neighbour ratio and the supply inside 0.45 V to 0.90 V. An energy limit that no design inside those ranges meets is reported as such, with no sizes. Every design joins `pifan prove chain`.

`pifan prove snapped` snaps the sizes-alone design of the R flavour to the kit inverters of the `family` list (a cell's size is its input capacitance over INVx1's, by charge over swing on the solver, and a stage above INVx13 is split into parallel cells), with INVx1 as its driver and three more INVx1 on the driver's output, the off-path branches as side loads and 128 INVx1 inputs as an ideal capacitor, and times it by OpenSTA on the written Liberty (`sta/time_path.tcl`) against ngspice on the kit netlists (bound 10%). The cells it uses must be in the CI sample.

`pifan report sizer` writes `build/reports/chain_sizer.md`: the design project's worked example recomputed from its own equations, with every printed figure, whether it reproduces and the cause where it does not, the same problem solved by the sizer with the document's formula and with the branch inputs counted, and the ASAP7 designs with their simulated delays and energies. It is committed as `doc/results/chain_sizer.md`.

## Logical effort

Every cell of `configs/logical_effort.toml` is fitted to d = tau (g h + p) for every input pin and output edge, and for the mean of the edges. The load is an ideal capacitor of h times the pin's input capacitance, which is charge over swing at the FO4 slew with four reference inputs as load, and the input ramp has the FO4 slew of INVx1. Tau and the inverter's parasitic delay come from INVx1 in the same set-up. Each pin and edge takes the slowest of its side states, and every side state's delays are kept. `pifan prove effort` compares each fit with ngspice at h = 3, 5 and 10 (bound 5% or 2 ps), and compares g of the first pin of the first cell with g fitted to ngspice's own delays at the training efforts (bound 5%). `pifan prove solver` also runs one unseen point of each cell (30 ps, 3 fF) as the same deck on the solver and in ngspice.

## Libraries

Each library holds one flavour at one supply, for example `build/liberty/pifan_tt_0p70v_25c_R.lib`. Every input pin to output, both edges and every side state that sensitises the arc is simulated, and each side state gets a timing group and an internal_power group of its own whose `when` names every other input. A `when` therefore allows exactly one state, so the group's tables are those of the slowest state it allows, which is what `signoff` asks of a delay. Senses follow from the function, so XOR2xp5 has a positive and a negative unate group for each input. BUFx8 and MAJx2 are characterised as whole cells. rise_power and fall_power are written for every group, `rise_capacitance`, `fall_capacitance` and `capacitance` for every input, and leakage for every input state with its mean. No `rise_capacitance_range` or `fall_capacitance_range` is written, because OpenSTA times a max path with the upper end of a range. The cell's report (`build/reports/LIBRARY/CELL.json`) gives for each pin and edge the written value, the FO4 slew and load it was taken at, the full charge over swing there, every side state, and the smallest and largest values of both figures over the grid. The library's provenance record and its `.md` report give INVx1's FO4 slews and loads at that supply, and the `.md` report has a table of every pin.

`pifan prove power` runs ngspice on the kit netlist at the kit grid's third slew and second load for energy and leakage, and at every cell's FO4 points from its report for pin capacitance, over the solver's window of each edge.

| Figure | Compared with ngspice | Bound |
|---|---|---|
| `rise_power`, `fall_power` | supply energy less leakage and the energy left on a rising load | 5% or 0.001 fJ |
| `rise_capacitance`, `fall_capacitance`, `capacitance` | the same definition, `integ i(vin)` up to the ramp's threshold crossing, largest side state | 2% |
| Full charge over swing of each side state in the cell report | `integ i(vin)` over the window | 2% |
| INVx1's FO4 slews in the library's record | the output slew of INVx1 at that slew and load | 2% of the claimed slew |
| INVx1's FO4 loads in the library's record | four times ngspice's full charge over swing of the same run | 2% |
| Leakage | VDD times its current at each input state | 5% |

`make release` builds the libraries of `configs/release.toml` at every supply it lists (0.50, 0.60, 0.70 and 0.80 V, three flavours each, or one supply with `SUPPLIES=0.70`), and its steps are in `scripts/release.sh`. It characterises every library, runs `pifan prove devices`, `pifan prove power` and `pifan prove paths`, has OpenSTA and Yosys read every library and map a small design with ABC, and signs off with `signoff run signoff/pifan.toml`. A library that is dropped from its corner's `lib` list is still characterised, proved, timed and read on every run. Signoff reads only the libraries of the `lib` lists, so a dropped library is judged by its row in `signoff/pending`. Then `pifan check-pending --rewrite` gives each row whose key is in `build/reports/misses.txt` or `build/reports/path_misses.txt` the reason from this run, and keeps every other line of `signoff/pending` as it is. You commit the rewritten list with the run's results. Last, `pifan report histograms` writes the error histograms to `build/reports/histograms/` (text tables in `errors.md` and PNG files drawn by gnuplot).

A step that fails does not stop the steps after it, but `make release` exits non-zero at the end, so a release fails while a timed path misses, even when its library is dropped and listed. A failed characterisation is the exception and ends the run at once, because every later step reads its libraries.

Only the 0.70 V libraries have kit tables to compare against; the report says so for the other supplies, whose signoff corners carry `unlike_kit`. The histograms of the last release run are committed in `doc/results/histograms/`.

## Readers

`make sta` runs `sta/check_readers.sh`, which has OpenSTA and Yosys read every library in `build/liberty/` with no warning and map a small design. It also checks that OpenSTA reads each input pin's capacitance as written. `sta/check_pin_capacitance.tcl` writes a netlist in which a port of its own drives each input pin of each cell, and runs `report_net` on every one of those nets. OpenSTA prints the net's pin capacitance as one figure when its least and greatest values are equal and as `LOW-HIGH` when they differ (`0.332394-0.332627`). LOW is the smaller of the rise and fall figures and HIGH the larger. A `rise_capacitance_range` or `fall_capacitance_range` takes the place of its edge's figure, and `capacitance` is not used when both edges are given. Both reported figures must equal the least and the greatest of the values written in `capacitance`, `rise_capacitance` and `fall_capacitance` of that pin, to six significant digits, which is what OpenSTA's 32-bit float holds. A written range or a second value therefore fails the check, and so does a net that is not found, a report line that does not parse or a missing figure.

## Grids

The grid of each cell starts from the kit Liberty table of the same cell. `make grids` fills three points into each interval, and adds a point to any interval where bilinear interpolation misses the solver by more than 1.5% or 0.5 ps. Then it simulates the centre of every interval of that grid, as characterisation will, and splits each slew and load interval whose centre misses, for up to three rounds. The result goes to `configs/grids/CORNER_SUPPLY/CELL.toml` with a note naming its generator and run. CI characterises on the committed grids and simulates the centre of every grid cell in every delay and transition table. A cell whose table misses there by more than 1.5% or 0.5 ps is left out of the library and written to `build/reports/misses.txt`.

## Pending list

`signoff/pending` holds a row for every cell, library or fit that is left out with its error, and for every part of the plan that is not built yet, each with its reason. A row is a key, two spaces and the reason. A key such as `pifan_ci:liberty:CELL/tt/present` is signoff's. It starts with the flow configuration's `signoff` key, which names the signoff configuration, and a supply other than the kit's is a corner of its own (`tt_0p80v`). A library whose timed path misses is dropped from its corner's `lib` list in `signoff/pifan.toml`, and its cells are listed as `pifan:liberty:*_ASAP7_75t_FLAVOUR/CORNER/present` with the path's error. A key that starts with `plan:` is the project's own and names work not yet built.

A gate is never pending. `pifan check-pending` fails on a row whose key names a prove step (the check `prove` or the word `prove` in the item), the kit median (the check `reference` or the word `median`) or a timed path (the word `path` or `paths`), and gives the row's line. Words are compared whole, so an item such as `improved_grid` or `datapaths` is allowed. A gate that misses leaves out the part it judges, and that part's row carries the gate's figure. `pifan check-pending` also fails when a miss of this run has no row, and `make test` runs it on the misses of the CI sample. No release is cut while the list holds a row.

## Tests

`make test` runs the Catch2 suites in three passes: `[kit]`-free unit tests first, then the tests that read the kit or the swept tables, then the flow. Test inputs that the project writes are in `tests/cases/`, among them two small device tables made by `pifan sweep --coarse --tables tests/cases/device`. Files taken from elsewhere, such as the excerpts of a signoff run that the histogram tests read, are in `tests/fixtures/`. The shell tests in `tests/scripts/` run after the unit tests. `test_pin_capacitance.sh` runs the readers' pin capacitance check on `tests/cases/sta/pin_capacitance.lib`, which must pass, and on `pin_capacitance_range.lib` and other faulty copies, which must fail. `test_release.sh` runs `scripts/release.sh` on a temporary copy of `tests/cases/release/pending`, with `tests/cases/release/stand_in.sh` in place of pifan's runs, the readers and signoff (the script takes them from `PIFAN`, `READERS` and `SIGNOFF`). The planted faults in `tests/faults/` are applied by `signoff` to a copy of the project: `drain_current_x1000.patch` must be caught by the arcs check, and `swap_n_p_tables.patch` by `pifan prove devices`.

## Comparing libraries

`pifan compare-libraries BEFORE AFTER` compares every cell_rise, cell_fall, rise_transition, fall_transition, rise_power and fall_power table of two sets of libraries point by point, where each side is a Liberty file or a folder of them. It prints the run that wrote each library and the largest change of each kind of table, and it fails when any point has moved by more than `--limit` percent (0.1 by default). A delay or transition is judged against its own value and an energy against the largest magnitude of its table, because an energy near zero can change sign. A library, cell, group or table on one side only, an index that differs, a value that is not a finite number or a file that does not parse also fails the comparison. You copy `build/liberty` aside before a change to the solver and compare it with the libraries that the changed solver writes.

## Benchmark

`make bench` times the first arc of INVx1, NAND2xp33, AOI22xp5 and MAJx2 (input rising, 20 ps, 2.88 fF, 0.70 V) in the solver and as an ngspice batch process on the same cell, ramp and load, one thread each. Both run the same window, which ends once the output is within 0.1% of its rail, so the delay and transition are complete. Each uses the step control of the proofs: the solver its own defaults, and ngspice reltol 1e-5 with its step held to a twentieth of the ramp or of the output transition, whichever is shorter. It then times every point of both delay tables of INVx1's first arc on its committed grid the same way, which is the comparison a library user makes. It names its run and prints the ratio of the two times from that run, for each cell and for the whole table. It is a benchmark, not a test.
