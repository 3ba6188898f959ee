# Pifan

Pifan characterises ASAP7 standard cells from the kit's own BSIM-CMG devices. It sweeps each device flavour once in ngspice into look-up tables of terminal currents and charges, runs the kit's extracted cell netlists on those tables with its own transient solver, and writes NLDM Liberty that OpenSTA and Yosys read. Every table in a library names the run that made it, and the device tables, the solver and the written figures are each compared with ngspice on the kit netlist.

## Quick start

You need the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `ngspice`, `sta` (OpenSTA), `yosys` and `signoff` on `PATH`. The Debian packages that Pifan builds with are installed by the first step of both commands below (as root), so these two commands are all the set-up a fresh machine needs.

| Command | What it does |
|---|---|
| `make` | The main job: builds `pifan`, sweeps the device tables, checks the cell names and functions, characterises the CI sample at every corner (`configs/ci.toml`, `configs/ci_ss.toml` and `configs/ci_ff.toml`), and writes the Liberty to `build/liberty/` and its report to `build/reports/`. |
| `make test` | Every test: unit tests, the shell tests of the readers' pin capacitance check and of the release script, kit and table tests, the characterisation, `pifan prove devices`, `pifan prove power` and `pifan prove paths` at every corner, the first-order model, the chain model, the sizer, the logical effort and the multiple-input switching of NAND2xp33_R with their proofs, the OpenSTA and Yosys readers, and the check of `signoff/pending`. |

The sign-off of a build is a separate tool that the project needs, `signoff`. You run it on what `make` has built (`make signoff`):

    signoff run signoff/pifan_ci.toml

Its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed is on the pending list, and `SIGNOFF FAIL` means that something failed that is not. The ss and ff sample has a configuration of its own, `signoff/pifan_ci_corners.toml`, which `make signoff` runs after it. A library whose timed path misses is left out of its configuration and listed in `signoff/pending` (R at tt and at ss in the CI sample), so both configurations end `SIGNOFF OPEN` while those rows stand. CI (`.ci/run`) runs the steps of `make test` one at a time and then both commands, prints `signoff/pending`, and ends with one line a step that gives its time, so that each step can be held to its line of the CI budget. It passes `make -o` the steps that have already run, so that no step runs twice.

## Outputs

| Path | Contents |
|---|---|
| `build/tables/tt_25c_nmos_rvt.tbl` | Device table of one fin, with its provenance record beside it (`.prov.json`) |
| `build/liberty/pifan_tt_0p70v_25c_R.lib` | Liberty of one flavour and supply, with its provenance record |
| `build/reports/pifan_tt_0p70v_25c_R.md` | Cells, arcs, grids, transients and the midpoint check of that library |
| `build/reports/pifan_tt_0p70v_25c_R/CELL.json` | Every table of a cell, kept or left out |
| `build/reports/misses.tt.txt` | Cells left out of a library of the tt corner, in the pending list's form |
| `build/reports/prove_devices/` | `pifan prove devices`: device tables against ngspice DC (`devices.tt.txt`, `devices.tt.json`) |
| `build/reports/prove_power/` | `pifan prove power`: energy, pin capacitance and leakage against ngspice (`power.tt.txt`, `power.tt.json`) |
| `build/reports/prove_paths/` | `pifan prove paths`: every path, input edge and stage, OpenSTA on the written and on the kit's Liberty against ngspice (`paths.tt.txt`, `paths.tt.json`), committed for the CI sample under `doc/results/paths/` |
| `build/reports/path_misses.tt.txt` | Libraries whose timed gate path misses, in the pending list's form |
| `build/reports/sta/` | OpenSTA and Yosys logs, the mapped test design, and the netlist and log of each library's pin capacitance check |
| `build/fit/first_order.json` | tp0, gamma, Kd, Von and alpha_d of each flavour, with every training run's deck and its SHA-256, and the delay of INVx1 alone |
| `build/fit/chain_model.json` | The chain model of each flavour, with every stage of its sweep |
| `build/fit/logical_effort.json` | g and p of every cell, pin and edge, with every side state's delays |
| `build/liberty/pifan_tt_0p70v_25c_R.mis.json` | The multiple-input switching model of the library beside it, with its provenance record |
| `build/reports/mis/pifan_tt_0p70v_25c_R.json` | Every set, point and skew of that model's sweep, the sets left out among them |
| `build/reports/mis_misses.txt` | Sets left out of the multiple-input switching models, in the pending list's form |
| `build/reports/prove_solver/`, `prove_fit/`, `prove_chain/`, `prove_effort/`, `prove_mis/` | The solver, the fits, the chain model, the efforts and the switching model against ngspice at points that their fits do not use |
| `build/sizer/designs.json` | The sized chains of each flavour and mode |
| `build/sizer/chain_1024.json` | The same for the chain into 1024 INVx1 inputs (`configs/sizer_1024.toml`) |
| `build/reports/prove_snapped/` | `pifan prove snapped`: the sized designs on kit cells, OpenSTA against ngspice (`snapped.txt` for the document's chain, `snapped_chain_1024.txt` for the chain into 1024 inputs) |
| `build/reports/histograms/` | `pifan report histograms`: error histograms of a signoff run and the prove steps (devices, power and paths at each corner of the run), as text (`errors.md`) and PNG |
| `build/reports/first_order_model.md`, `chain_sizer.md`, `logical_effort.md`, `multiple_input_switching.md` | Generated reports, committed under `doc/results/` |

A step that runs once a flow configuration names its reports by the configuration's corner, so the runs at tt, ss and ff keep their own (`misses.ss.txt`, `prove_paths/paths.ff.json`). The model steps keep the names above at tt and add the corner past it (`build/fit/first_order.ss.json`, `prove_chain/chain.ff.json`, `fit_misses.ss.txt`).

`doc/samples/` holds the committed samples of the CI sample's R library at each corner. The tt and ss samples are left out of signoff, because they miss a timed path (see Pending list), and signoff judges the library of the ff sample. `doc/results/` holds the figures of the last runs with the commands that made them: the first-order and chain model (`first_order_model.md`), the chain sizer and the worked example (`chain_sizer.md`), the logical effort (`logical_effort.md`), the release libraries with their sign-off (`release.md`) and its error histograms (`histograms/`), and the time of CI (`ci.md`).

## The flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| Check names | `pifan check-names` | cell list, kit netlists, kit Liberty | an error naming each missing cell and the files searched |
| Sweep | `pifan sweep` | model card, `bsimcmg.osdi`, `decks/device_sweep.sp` | `build/tables/` |
| Check functions | `pifan check-functions` | device tables, kit netlist, kit Liberty | each cell's DC truth table, or an error naming the cell and input state |
| Characterise | `pifan characterize` | tables, kit netlist, kit Liberty, `configs/grids/` | `build/liberty/`, `build/reports/` |
| Refine grids | `pifan grids` (`make grids`) | tables, kit Liberty grid | `configs/grids/`, committed |
| Prove | `pifan prove devices`, `pifan prove power`, `pifan prove paths` | tables, Liberty, ngspice, `sta/time_path.tcl`, `decks/path.sp` | `build/reports/` |
| First-order and chain model, sizer | `pifan fit`, `pifan size`, `pifan prove solver`, `pifan prove fit`, `pifan prove chain`, `pifan prove snapped`, `pifan report first-order`, `pifan report sizer` (`make first-order`) | tables, Liberty, `configs/first_order.toml`, `configs/chains.toml`, `configs/sizer.toml`, `configs/sizer_1024.toml`, `decks/fanout.sp`, `decks/chain.sp`, `decks/path.sp` | `build/fit/`, `build/sizer/`, `build/reports/` |
| Logical effort | `pifan effort`, `pifan prove effort`, `pifan report effort` (`make effort`) | tables, `configs/logical_effort.toml`, `decks/cell_edge.sp` | `build/fit/`, `build/reports/` |
| Multiple-input switching | `pifan mis`, `pifan prove mis`, `pifan report mis` (`make mis`) | tables, Liberty, `configs/mis.toml`, `configs/grids/`, `decks/mis.sp` | `build/liberty/*.mis.json`, `build/reports/` |
| Read | `sta/check_readers.sh` (`make sta`) | Liberty | OpenSTA and Yosys logs |
| Sign off | `signoff run signoff/pifan_ci.toml` and `signoff run signoff/pifan_ci_corners.toml` (`make signoff`) | Liberty, kit netlist | `build/signoff/pifan_ci/report.json`, `build/signoff/pifan_ci_corners/report.json` and the verdicts |

Every `pifan` command takes `--config` (default `configs/ci.toml`), `--build` (default `build`) and `--jobs` (default: the number of cores). A configuration names the kit, the corner, the flavours, the supplies and the base cell names:

    kit = "asap7"
    corner = "tt"
    flavours = ["R"]
    supplies = [0.70]
    cells = ["INVx1"]

A configuration holds one corner. `configs/ci.toml` is the sample that CI characterises and signs off at tt, and `configs/ci_ss.toml` and `configs/ci_ff.toml` the same at ss and ff. `configs/release.toml` is the release at tt, and `configs/release_ss.toml` and `configs/release_ff.toml` at ss and ff. `signoff/pifan_ci.toml` lists exactly the cells and libraries of `configs/ci.toml`, `signoff/pifan_ci_corners.toml` those of the two other CI configurations, and `signoff/pifan.toml` those of the three release configurations, which a unit test keeps equal.

## Device tables

Each table holds one fin at L = 20 nm over vgs and vds from -1.15 V to 1.25 V in 10 mV steps and vbs from -1.15 V to 0.40 V in 50 mV steps, with the four terminal currents and the four terminal charges. A p device is stored with its voltages, currents and charges negated. Interpolation is separable Catmull-Rom in all three axes, with partial derivatives. Each corner has its own model card and temperature, so its tables are named by both (`build/tables/ss_100c_nmos_rvt.tbl`). `make` sweeps the six tables of tt and the R tables of ss and ff, the flavours of the CI sample's corner configurations, and `make release` sweeps every flavour at every corner.

The sweep runs each device with 1000 fins and divides by 1000. A single fin reads its drain and source currents through a 1 mohm internal resistor, so ngspice resolves them only to about 1.1e-13 A; with 1000 fins the step is far below 1e-15 A a fin. The same resistor's drop lowers the on-current of a fin by 1.2e-4 of itself, which `test_device` measures.

Every deck sets `.temp`, and a run whose ngspice log reports another analysis temperature fails, because ngspice's default is 27 C. In the reference decks that ngspice runs for the proofs, each resistor below 0.1 ohm is written as a 0 V source, which gives it a current of its own in ngspice as in the solver.

`pifan prove devices` compares every table with ngspice DC of its own device at 200 off-grid biases drawn with a fixed seed and at the stacked bias of NOR3xp33 M0 and NAND2xp33 M3 (all three voltages at minus the kit supply). A current must lie within 0.5% of the on-current where it exceeds 1% of the on-current, and within 5% of itself below that, but never within less than 1e-14 A, which is the reference's own resolution (ngspice's abstol of 1e-12 A over the 100 fins of each reference instance). A charge must lie within 0.5% of the on-state gate charge. Each corner's tables are proved at that corner's temperature and kit supply, in a run of their own.

## Solver and measurements

The solver writes the flattened netlist in charge-oriented modified nodal form and integrates it by variable-step BDF2, with backward Euler for the first two steps after each corner of an input waveform. Newton judges each node residual against the largest current into that node (1e-4 of it plus 1 pA) and each update against the node voltage (1e-4 of it plus 1 uV), as SPICE does. A resistor below 0.1 ohm gets a current unknown of its own, because as a conductance its current could move only in steps of about 11 pA at 0.7 V. The Jacobian is factorised by KLU of SuiteSparse, because KLU orders a circuit's matrix once and refactorises it with the kept pivots at every Newton iteration, where a general sparse LU redoes that symbolic work each time. Limits are counts: 200,000 accepted steps, 40 Newton iterations a step and 20 step cuts a point.

| Figure | Measurement |
|---|---|
| Delay | kit Liberty input and output thresholds (50%) |
| Transition | kit Liberty slew thresholds (10% and 90%, `slew_derate_from_library` 1) on the output's final edge, from the last crossing of the starting threshold before the output's delay crossing to the first crossing of the far threshold after it |
| Energy (`rise_power`, `fall_power`) | VDD's delivered charge times VDD, less leakage, less C_L VDD (v_end - v_start) on an edge that charges the load |
| Pin capacitance (`rise_capacitance`, `fall_capacitance`) | the larger of two capacitances at the cell's FO4 point and the largest side state of each pin: the one at which INVx1's delay into it gives INVx1's simulated arrival at the pin, and the one at which INVx1's delay and output slew into it, followed by the cell's delay at that slew, give the simulated delay of INVx1 and the cell together |
| Pin capacitance (`capacitance`) | the larger of the two edges |
| Leakage | VDD times its current at each input state, and the mean |

The supply charge is integrated by the integrator's own rule, so it balances the charge that the discrete circuit stores. A transient runs until the output lies within 0.1% of its rail and both supply currents are back within 1% of leakage.

A pin's capacitance is what a timer charges the pin's driver with. OpenSTA uses it twice: for the driver's delay to the pin's net, and for the driver's output slew, from which it takes the cell's delay. A cell draws most of its Miller charge after its input has crossed 50%, so the driver's real output has a long tail that no ideal capacitor reproduces. The capacitance that gives the driver its simulated arrival at the net is therefore smaller than the one that gives the simulated delay through driver and cell: for INVx1_R pin A rising at 0.70 V, 0.449 fF against 0.589 fF (characterize run characterize-20261223T154238Z-2e67bd89). The written value is the larger of the two, so that neither use reads fast at the cell's FO4 point. A path that ends on the pin's net, as at a flop's D pin, then reads slow, and so does a net whose receivers drive more than one input each, because they switch later and draw less of their Miller charge before the driver's 50% point.

For each input pin, input edge and side state, INVx1 of the same flavour (unscaled) drives the pin from an ideal ramp with INVx1's FO4 slew of the driver's own input edge, so a rising pin comes from a falling driver input. The cell's output drives the pin's FO4 load. Three side copies of the cell share the pin, tied like the cell, and each copy's output drives a quarter of that load (one of its own inputs by full charge), as the lightly loaded side gates of a mapped netlist do. `decks/pin_capacitance.sp` holds the kit netlists with the side inputs tied, and the solver reads the rendered deck that ngspice runs unchanged. It gives the driver's arrival A_true (the driver's input at 50% to the pin at 50%) and T_true (the driver's input at 50% to the cell's output at 50%). The composition is

    T(C) = d1(4C) + d2(s1(4C))

where d1 and s1 are INVx1's delay and output slew (the transition rule above) into an ideal capacitor of the four receivers, and d2 is the cell's delay from an ideal ramp of slew s1 into its FO4 load. This is what an NLDM timer adds up, without table interpolation. The cell's report gives the two capacitances above, the C at which d1(4C) = A_true (`arrival_ff`) and the C at which T(C) = T_true (`through_ff`).

Each search starts from the bracket between C50 and the full charge over swing of the same FO4 point. C50 is the charge that the input source has delivered by the input's 50% crossing, divided by half the swing. An end that holds no root moves out by a factor of 1.5, at most three times in all. Illinois steps then run until the delay lies within 0.01 ps of its aim or the bracket within 0.1% of C, at most 30 steps. A pin whose root is not bracketed, or not found within the steps, stops the run with the cell, pin, edge and side state named. No default value stands in for it.

The FO4 point of a pin sets the load of both runs and the bracket. C50 and the full charge are taken with the input slew of INVx1 of the same flavour at FO4 at the library's supply, and the load is four times the pin's own full charge over swing in the same run. INVx1's FO4 slews are a fixed point in which each input edge drives four times INVx1's own full charge over swing, a rising input takes INVx1's rising output slew and a falling input its falling one. The slews and loads start from 20 ps and no load and are iterated together, and each pin's load starts from no load, until every figure moves by 1% or less. A point that has not settled after 20 rounds stops the run. INVx1's point is computed for every flavour and supply, whether or not INVx1 is among the cells of the run.

On R at 0.70 V (characterize run characterize-20261223T154238Z-2e67bd89) the written value is `through_ff` on every pin of the table, 0.30 to 0.97 of the way from C50 to the full charge, and `arrival_ff` lies within 6% of C50.

| Pin of R at 0.70 V | Edge | Written (fF) | `arrival_ff` | `through_ff` | C50 (fF) | Full charge (fF) | A_true (ps) | T_true (ps) |
|---|---|---|---|---|---|---|---|---|
| INVx1 A | rise | 0.5886 | 0.4492 | 0.5886 | 0.4563 | 0.6151 | 16.14 | 36.49 |
| INVx1 A | fall | 0.5621 | 0.4523 | 0.5621 | 0.4571 | 0.6151 | 16.03 | 36.06 |
| INVx2 A | rise | 1.118 | 0.8692 | 1.118 | 0.8692 | 1.174 | 23.08 | 49.68 |
| INVx2 A | fall | 1.092 | 0.8705 | 1.092 | 0.8705 | 1.174 | 21.84 | 46.84 |
| INVx5 A | rise | 2.779 | 2.165 | 2.779 | 2.097 | 2.862 | 44.21 | 88.44 |
| INVx5 A | fall | 2.663 | 2.153 | 2.663 | 2.098 | 2.862 | 39.43 | 79.45 |
| INVx8 A | rise | 4.503 | 3.492 | 4.503 | 3.298 | 4.539 | 65.77 | 125.03 |
| INVx8 A | fall | 4.29 | 3.45 | 4.29 | 3.292 | 4.539 | 57.15 | 110.14 |
| NAND2xp33 A (B high) | rise | 0.2845 | 0.2358 | 0.2845 | 0.2423 | 0.3324 | 12.55 | 32.84 |
| NAND2xp33 A (B high) | fall | 0.2973 | 0.2796 | 0.2973 | 0.282 | 0.3326 | 13.30 | 39.47 |
| NAND2xp33 B (A high) | rise | 0.3114 | 0.231 | 0.3114 | 0.2378 | 0.3545 | 12.46 | 34.68 |
| NAND2xp33 B (A high) | fall | 0.3114 | 0.2633 | 0.3114 | 0.2704 | 0.3545 | 13.00 | 40.12 |

## First-order model

The reference inverter (INVx1 of each flavour) runs in a uniform chain, `decks/fanout.sp`: two shaping stages each drive f inputs, one of them the next stage, and the inverter under test drives f copies, each with a load of its own. tp, the mean of tpHL and tpLH, is fitted to the sizing document's tp = tp0 (1 + f/gamma) over f = 1, 2, 3, 4, 6 and 8 at 0.70 V by linear least squares, and FO4 from 0.45 V to 0.90 V in 50 mV steps to tp = Kd Vdd / (Vdd - Von)^alpha_d by Levenberg-Marquardt. The document's model holds for chains whose every stage has the same fanout. Gamma is an effective figure, because the driver's slope grows with f and is counted in it, so it is reported beside C_out / C_in (charge over swing) and not held to it. tp0 is an effective figure too. It is the intercept of a line through f = 1 to 8, and the delay bends away from that line toward f = 0, so the report gives the delay of INVx1 alone (driven by a 1 ps ramp and driving nothing) beside tp0 and does not hold tp0 to it.

What holds the five figures is `pifan prove fit`. It reads tp0, gamma, Kd, Von and alpha_d from `build/fit/first_order.json` as written, which is the file that the report prints, and evaluates the document's model against ngspice at the proof points of `configs/first_order.toml`, which the fit does not use. A missing or garbled file, or a figure that is missing or not a number, stops it before the first run. `pifan report first-order` refuses a proof of another fit run. `test_fit` checks, with fixed delays in place of ngspice's, that a doubled tp0, gamma or Kd in the file misses its proof points by more than 30% while the figures as written pass, and that every tp0, gamma, Kd, Von and alpha_d that the report prints equals the file's figure at the printed digits.

A stage inside a chain also depends on its driver's fanout, so the sizer uses the chain model:

    d = a + b f + c p + e sqrt(p f)

where f is the stage's own fanout and p its driver's. It is fitted to the relative errors of one-stage chains of `decks/chain.sp` at 0.70 V (p and f of 1, 2, 5, 10, 16 and 24, load fanouts of 1 and 8) and again at 0.45, 0.55 and 0.90 V (load fanout 1), on the pairs whose ratio is at most 5 either way. Between those supplies the delay follows the FO4 law's ratio t(V) / t(0.70 V), with each coefficient over that ratio interpolated linearly, because the slope term grows faster than the FO4 law as the supply falls. The model refuses a fanout outside 1 to 24, a stage whose fanout is more than 5 times its driver's or less than a fifth of it, and a supply outside 0.45 V to 0.90 V. A stage of size x in a chain deck is x parallel copies of INVx1 (nfin and every capacitor times x, every resistor over x), and ngspice takes a non-integer nfin.

| Command | Compares | Bound |
|---|---|---|
| `pifan prove solver` | the solver against ngspice on the same decks at f = 5, 7 and 10, at FO4 at 0.45, 0.475, 0.625, 0.775 and 0.875 V, at one unseen stage of the chain deck, and at one unseen point of each logical-effort cell | 5% or 2 ps, and the solver's share of the budget, 3% or 1.2 ps |
| `pifan prove fit` | each fit of the document's model, from the figures of `build/fit/first_order.json`, at the same proof points against ngspice | 5% or 2 ps; a fit that misses is left out and listed |
| `pifan prove chain` | the chain model against ngspice on the chains of `configs/chains.toml` in every flavour and on every design of the sizer in its own flavour, with the document's model beside it; a sized design's supply energy against the model's E | 10%, the bound of a timed path, and 10% on energy; a miss fails |

## Chain sizer

`pifan size` sizes the chain of `configs/sizer.toml` (the sizing document's shape: five stages, branching 5 after stage 2 and 3 after stage 4, stage 1 driven by INVx1 at fanout 4, a load of 128 INVx1 inputs) with the chain model of each flavour. It minimises the chain's delay subject to E <= (1 - r) E_ref with r = 0.3, where

    E = V^2 ((1 + c) sum x_i + sum (b_i - 1) x_(i+1) + C_L)

counts the self-load with the measured C_out / C_in (c) and the inputs of the off-path branch gates, and E_ref is the energy of the least-delay design at 0.70 V. It sizes the stages alone, the supply alone and both, by NLopt's SLSQP with analytic gradients and sizes in logs, and keeps every stage inside the chain model's fanout range and neighbour ratio and the supply inside 0.45 V to 0.90 V. An energy limit that no design inside those ranges meets is reported as such, with no sizes. Every design joins `pifan prove chain`.

`pifan size --problem FILE` sizes another chain. Its designs go to `build/sizer/NAME.json`, where NAME is the problem's `designs` key or, without one, its `name`. `configs/sizer.toml` sets `designs = "designs"`, so the document's chain keeps `build/sizer/designs.json`, which `pifan prove chain` and `pifan report sizer` read.

`pifan prove snapped` snaps the sizes-alone design of the R flavour to the kit inverters of the `family` list (a cell's size is its input capacitance over INVx1's, by charge over swing on the solver), with INVx1 as its driver and three more INVx1 on the driver's output, the off-path branches as side loads (each driving four times its own written input capacitance, as in the timed paths) and 128 INVx1 inputs as an ideal capacitor, and times it by OpenSTA on the written Liberty (`sta/time_path.tcl`) against ngspice on the kit netlists (bound 10%). Only the family's cells that the written library holds are used, and the report names the ones it leaves out. In the CI sample these are INVx1, INVx2, INVx5 and INVx8 of R, and `configs/release.toml` lists every one. A stage above the largest of them is split into parallel copies of one cell, with their inputs and outputs joined, in the Verilog that OpenSTA times and in the ngspice deck. The report gives each stage's cell and copies, says in words which stages are split, and gives each stage's delay from OpenSTA, ngspice and the solver.

The document's chain needs no copies, so a second problem, `configs/sizer_1024.toml`, has the same shape into 1024 INVx1 inputs. Its energy cut is 15%, because into this load the sizes alone can't save 30% inside the chain model's range. `make first-order` sizes it and proves its least-delay design of R:

    pifan size --problem configs/sizer_1024.toml
    pifan prove snapped --problem configs/sizer_1024.toml --designs build/sizer/chain_1024.json --mode least_delay

The report goes to `build/reports/prove_snapped/snapped_chain_1024.txt` and `.json`. The problem sets `needs_copies = true`, so the step fails before OpenSTA and ngspice run when no stage of the snapped design is split. The designs file must hold the designs of the problem given with `--problem`. On the CI sample's library, stages 4 and 5 become 7 and 13 parallel INVx8. OpenSTA lies 4.3% above ngspice for a rising input and 4.0% above for a falling one (prove snapped run prove-snapped-20261221T034722Z-88b924d7). With C50 as the pin capacitance the same proof missed by -12.7% and -14.3% (run prove-snapped-20261220T231731Z-18639e2d). A release library also holds INVx13, whose copies would then be used, but the design has not been timed on one.

`pifan report sizer` writes `build/reports/chain_sizer.md`: the design project's worked example recomputed from its own equations, with every printed figure, whether it reproduces and the cause where it does not, the same problem solved by the sizer with the document's formula and with the branch inputs counted, and the ASAP7 designs with their simulated delays and energies. It is committed as `doc/results/chain_sizer.md`.

## Logical effort

Every cell of `configs/logical_effort.toml` is fitted to d = tau (g h + p) for every input pin and output edge, and for the mean of the edges. The load is an ideal capacitor of h times the pin's input capacitance, which is charge over swing at the FO4 slew with four reference inputs as load, and the input ramp has the FO4 slew of INVx1. Tau and the inverter's parasitic delay come from INVx1 in the same set-up. Each pin and edge takes the slowest of its side states, and every side state's delays are kept. `pifan prove effort` compares each fit with ngspice at h = 3, 5 and 10 (bound 5% or 2 ps), and compares g of the first pin of the first cell with g fitted to ngspice's own delays at the training efforts (bound 5%). `pifan prove solver` also runs one unseen point of each cell (30 ps, 3 fF) as the same deck on the solver and in ngspice.

## Multiple-input switching

A Liberty arc assumes that one input switches while the others hold. When two inputs of a stack switch together, a series stack slows the output and parallel devices speed it up, and a timer that reads the library misses both. `pifan mis` measures this for the cells, input sets and edges of `configs/mis.toml` (NAND2xp33 A and B, NOR3xp33 each pair and all three, AOI22xp5 A1 and A2, B1 and B2, A1 and B1, A2 and B2, both input edges) at tt and 0.70 V. It writes a model beside each library (`build/liberty/pifan_tt_0p70v_25c_R.mis.json`), because Liberty has no group for it.

`decks/mis.sp` holds the kit netlist, a ramp of one slew on each input of the set, the other inputs tied and the load. The skew is the time from the first input's 50% crossing to the second's. The three inputs of NOR3xp33 switch one skew apart in turn, so the third crosses twice the skew after the first. One skew keeps one table for every set, and at either end of the range one input then stands alone as it does in a pair. The other inputs take the first of their states, all low where that works, under which the output either needs every input of the set or follows any one of them. The delay is taken from the later input's crossing in the first case and from the earlier input's in the second. The solver reads the rendered deck that ngspice runs.

The fit starts from three slews and three loads of the cell's committed grid (both ends of each axis and the grid point nearest their geometric mean) and adds grid points where the depth of the effect needs them. Each round runs the solver at zero skew at the middle of every slew interval at every fitted load, of every load interval at every fitted slew, and of every cell of the table (the grid point nearest the interval's geometric mean, never a slew or load of the proof). Where the blend of the end arcs plus the change read from the fitted points misses the solver by more than 1.5% or 0.5 ps, as in the grid step, that slew or load joins the fit, and a cell's middle adds both unless an edge adds one of them. At most three rounds run; the sweep report gives the axes and every check under `fit_axes`. At each fitted slew and load the skew runs from -S to S. S starts as the input ramp plus twice the largest delay or transition of the two end arcs. These are the reference input's single-input arcs, with the other inputs of the set at their final levels for the later input and at their starting levels for the earlier one. S is multiplied by 1.5 until the delay at both ends of every point lies within 1% of its end arc, at most four times. The factor is common to the fitted points, so that S at any slew and load follows from the library's arcs. The 21 skews are spaced as the square of an even spacing, because the effect mostly ends within the arc's delay while S holds twice the output transition. A set whose ends still miss after the fourth widening is left out of the model, listed under `unfitted` with its worst end, and written to `build/reports/mis_misses.txt` as `plan:mis:CELL/tt/SET/EDGE`, like a cell left out of a library. `pifan check-pending` then requires its row in `signoff/pending`.

The model adds a table of the delay change to the blend of the end arcs:

    delay = ((1 - u) d_minus + (1 + u) d_plus) / 2 + change(slew, load, u),    u = skew / S

The change is read bilinearly in slew and load, as a timer reads NLDM tables, and linearly in u. Beyond -S and S the delay is the end arc. You take d_minus, d_plus and S from the library's arcs at the same slew and load. The change is tabulated rather than a factor on the arc, because the depth of the effect peaks between the ends of the grid, and the change in ps follows that peak far more closely than the ratio does. For NAND2xp33_R with A and B falling at 0.36 fF, the zero-skew delay is 0.61, 0.70 and 0.55 of the arc at 5, 40 and 320 ps. Before it writes a model, `pifan mis` checks that the library holds the solver's end arcs at every fitted point within 0.5%, so that a model is never written beside a library of another grid or run.

`pifan prove mis` runs the deck in ngspice at 12 and 150 ps with 1.1 and 9.0 fF, which lie between the fitted points of every cell, at -0.95, -0.2, -0.06, 0.03, 0.12 and 0.95 of S, and at the cases of the configuration, each given by its skew in ps or as a share of S. The cases are NAND2xp33_R with A and B falling: design review T4 at 5 ps, 23.04 fF and a skew of 60 ps, which lies at a fitted slew and load, and three points between the slews and loads that the fit starts from, 250 ps and 9 fF at zero skew and at -0.03 S, and 150 ps and 9 fF at zero skew. The model must lie within 5% or 2 ps of ngspice at every point. A set that misses is removed from the model file and named under `left_out` with the proof's run, it is written to `build/reports/mis_misses.txt` with its error, and the step fails. A set that the sweep left out is listed again with its reason and does not fail the proof. The keys of these misses start with `plan:` and not with a signoff configuration's name, because signoff stops on a row under its own name whose check it does not have. A model file that a proof has judged is not judged again, so you rerun `pifan mis` before the proof.

The full run used 0.70 V libraries of NAND2xp33, NOR3xp33 and AOI22xp5 characterised for it on the committed grids of `configs/release.toml` (characterize runs characterize-20261221T134246Z-84740c62, characterize-20261221T134314Z-114e0978 and characterize-20261221T134349Z-ea1967c0 for R, L and SL), mis runs mis-20261221T135433Z-059a9fe5, mis-20261221T135433Z-cd48890f and mis-20261221T135433Z-d07b12c9, and prove mis run prove-mis-20261221T135815Z-5528c99d. Of the 54 sets and edges, 36 are modelled within the bound and 18 are left out. Two parallel devices make the output up to 49.5% faster than the arc at zero skew (NAND2xp33_R, A and B falling, 5 ps, 23.04 fF), and a series stack makes it up to 41.3 ps slower (NOR3xp33_SL, all three falling, 320 ps, 0.36 fF). NAND2xp33_R with A and B falling fits 8 slews and 9 loads after three rounds; its worst proof error is -2.54%, and its cases give 175.33 ps against ngspice's 175.25 ps (T4), 136.71 against 136.99 ps (-0.21%) and 148.42 against 148.82 ps (-0.27%) at 250 ps, and 106.33 against 106.33 ps at 150 ps. With the three slews and loads alone the three cases read -6.54%, -5.67% and -5.25% (prove mis run prove-mis-20261221T134016Z-e56a647c on the CI sample).

Sixteen sets, all of them series stacks, are left out by the sweep, because one end of the skew range stays 1.06% to 3.49% from its arc at 0.36 fF however far it is widened. The device of the input that switches first keeps the stack node charged for nanoseconds. In NAND2xp33_R the device of B sits next to the output. With B rising 142 ps before A the output falls 8.19 ps after A in ngspice, with 2 ns between them 8.28 ps, and from the DC state that the library's arc starts from 8.37 ps (runs outside the flow that were not kept). Two more sets miss the proof at 150 ps and 9 fF with a skew away from zero, where the fit checks nothing: NOR3xp33_SL with all three inputs falling by 5.00% and AOI22xp5_SL with A2 and B2 falling by 5.56%. Every one of the 18 stands in `signoff/pending`. In CI, NAND2xp33_R with A and B rising is such a listed miss, and the proof judges A and B falling.

`pifan report mis` writes `build/reports/multiple_input_switching.md`, which is committed as `doc/results/multiple_input_switching.md`. `make mis` runs the three commands on NAND2xp33_R with the CI sample's library, and `make test` runs it. `make release` runs them on every cell and flavour when it builds the 0.70 V libraries. `doc/samples/pifan_tt_0p70v_25c_R.mis.json` is the model of the CI sample.

## Libraries

Each library holds one flavour at one supply, for example `build/liberty/pifan_tt_0p70v_25c_R.lib`. Every input pin to output, both edges and every side state that sensitises the arc is simulated, and each side state gets a timing group and an internal_power group of its own whose `when` names every other input. A `when` therefore allows exactly one state, so the group's tables are those of the slowest state it allows, which is what `signoff` asks of a delay. Senses follow from the function, so XOR2xp5 has a positive and a negative unate group for each input. BUFx8 and MAJx2 are characterised as whole cells. rise_power and fall_power are written for every group, `rise_capacitance`, `fall_capacitance` and `capacitance` for every input, and leakage for every input state with its mean. No `rise_capacitance_range` or `fall_capacitance_range` is written, because OpenSTA times a max path with the upper end of a range. The cell's report (`build/reports/LIBRARY/CELL.json`) gives for each pin and edge the written value beside C50, the full charge over swing, `arrival_ff` and `through_ff`, and A_true and T_true with d1, s1 and d2 at the written value. It also gives the FO4 slew and load, the driver and its input slew, every side state with the same figures, and the smallest and largest C50 and full charge over the grid. The two-cell decks of the run stay in `build/runs/characterize/LIBRARY/CELL/`. The library's provenance record and its `.md` report give INVx1's FO4 slews and loads at that supply, and the `.md` report has a table of every pin.

`pifan prove power` runs ngspice on the kit netlist at the kit grid's third slew and second load for energy and leakage, and at every cell's FO4 points from its report for the full charge, over the solver's window of each edge. For pin capacitance it runs the decks of characterisation at the side state that the report names as each pin's largest. These are `decks/pin_capacitance.sp` for A_true and T_true, and `decks/cell_edge.sp` for INVx1 into 0.98 and 1.02 of the written value and for the cell from a ramp of each of INVx1's slews. A written value passes when the sum of the two relative errors changes sign between 0.98 C and 1.02 C, which puts ngspice's root within 2% of it. The report gives that root, interpolated linearly between the two runs, and lists A_true, T_true and both runs' d1 and T(C) below each cell.

| Figure | Compared with ngspice | Bound |
|---|---|---|
| `rise_power`, `fall_power` | supply energy less leakage and the energy left on a rising load | 5% or 0.001 fJ |
| `rise_capacitance`, `fall_capacitance` | ngspice's root of (d1(4C) - A_true) / A_true + (T(C) - T_true) / T_true = 0, from A_true, T_true, d1 and T(C) at 0.98 and 1.02 of the written value, largest side state | 2% of the written value |
| `capacitance` | the larger of the two edges' roots | 2% of the written value |
| Full charge over swing of each side state in the cell report | `integ i(vin)` over the window | 2% |
| INVx1's FO4 slews in the library's record | the output slew of INVx1 at that slew and load | 2% of the claimed slew |
| INVx1's FO4 loads in the library's record | four times ngspice's full charge over swing of the same run | 2% |
| Leakage | VDD times its current at each input state | 5% |

`make release` builds the libraries of `configs/release.toml` at every supply it lists (0.50, 0.60, 0.70 and 0.80 V, three flavours each, or one supply with `SUPPLIES=0.70`) and those of `configs/release_ss.toml` and `configs/release_ff.toml` at their kit supplies, and its steps are in `scripts/release.sh`. `SUPPLIES` applies to the tt configuration alone. The script characterises every library at every corner, runs `pifan prove devices`, `pifan prove power` and `pifan prove paths` once a corner, fits and proves the first-order model, the chain model and the logical effort of every flavour at every corner with the chains sized at tt, writes the three model reports, sweeps, fits and proves the multiple-input switching of `configs/mis.toml` on the 0.70 V libraries, has OpenSTA and Yosys read every library and map a small design with ABC, and signs off with `signoff run signoff/pifan.toml`. A library that is dropped from its corner's `lib` list is still characterised, proved, timed and read on every run. Signoff reads only the libraries of the `lib` lists, so a dropped library is judged by its row in `signoff/pending`. Then `pifan check-pending --rewrite` gives each row whose key is in the `misses`, `path_misses`, model or `mis_misses` file of any corner the reason from this run, and keeps every other line of `signoff/pending` as it is. You commit the rewritten list with the run's results. Last, `pifan report histograms` writes the error histograms to `build/reports/histograms/` (text tables in `errors.md` and PNG files drawn by gnuplot).

A step that fails does not stop the steps after it, but `make release` exits non-zero at the end, so a release fails while a timed path misses, even when its library is dropped and listed. A failed characterisation is the exception and ends the run at once, because every later step reads its libraries.

Only the libraries at a corner's kit supply (tt at 0.70 V, ss at 0.63 V and ff at 0.77 V) have kit tables to compare against; the report says so for the other supplies, whose signoff corners carry `unlike_kit`. The histograms committed in `doc/results/histograms/` come from the release run of 20 December. The release of commit d0000cf did not write new ones, because `pifan report histograms` needs the power report of every corner and `pifan prove power` stopped at ff (see `doc/results/release.md`).

## Corners

Every corner runs the same flow with the same solver and cell netlists. Each corner has its own model card, temperature and kit supply, so it has its own device tables, grids, libraries and flow configurations.

| Corner | Model card | Temperature | Kit supply | CI configuration | Release configuration |
|---|---|---|---|---|---|
| tt | 7nm_TT.pm | 25 C | 0.70 V | `configs/ci.toml` | `configs/release.toml` (also 0.50, 0.60 and 0.80 V) |
| ss | 7nm_SS.pm | 100 C | 0.63 V | `configs/ci_ss.toml` | `configs/release_ss.toml` |
| ff | 7nm_FF.pm | 0 C | 0.77 V | `configs/ci_ff.toml` | `configs/release_ff.toml` |

The grids of every release cell at ss and ff start from the kit's Liberty of the same corner and were refined by `pifan grids` (`configs/grids/ss_0p63v/` and `configs/grids/ff_0p77v/`, each file naming its run). The kit ships NLDM Liberty at both corners' supplies and temperatures, so neither signoff corner carries `unlike_kit`, and each library is held to the kit median and to every other gate as at tt. `signoff/pifan.limits.toml` declares the three corners with their process, supply and temperature, and `signoff/pifan.toml` gives each corner its `lib` list.

The CI sample at ss and ff is the R flavour alone: INVx1, NAND2xp33 as the multi-input cell, and INVx4 as the inverter larger than INVx1 that `small_to_large` needs. signoff judges every cell of `[library] cells` at every corner of its configuration, and these cells differ from the tt sample's, so the two corners are signed off by `signoff/pifan_ci_corners.toml` and tt by `signoff/pifan_ci.toml`. Neither includes the limits file, because signoff would then judge every corner of it. Each declares its own corners with the process, supply and temperature of `signoff/pifan.limits.toml`, and a unit test keeps them equal.

The first-order model, the chain model and the logical effort are fitted again at each corner on that corner's device tables and temperature, with the same benches, training points and proof points, and each proof runs ngspice with that corner's model card. A model step (`pifan fit`, `effort`, `prove solver`, `prove fit`, `prove chain` and `prove effort`) runs at the corner and in the flavours of its `--config`, so `pifan fit --config configs/ci_ss.toml` fits INVx1_R at ss. Each file that it writes names its corner, and every reader refuses a file of another corner. The supply law still spans 0.45 V to 0.90 V, and the logical effort runs at 0.70 V at every corner so that tau, g and p compare across corners.

The chains are sized at tt alone. At ss and ff, `pifan prove chain` times those designs with the same sizes and supply on the corner's tables and in ngspice at the corner's temperature, against the corner's own chain model. Their energy is held to 10% of E with the corner's C_out/C_in and INVx1 input capacitance. `pifan report first-order`, `report sizer` and `report effort` take `--corners` (`tt ss ff` by default) and give each corner beside the first, so `chain_sizer.md` gives each design's delay at ss and energy at ff beside its figures at tt.

`make first-order` and `make effort` run the models at tt in every flavour and at the corners of `configs/ci_ss.toml` and `configs/ci_ff.toml` in R, and `make release` runs them at every corner in every flavour. A fit, logical-effort edge, chain or sized design that misses at a corner is left out and written to that corner's list in the pending list's form, and `make pending` reads every list.

| Miss | Key | List |
|---|---|---|
| Fit of the document's model | `plan:fit:first_order/ss/R/supply` | `fit_misses.ss.txt` |
| Logical-effort edge | `plan:fit:logical_effort/ff/R/NAND2xp33_ASAP7_75t_R/A/fall` | `effort_misses.ff.txt` |
| Chain of `configs/chains.toml` | `plan:fit:chain_model/ss/R/swing_5_24/0p45v` | `chain_misses.ss.txt` |
| Sized design | `plan:sizer:design/ff/R/sized_sizes` | `chain_misses.ff.txt` |

At ff some decks find no operating point in ngspice at reltol 1e-5 (FO4 at 0.625 V, two chains at 0.70 V, and the cell edges of MAJx2 in `pifan prove effort`), so a fanout, chain or cell deck that fails so runs again at 1e-4, as the timed paths do. The prove reports mark each such run.

In the runs that the table's last row names, a CI run of 21 December, the models of R gave the figures below at each corner. The error columns give each step's worst error and its share of the bound. `doc/results/first_order_model.md`, `chain_sizer.md` and `logical_effort.md` give every flavour at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| tp0, gamma | 1.907 ps, 0.447 | 2.514 ps, 0.460 | 1.525 ps, 0.436 |
| Kd, Von, alpha_d | 7.170 ps, 0.3331 V, 1.3332 | 9.558 ps, 0.3012 V, 1.4101 | 5.968 ps, 0.3445 V, 1.2743 |
| `pifan prove fit`, worst (over bound) | 0.89% at 0.475 V (0.18) | 0.54% at 0.475 V (0.11) | 1.04% at 0.475 V (0.20) |
| `pifan prove solver` on the fanout and chain decks, worst error over bound | 0.010 | 0.009 | 0.009 |
| `pifan prove chain`, worst chain | -8.22%, swing_5_24 at 0.45 V | -8.31%, swing_5_24 at 0.45 V | -8.07%, swing_5_24 at 0.45 V |
| `pifan prove chain`, worst design energy | 6.08%, sized_supply | 4.85%, sized_supply | 7.32%, sized_supply |
| `pifan prove effort`, worst (over bound) | 2.81% (0.47) | 3.24% (0.65) | 2.13% (0.43) |
| Runs | fit-20261221T031419Z-427ee88c, prove-fit-20261221T031826Z-24a28eab, prove-chain-20261221T032217Z-900a7443, prove-effort-20261221T031326Z-cfb90831 | fit-20261221T032221Z-01c864ac, prove-fit-20261221T032514Z-ed0b7ee5, prove-chain-20261221T032747Z-2be12a3c, prove-effort-20261221T031352Z-421eea22 | fit-20261221T032239Z-0f6bc737, prove-fit-20261221T032620Z-c2252b09, prove-chain-20261221T032916Z-038b5543, prove-effort-20261221T031406Z-e8214187 |

| Sized design of R | Supply (V) | Delay at tt, ngspice (ps) | Delay at ss, ngspice / chain model (ps) | Energy at tt, ngspice (fJ) | Energy at ff, ngspice / model (fJ) |
|---|---|---|---|---|---|
| least delay | 0.700 | 91.17 | 117.53 / 117.89 | 72.74 | 77.87 / 79.63 |
| sizes alone | 0.700 | 101.87 | 132.35 / 133.15 | 51.46 | 55.17 / 55.70 |
| supply alone | 0.586 | 127.29 | 160.10 / 160.03 | 49.05 | 51.94 / 55.74 |
| both | 0.689 | 101.31 | 131.35 / 132.46 | 51.24 | 54.87 / 55.70 |

The reports committed in `doc/results/` take tt from that CI run, and ss and ff from runs of the same model commands on `configs/release_ss.toml` and `configs/release_ff.toml`, which hold every flavour and which `make release` uses. Each report names its runs. There every fit, logical-effort edge and chain of L and SL passes too, with the worst chain at -7.68% (L, swing_5_24 at 0.45 V, ff). One sized design misses, the least-delay design of SL at ss, whose model energy lies 10.30% under the simulated energy. It is left out at ss and listed as `plan:sizer:design/ss/SL/sized_least_delay`. `make release` itself has not been run since the models joined it.

The corners' R libraries of the CI sample come from characterize runs characterize-20261223T154250Z-3eed915c (ss) and characterize-20261223T154252Z-d712a6ca (ff). The ss library misses a timed path and is left out, so no kit median or arc figure stands for it. `signoff run signoff/pifan_ci_corners.toml` judged the ff library of that run, and the kit median's limit is 10%, that of netlists with their layout parasitics, which Pifan characterises. At tt, `signoff run signoff/pifan_ci.toml --only arcs,reference,liberty,logic` on the same build gave a kit median of 2.09% for L and SL, the libraries judged there, and a worst arc of -1.28% (NAND2xp33_L fall_transition from B between grid points, 0.26 of its bound). The release figures at ss and ff, of libraries written before the present pin capacitance, are in `doc/results/release.md`.

| Figure | ss, R | ff, R | Bound |
|---|---|---|---|
| `pifan prove devices`, worst error over bound (nmos_rvt and pmos_rvt) | 0.68, nmos_rvt qb (prove-devices-20261221T010630Z-1d5bb341) | 0.26, nmos_rvt qb (prove-devices-20261221T010632Z-dd0baa92) | 1 |
| Kit median error, worst arc against ngspice | not run: the library is left out | 2.35%; -1.65%, NAND2xp33 fall_transition from B between grid points (0.33 of its bound) | 10%; 5% or 2 ps |
| Gate paths, OpenSTA against ngspice | -2.73% to +25.42%, `end_nand2_b`, `end_nand2_a_light` and `end_fanout_4` past 20% (prove-paths-20261223T154543Z-1f2449bc) | -2.52% to +19.92% (prove-paths-20261223T154454Z-92cd3c24) | 10%, or 20% where the kit's library misses 10% |
| `pifan prove power`, worst error over bound | 0.12, INVx1 FO4 slew of a rising input (prove-power-20261222T013630Z-46507a01) | 0.64, NAND2xp33 leakage at A and B high (prove-power-20261222T013637Z-7cb8ad3e) | 1 |

Note that a transient ends only when both supply currents are back within 1% of leakage, and leakage at 0 C is small. The window of NAND2xp33_R with A falling at ff therefore runs to 253 ns, and that one ngspice run of `pifan prove power` takes about 28 s.

## Readers

`make sta` first runs `pifan check-thresholds`, which compares the delay and slew thresholds and `slew_derate_from_library` of every library in `build/liberty/` with the header of each kit Liberty file of its flavour and corner that holds one of its cells, and fails on any difference, a missing key or a value that does not parse. It then runs `sta/check_readers.sh`, which has OpenSTA and Yosys read every library in `build/liberty/` with no warning and map a small design. It also checks that OpenSTA reads each input pin's capacitance as written. `sta/check_pin_capacitance.tcl` writes a netlist in which a port of its own drives each input pin of each cell, and runs `report_net` on every one of those nets. OpenSTA prints the net's pin capacitance as one figure when its least and greatest values are equal and as `LOW-HIGH` when they differ (`0.332394-0.332627`). LOW is the smaller of the rise and fall figures and HIGH the larger. A `rise_capacitance_range` or `fall_capacitance_range` takes the place of its edge's figure, and `capacitance` is not used when both edges are given. Both reported figures must equal the least and the greatest of the values written in `capacitance`, `rise_capacitance` and `fall_capacitance` of that pin, to six significant digits, which is what OpenSTA's 32-bit float holds. A written range or a second value therefore fails the check, and so does a net that is not found, a report line that does not parse or a missing figure.

## Timed paths

`pifan prove paths` times eighteen paths in every library of the configuration, once for a rising and once for a falling input. OpenSTA times each path on the written Liberty with `sta/time_path.tcl`, and ngspice runs the same stages on the kit netlists from `decks/path.sp`, with the solver on the same deck beside it. The input ramp has the slew in the path's name, else 20 ps, and the output drives 2.88 fF, except on the `end_` paths, whose output port carries no load, so that their end net holds input pins of the library alone, as a flop's D pin does. Each stage runs on the first arc of its cell, with the other inputs tied to that arc's side state, except that `end_nand2_b` runs NAND2xp33 from B with A high. OpenSTA must lie within 10% of ngspice on every edge of the fifteen gate paths, or within 20% on an edge of the class that the kit's own library sets (below).

| Path | Gate | Stages |
|---|---|---|
| `every_cell` | yes | The written cells of the library in the configuration's order, repeated to at least four stages |
| `fanout_4` | yes | The stages of `every_cell`, each loaded to a fanout of 4 by three side loads of the next stage's cell, wired and tied like that stage. The last stage drives three side loads of its own cell beside the output load. Each side load drives four times its own input capacitance. |
| `fanout_4_light` | yes | `fanout_4` with each side load driving one input of its own cell |
| `branch` | yes | The stages of `every_cell`, where the stage nearest the middle also drives a side load that drives four times its own input capacitance. The side load is the first cell of the library whose function differs from the next stage's. |
| `small_to_large` | yes | INVx1 driving each larger inverter of the library in turn (INVx1, INVx2, INVx1, INVx5 and so on), in order of the input capacitance in the written Liberty, repeated to at least four stages |
| `fanout_4_open` | no | `fanout_4` with the outputs of its side loads left open, timed as a probe |
| `chain_light_10ps`, `chain_light_20ps` | yes | Five INVx1 from a 10 ps or 20 ps ramp, each stage's output carrying three side INVx1 that drive one gate each, the last stage's beside the output load |
| `chain_light_long_10ps`, `chain_light_long_20ps` | yes | `chain_light` at ten stages |
| `end_fanout_4_10ps`, `end_fanout_4_20ps` | yes | INVx1 into four INVx1, each driving four times its own input capacitance, from a 10 ps or 20 ps ramp |
| `end_nand2_b_10ps`, `end_nand2_b_20ps` | yes | The library's largest inverter into NAND2xp33 pin B, into five INVx1, each driving four times its own input capacitance |
| `end_nand2_b_open_10ps`, `end_nand2_b_open_20ps` | no | `end_nand2_b` with the five INVx1's outputs left open, timed as a probe |
| `end_nand2_a_light_10ps`, `end_nand2_a_light_20ps` | yes | NAND2xp33 pin A, with B high, into eight INVx1 that drive one gate each |

A side load is a cell on a stage's output beside the next stage. Its output drives an ideal capacitor of a whole number of its own input capacitances in the written library (the `capacitance` of its first arc's input), four on `fanout_4` and `branch` and one on `fanout_4_light`. The capacitor is placed in the ngspice deck, which the solver runs too, and OpenSTA gets it as a `set_load` on the side load's output net. On `chain_light`, `chain_light_long` and `end_nand2_a_light` a side load drives one gate instead: a copy of its own cell on the same arc, which drives one more copy whose output is open, so that the gate it drives switches as in a design. These copies are in the Verilog for OpenSTA and in the ngspice deck alike. The nets and their loads reach `sta/time_path.tcl` in a file named by `PIFAN_SIDE_LOADS`, a line each with the net and its load in fF (`s0_0 3.48`). A missing file, a line that does not parse, a load that is not positive, a net named twice and a net that is not in the path all stop OpenSTA. A side load whose cell has no written input capacitance stops the path from being built. A side load may have several inputs, and its other inputs are tied as the side state of its first arc, both in the Verilog for OpenSTA and in the ngspice deck. `pifan prove snapped` passes its side loads to OpenSTA and ngspice in the same way.

A written pin capacitance is the larger of the capacitances that INVx1's arrival at the pin and the delay through INVx1 and the cell need at the cell's FO4 point (Solver and measurements). OpenSTA sees a side gate's input pin alone, so its delay of a stage does not depend on what the side gates drive, while ngspice's grows as their loads shrink. `fanout_4` and the `end_fanout_4` and `end_nand2_b` paths time receivers that drive four inputs, which read slow, and `fanout_4_light`, `chain_light`, `chain_light_long` and `end_nand2_a_light` the light end, where each side gate drives one gate, as is common in a mapped netlist. All of them are gates.

`pifan prove paths` also times every path on the kit's own NLDM Liberty of the flavour and corner, the files that hold the path's cells (its INVBUF, SIMPLE and AO libraries), in OpenSTA with the same script, netlist and loads, against the same ngspice run. OpenSTA's warnings on lines of those files (a timing group from an output port in the SIMPLE library) are passed over, because the kit's Liberty is read as it is shipped, and any other warning fails the path. On the CI sample the kit's library reads slow on every gate path edge, from +1.34% (R at ss) to +25.73% (R at tt, `end_nand2_b_20ps`, rising input), and misses 10% on the paths whose last net holds input pins alone, on `small_to_large` and on `fanout_4`. That is the measured reason for one wider bound. A path edge on which the kit's library misses 10%, and on which Pifan's library lies off ngspice on the same side, is held to 20%, twice the path bound. Everywhere else 10% stands, as on the light chains, where the kit's library lies within +10.41% (R at ff) and mostly within 10%, and at a supply for which the kit ships no Liberty (0.50, 0.60 and 0.80 V). The report gives the kit's delay, its error and the bound of every edge, and `paths.CORNER.json` the kit's delay as `kit_opensta_ps` and the bound as `bound_pct`.

`fanout_4_open` and `end_nand2_b_open` are probes. They are timed and reported in every library and marked `"gate": false` in `paths.CORNER.json`, but they decide nothing. Their edges never change the step's exit status, never reach `path_misses.CORNER.txt` and write no file of their own, and no row of `signoff/pending` stands for them. They show that a gate whose output is open draws its whole Miller charge before its driver's 50% point, which a single pin capacitance does not stand for: SL's NAND2xp33 into five open INVx1 reads -5.74%, and into five that each drive four inputs +12.15% (both from a 10 ps rising input, prove paths run prove-paths-20261223T154253Z-9f6c01a3).

The reports of the runs named next are in `doc/results/paths/`. In the CI sample every gate path edge held to 10% lies within it (prove paths runs prove-paths-20261223T154253Z-9f6c01a3 at tt, prove-paths-20261223T154543Z-1f2449bc at ss and prove-paths-20261223T154454Z-92cd3c24 at ff), from -3.10% (SL, `chain_light_10ps`, rising input) to +7.84% (R at ss). L and SL at tt and R at ff meet every bound, and their worst edges of the class lie at +18.46%, +13.41% and +19.92%, each on `end_nand2_b_20ps` with a rising input, where the kit's library gives +23.32%, +20.30% and +24.62%. R misses the wider bound at tt on `end_nand2_b_20ps` with a rising input, +23.59% where the kit's library gives +25.73%, and at ss on five edges, worst +25.42% on the same path where the kit's gives +24.25%, so both libraries are left out and listed. On `end_nand2_b` the largest inverter's stage into one NAND2xp33 pin reads up to +39.81% by itself (SL at tt), because OpenSTA extrapolates its tables below the kit grid's least load, and the NAND2xp33 stage into five INVx1 that each drive four inputs reads up to +22.42% (R at tt).

| Library | Input | `fanout_4` | `fanout_4_light` | `chain_light_10ps` | `chain_light_long_10ps` | `end_fanout_4_10ps` | `end_nand2_b_20ps` | `end_nand2_a_light_10ps` | `small_to_large` |
|---|---|---|---|---|---|---|---|---|---|
| tt R | rise | 138.43 / 128.94 ps, +7.36% | 138.43 / 135.46 ps, +2.19% | 90.77 / 93.12 ps, -2.52% | 180.60 / 185.20 ps, -2.48% | 12.88 / 11.37 ps, +13.24% | 49.50 / 40.05 ps, +23.59% | 46.98 / 40.30 ps, +16.59% | 69.18 / 61.84 ps, +11.86% |
| tt R | fall | 153.94 / 145.13 ps, +6.07% | 153.94 / 151.47 ps, +1.63% | 94.66 / 95.96 ps, -1.36% | 180.98 / 186.16 ps, -2.78% | 15.09 / 12.84 ps, +17.46% | 38.47 / 32.11 ps, +19.81% | 66.00 / 55.14 ps, +19.70% | 77.40 / 68.06 ps, +13.73% |
| tt L | rise | 91.86 / 85.67 ps, +7.22% | 91.86 / 90.24 ps, +1.79% | 72.38 / 74.65 ps, -3.04% | 143.49 / 147.62 ps, -2.80% | 10.64 / 9.66 ps, +10.17% | 40.09 / 33.84 ps, +18.46% | 37.28 / 34.02 ps, +9.59% | 35.89 / 32.64 ps, +9.95% |
| tt L | fall | 107.86 / 98.54 ps, +9.47% | 107.86 / 105.56 ps, +2.18% | 75.60 / 77.09 ps, -1.93% | 143.55 / 147.95 ps, -2.98% | 12.51 / 10.93 ps, +14.48% | 30.38 / 26.39 ps, +15.10% | 54.72 / 50.89 ps, +7.52% | 39.00 / 34.90 ps, +11.75% |
| tt SL | rise | 91.61 / 88.60 ps, +3.39% | 91.61 / 91.14 ps, +0.51% | 61.75 / 63.72 ps, -3.10% | 121.93 / 125.46 ps, -2.81% | 9.31 / 8.58 ps, +8.51% | 34.87 / 30.75 ps, +13.41% | 32.16 / 30.70 ps, +4.75% | 30.94 / 28.21 ps, +9.69% |
| tt SL | fall | 81.87 / 76.45 ps, +7.08% | 81.87 / 79.43 ps, +3.07% | 64.35 / 65.87 ps, -2.31% | 121.80 / 125.49 ps, -2.94% | 10.90 / 9.71 ps, +12.23% | 26.22 / 23.45 ps, +11.79% | 48.39 / 49.18 ps, -1.61% | 33.04 / 29.84 ps, +10.73% |
| ss R | rise | 296.89 / 259.24 ps, +14.52% | 296.89 / 290.16 ps, +2.32% | 136.96 / 140.72 ps, -2.67% | 275.67 / 282.02 ps, -2.25% | 17.41 / 15.10 ps, +15.28% | 74.95 / 59.76 ps, +25.42% | 68.59 / 58.41 ps, +17.42% | 61.68 / 56.99 ps, +8.22% |
| ss R | fall | 220.64 / 195.27 ps, +13.00% | 220.64 / 213.82 ps, +3.19% | 145.13 / 146.63 ps, -1.02% | 276.84 / 284.61 ps, -2.73% | 21.87 / 17.97 ps, +21.75% | 54.46 / 45.87 ps, +18.74% | 101.64 / 81.97 ps, +23.99% | 73.00 / 65.14 ps, +12.06% |
| ff R | rise | 132.57 / 119.49 ps, +10.95% | 132.57 / 132.01 ps, +0.42% | 65.75 / 67.34 ps, -2.36% | 129.69 / 132.80 ps, -2.34% | 10.19 / 9.22 ps, +10.55% | 35.39 / 29.51 ps, +19.92% | 35.28 / 31.38 ps, +12.43% | 33.64 / 30.54 ps, +10.17% |
| ff R | fall | 111.79 / 100.75 ps, +10.96% | 111.79 / 109.19 ps, +2.38% | 67.68 / 68.70 ps, -1.48% | 129.95 / 133.32 ps, -2.52% | 11.37 / 9.99 ps, +13.79% | 28.95 / 24.68 ps, +17.32% | 47.54 / 42.00 ps, +13.19% | 35.68 / 32.06 ps, +11.28% |

Each entry gives OpenSTA / ngspice and OpenSTA's error. OpenSTA gives the same delays for `fanout_4`, `fanout_4_light` and `fanout_4_open`, and for `end_nand2_b` and `end_nand2_b_open`. The next table gives, for the same edges, the error of Pifan's library and then that of the kit's library.

| Library | Input | `fanout_4` | `fanout_4_light` | `chain_light_10ps` | `chain_light_long_10ps` | `end_fanout_4_10ps` | `end_nand2_b_20ps` | `end_nand2_a_light_10ps` | `small_to_large` |
|---|---|---|---|---|---|---|---|---|---|
| tt R | rise | +7.36% / +11.47% | +2.19% / +6.10% | -2.52% / +5.25% | -2.48% / +6.71% | +13.24% / +19.00% | +23.59% / +25.73% | +16.59% / +20.28% | +11.86% / +17.42% |
| tt R | fall | +6.07% / +12.14% | +1.63% / +7.44% | -1.36% / +6.32% | -2.78% / +6.27% | +17.46% / +22.47% | +19.81% / +24.00% | +19.70% / +22.74% | +13.73% / +15.51% |
| tt L | rise | +7.22% / +15.15% | +1.79% / +9.32% | -3.04% / +7.06% | -2.80% / +8.56% | +10.17% / +19.71% | +18.46% / +23.32% | +9.59% / +18.39% | +9.95% / +16.36% |
| tt L | fall | +9.47% / +12.54% | +2.18% / +5.05% | -1.93% / +7.95% | -2.98% / +8.19% | +14.48% / +22.92% | +15.10% / +23.21% | +7.52% / +14.20% | +11.75% / +14.09% |
| tt SL | rise | +3.39% / +9.11% | +0.51% / +6.07% | -3.10% / +8.17% | -2.81% / +9.60% | +8.51% / +19.79% | +13.41% / +20.30% | +4.75% / +16.31% | +9.69% / +14.95% |
| tt SL | fall | +7.08% / +9.51% | +3.07% / +5.41% | -2.31% / +8.81% | -2.94% / +9.35% | +12.23% / +23.00% | +11.79% / +21.80% | -1.61% / +6.87% | +10.73% / +12.28% |
| ss R | rise | +14.52% / +13.43% | +2.32% / +1.34% | -2.67% / +2.19% | -2.25% / +4.28% | +15.28% / +17.48% | +25.42% / +24.25% | +17.42% / +17.53% | +8.22% / +14.07% |
| ss R | fall | +13.00% / +14.34% | +3.19% / +4.42% | -1.02% / +3.99% | -2.73% / +3.70% | +21.75% / +22.77% | +18.74% / +20.88% | +23.99% / +22.48% | +12.06% / +13.73% |
| ff R | rise | +10.95% / +14.16% | +0.42% / +3.33% | -2.36% / +8.28% | -2.34% / +9.71% | +10.55% / +19.59% | +19.92% / +24.62% | +12.43% / +19.91% | +10.17% / +17.06% |
| ff R | fall | +10.96% / +17.33% | +2.38% / +8.27% | -1.48% / +9.07% | -2.52% / +9.38% | +13.79% / +22.14% | +17.32% / +24.29% | +13.19% / +20.02% | +11.28% / +15.92% |

A library with no inverter larger than INVx1 uses for `small_to_large` its cells whose written input capacitance exceeds INVx1's. Where it has none either, the path cannot be built. That is an error naming the library, and the step fails once every other path has been timed and the reports are written.

Each stage's delay runs from 50% at its input to 50% at its output, so you can see which stage carries the error. OpenSTA's stage delays come from its JSON path (`report_checks -format json`), which gives each arrival to four significant digits. The path delay that is judged comes from the full report, to 0.1 fs, and must agree with the JSON path to 0.1%. ngspice measures the 50% crossing of every stage net with a `.meas`, and the solver reads the same crossings from its own trace. A report section, pin or figure that is missing or does not parse fails the step. ngspice runs each deck at reltol 1e-5. A deck whose operating point does not converge there (`fanout_4`, `fanout_4_light` and `fanout_4_open` of R in the CI sample) runs again at 1e-4, and the report names it. In an earlier run (prove-paths-20261220T220228Z-2f2a55cd), the nine other paths of the CI sample, whose side loads were open then, were run again at 1e-4 outside the flow, and those runs were not kept. Their path delays lie within 3e-6 of those at 1e-5, and their stage delays within 0.1 fs.

`build/reports/prove_paths/paths.CORNER.txt` and `paths.CORNER.json` hold every path, edge and stage with the run id. `paths.CORNER.txt` names each stage's side loads with the capacitor on each one's output, or `(open)`. Each row of `paths.CORNER.json` is marked `"gate": true` or `false`, and gives its stage count under `stages` and each stage's delays and side loads (cell, `load_ff` and `gates_behind`) under `stage_delays`. Any path that could not be built is listed under `not_built`. `build/reports/path_misses.CORNER.txt` holds one line for each library whose gate path misses, keyed as `pifan_ci:liberty:*_ASAP7_75t_R/tt/present` with the worst gate path and edge (by its share of its own bound), the OpenSTA and ngspice delays, the error, the bound, the kit's delay and error where the kit's library was timed, and the run. Where every library of a signoff corner misses, the corner is left with no library, and one line keyed by the corner alone (`pifan_ci_corners:liberty:ss/present`) gives each library's figures. The step times every library and path after a miss. A library whose gate path misses must be left out of the signoff configuration that the flow configuration's `signoff` key names (dropped from every corner's `lib` list), and its line must stand in `signoff/pending`, which `make pending` checks. The step exits non-zero at the end if a library that misses is still in a `lib` list, or if a path could not be built. `pifan report histograms` bins the gate rows of each corner's `paths.CORNER.json` and lists the rows marked `"gate": false` below the histogram, so a miss of a probe is not counted in its overflow.

## Grids

The grid of each cell starts from the kit Liberty table of the same cell. `make grids` fills three points into each interval, and adds a point to any interval where bilinear interpolation misses the solver by more than 1.5% or 0.5 ps. Then it simulates the centre of every interval of that grid, as characterisation will, and splits each slew and load interval whose centre misses, for up to three rounds. The result goes to `configs/grids/CORNER_SUPPLY/CELL.toml` with a note naming its generator and run. CI characterises on the committed grids and simulates the centre of every grid cell in every delay and transition table. A cell whose table misses there by more than 1.5% or 0.5 ps is left out of the library and written to `build/reports/misses.CORNER.txt`. The grids of another corner are refined from that corner's kit tables, for example with `make grids CONFIG=configs/release_ss.toml`.

## Pending list

`signoff/pending` holds a row for every cell, library or fit that is left out with its error, and for every part of the plan that is not built yet, each with its reason. A row is a key, two spaces and the reason. A key such as `pifan_ci:liberty:CELL/tt/present` is signoff's. It starts with the flow configuration's `signoff` key, which names the signoff configuration, and a supply other than the kit's is a corner of its own (`tt_0p80v`). A library whose timed path misses is dropped from its corner's `lib` list in that signoff configuration, and its cells are listed as `pifan_ci_corners:liberty:*_ASAP7_75t_FLAVOUR/CORNER/present` (for the release `pifan:...`) with the path's error. A corner that is left with no library stands as `pifan_ci_corners:liberty:CORNER/present` instead, with the error of each of its libraries. A key that starts with `plan:` is the project's own and names work not yet built.

A gate is never pending. `pifan check-pending` fails on a row whose key names a prove step (the check `prove` or the word `prove` in the item), the kit median (the check `reference` or the word `median`) or a timed path (the word `path` or `paths`), and gives the row's line. Words are compared whole, so an item such as `improved_grid` or `datapaths` is allowed. A gate that misses leaves out the part it judges, and that part's row carries the gate's figure. `pifan check-pending` also fails when a miss of this run has no row, and `make test` runs it on the misses of the CI sample at every corner. No release is cut while the list holds a row.

## Tests

`make test` runs the Catch2 suites in three passes: `[kit]`-free unit tests first, then the tests that read the kit or the swept tables, then the flow. Test inputs that the project writes are in `tests/cases/`, among them two small device tables made by `pifan sweep --coarse --tables tests/cases/device`. Files taken from elsewhere, such as the excerpts of a signoff run that the histogram tests read and an OpenSTA path report that the path tests read, are in `tests/fixtures/`. The shell tests in `tests/scripts/` run after the unit tests. `test_pin_capacitance.sh` runs the readers' pin capacitance check on `tests/cases/sta/pin_capacitance.lib`, which must pass, and on `pin_capacitance_range.lib` and other faulty copies, which must fail. The path tests run `sta/time_path.tcl` on `tests/cases/sta/time_path.lib`, one inverter with made-up tables, with a good side load file and with missing and faulty ones, which must stop OpenSTA. `test_release.sh` runs `scripts/release.sh` on a temporary copy of `tests/cases/release/pending`, with `tests/cases/release/stand_in.sh` in place of pifan's runs, the readers and signoff (the script takes them from `PIFAN`, `READERS` and `SIGNOFF`), and checks that every step runs at tt, ss and ff. The signoff list test reads each signoff configuration with the limits file that it includes, and finds on the faulty copies in `tests/cases/signoff/` a library that no corner reads and that has no pending row, a cell left out of `[library] cells`, a corner with no `lib` and no row, and a corner that is named or heated as no kit corner is. The planted faults in `tests/faults/` are applied by `signoff` to a copy of the project: `drain_current_x1000.patch` must be caught by the arcs check on the library that the fault build writes (`make fault-lib`), and `swap_n_p_tables.patch` by `pifan prove devices`.

## Comparing libraries

`pifan compare-libraries BEFORE AFTER` compares every cell_rise, cell_fall, rise_transition, fall_transition, rise_power and fall_power table of two sets of libraries point by point, where each side is a Liberty file or a folder of them. It prints the run that wrote each library and the largest change of each kind of table, and it fails when any point has moved by more than `--limit` percent (0.1 by default). A delay or transition is judged against its own value and an energy against the largest magnitude of its table, because an energy near zero can change sign. A library, cell, group or table on one side only, an index that differs, a value that is not a finite number or a file that does not parse also fails the comparison. You copy `build/liberty` aside before a change to the solver and compare it with the libraries that the changed solver writes.

## Benchmark

`make bench` times the first arc of INVx1, NAND2xp33, AOI22xp5 and MAJx2 (input rising, 20 ps, 2.88 fF, 0.70 V) in the solver and as an ngspice batch process on the same cell, ramp and load, one thread each. Both run the same window, which ends once the output is within 0.1% of its rail, so the delay and transition are complete. Each uses the step control of the proofs: the solver its own defaults, and ngspice reltol 1e-5 with its step held to a twentieth of the ramp or of the output transition, whichever is shorter. It then times every point of both delay tables of INVx1's first arc on its committed grid the same way, which is the comparison a library user makes. It names its run and prints the ratio of the two times from that run, for each cell and for the whole table. It is a benchmark, not a test.
