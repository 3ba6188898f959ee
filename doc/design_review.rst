Design review
=============

The plan was reviewed before any design work. The table
below keeps every finding with the case that failed, its severity, what was done, and the
test or run that covers it now. Where the part is not built yet, the row of
``signoff/pending`` that holds it is named instead.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NAND2xp33 M3 and NOR3xp33 M0 sit at vgs = vds = vbs = -0.70 V, outside tables that
       stopped at -0.25 V, so 761 of the 3,813 devices of the R netlist would leave the table.
     - high
     - vgs and vds are swept from -1.15 V to 1.25 V with no source and drain symmetry
       assumed.
     - ``test_characterize`` "Truth tables of NAND2xp33 and NOR3xp33 in every flavour";
       ``pifan prove devices`` checks every table at -0.70 V in all three voltages;
       ``test_netlist`` counts the 761 devices.
   * - R2
     - NOR3xp33 (r29 on Y) and MAJx2 hold 1e-5 ohm resistors, so a fixed 1e-12 A residual
       could never be met.
     - high
     - Residuals are judged against 1e-4 of the largest current into the node plus 1 pA,
       updates against 1e-4 of the node voltage plus 1 uV, and every resistor is kept.
     - ``test_characterize`` "NOR3xp33 and MAJx2 converge in DC and transient on the swept
       tables"; ``test_solver`` "Newton judgements just past each tolerance".
   * - R3
     - A transient stopped 1% from the rail leaves rise_power near -0.14 fJ where the kit
       has 0.086 fJ (INVx1_R, 80 ps, 46.08 fF).
     - high
     - The run goes on until the output is within 0.1% of its rail and the supplies are
       back within 1% of leakage, and the energy delivered to the load,
       C_L VDD (v_end - v_start), is subtracted on the charging edge only.
     - ``test_solver`` "Supply energy of an ideal capacitor load by hand calculation";
       ``pifan prove power`` compares rise_power and fall_power with ngspice.
   * - R4
     - Error shares added to 7.5% against the 5% bound; at INVx1 (5 ps, 0.72 fF) the solver
       and interpolation shares alone exceeded the 2 ps floor.
     - high
     - 0.5% for the tables, 3% or 1.2 ps for the solver, 1.5% or 0.5 ps for
       interpolation, with grid points inserted at that bound.
     - ``pifan prove devices``; ``pifan prove solver``, which holds every point to the
       specification's 5% or 2 ps and to the solver's share of 3% or 1.2 ps; the midpoint
       check of ``pifan characterize``; signoff arcs.
   * - R5
     - Each planted fault rebuilt its libraries on the dense grid, so CI came to about 67
       minutes.
     - high
     - Grid refinement is ``make grids`` with its result committed, and each fault build
       characterises INVx1 alone (``make fault-lib``), on its committed grid rather than the
       kit's 7 x 7 grid (P6, R2-11).
     - The timed CI run on two cores, reported in ``doc/results/ci.md``.
   * - R6
     - One signoff configuration cannot judge both the CI sample and the release, and a
       pending row of one must not stand for the other.
     - high
     - ``signoff/pifan_ci.toml`` and ``signoff/pifan.toml`` share
       ``signoff/pifan.limits.toml``.
     - ``test_liberty`` "signoff/pifan_ci.toml lists exactly configs/ci.toml" and the same
       for the release; ``signoff run signoff/pifan_ci.toml`` in CI. The release run is
       held by ``plan:release:timing``.
   * - R7
     - Swapped n and p tables change no function and move INVx1's light-load delays by
       0.9 ps, inside the 2 ps floor.
     - medium
     - The swap fault is judged by ``make prove-devices`` (``pifan prove devices``), the
       current fault by ``fails = "arcs"``.
     - Both ``[[fault]]`` entries of both configurations; both caught in the signoff run
       of ``doc/results/issue2.md``.
   * - R8
     - The function check ran before the sweep, so a clean tree had no tables for it.
     - medium
     - Names are checked first, functions after the sweep (``make functions``).
     - CI on a clean clone.
   * - R9
     - The sizer counted each stage once in the energy, missing 72.5 of 246.7 units of gate
       capacitance for branching 5 and 3.
     - medium
     - The energy counts the off-path branch inputs. The worked example keeps the
       document's formula and is solved again with the branch inputs counted.
     - ``pifan prove chain`` compares the simulated supply energy of every sized design
       with the model's E (bound 20%); ``test_sizer`` checks E with and without the
       branch term against the formula.
   * - R10
     - The continuous chain scaled nfin but not the parasitics (11.7 fF against 17.4 fF at
       x = 28).
     - medium
     - A size x is x parallel copies: nfin and capacitors times x, resistors over x.
     - ``test_netlist`` checks the scale at x = 3; ``test_fit`` "An inverter at size 3
       matches three parallel copies" compares the DC point, one delay and the input charge
       (charge over swing) with three copies, on the solver and in ngspice.
   * - R11
     - The worked example's sizes cannot be timed on libraries of INVx1, INVx2 and BUFx8
       alone.
     - medium
     - The inverter family is characterised, and a stage above INVx13 is split.
     - ``pifan prove snapped`` times the sizes-alone design of the R flavour, snapped to
       the kit inverters, by OpenSTA on the Liberty against ngspice on the kit netlists;
       ``pifan prove paths`` times a path through every written cell.
   * - (open)
     - Whether a run at 0.45 V with the largest load settles (left out of the first review
       because it was not measured).
     - low
     - A transient is bounded by its step count alone.
     - ``test_characterize`` "The slowest INVx1 run at 0.45 V settles within the step
       count": 132 and 121 accepted steps.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Result
     - What was done
     - Covered by
   * - 1
     - A class of arcs given a bound up to twice the specification's would ship arcs with
       9% error as signed off.
     - fixed
     - No class takes a wider bound. Every arc is held to 5% or 2 ps, and a cell that misses
       is left out of its library and listed with its error.
     - ``test_liberty`` "signoff configurations widen no bound".
   * - 2
     - Energy and leakage had no gate, so a halved integral or swapped rise and fall tables
       would ship at the supplies without kit tables.
     - fixed
     - ``pifan prove power`` compares rise_power, fall_power, the pin capacitance range and
       the leakage of every state in the written Liberty with ngspice on the kit netlist
       (5% or 0.001 fJ, 2%, 5%).
     - ``make prove`` in ``make test``; ``test_prove`` "[power]" catches a factor of 2 and a
       swapped edge.
   * - 3
     - A 1e-5 ohm resistor's current moves in steps of about 11 pA at 0.7 V, so a quiet node
       behind it cannot meet the 1 pA floor.
     - fixed
     - A resistor below 0.1 ohm gets its own current unknown, used in the node sums and the
       supply current, and the 1 pA floor is kept.
     - ``test_solver`` "A quiet node behind 1e-5 ohm keeps its leakage exact": the plain
       conductance does not converge, the current unknown gives 17.7 pA.

Review of the chain model change
--------------------------------

The first-order model's testbench shaped the input with inverters that drive only the
next stage, and its model missed real chains by 36%. The plan moved the fit onto chains
and added ``pifan prove chain``, and the change was reviewed by one reviewer who had no
part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - C1
     - A stage's delay depends on its driver's fanout as well as its own, so a fit on chains
       of equal fanout predicts a rising chain 21% high and the document's chain driven by
       an FO1 stage 15% high.
     - high
     - The chain model d = a + b f + c p + e sqrt(p f) is fitted over one-stage chains in
       which the driver's fanout p and the stage's own fanout f (1 to 24, within a
       neighbour ratio of 5) and its load's fanout (1, 8) vary independently, at four
       supplies (D2, D3). The load's fanout moves a stage by at most 1.7% (R), 5.1% (L) and
       7.7% (SL) in the chain fit of ``doc/results/first_order_model.md``, and no chain
       misses on that account, so it is left out.
     - ``pifan prove chain``: in run prove-chain-20261220T112056Z-62ab4a04 the rising chain
       (fanouts 2, 8, 4) lies within 1.4% of ngspice in every flavour, and every chain
       within 8.3%, against up to 45.5% for the document's model.
   * - C2
     - The chain gate drove stage 1 at its own fanout only, where the driver term cancels.
     - medium
     - The driver's fanout is an input of the chain model and of every chain, and the
       document's chain runs with drivers of fanout 1 and 4.54 at 0.70 V and 0.55 V.
     - ``pifan prove chain``.
   * - C3
     - The FO4 comparison with the logical-effort set-up passes for a gamma eight times off,
       so it does not guard gamma.
     - medium
     - The comparison is not used. Uniform chains at fanouts 2.5 and 7 are proved.
     - ``pifan prove chain``.
   * - C4
     - The energy used the delay-fitted gamma (0.447) as the self-load ratio, where charge
       over swing gives 0.767.
     - low
     - The sizer's energy takes the measured capacitance ratio, which the first-order
       report gives beside gamma.
     - ``pifan prove chain``: the simulated supply energy of each sized design against
       the model's E.
   * - C5
     - Gamma was compared with unlike figures: 2.478 on the old bench, 1.333 with a 1 ps
       ramp, 0.447 on the chain, against a capacitance ratio of 0.767.
     - medium
     - Gamma is reported beside C_out/C_in and not held to it, and the three gamma rows
       have left ``signoff/pending``. On the uniform chain gamma is 0.447 (R), 0.439 (L)
       and 0.442 (SL) against ratios of 0.767, 0.760 and 0.756.
     - The first-order report, ``doc/results/first_order_model.md``.

Building the chain model turned up two more cases, kept here with their results.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - C6
     - Shaping stages whose side loads drive nothing make the driver slower than a chain
       stage of the same fanout, because an unloaded inverter's output swings fast and
       doubles its gate-drain charge. A chain model fitted on such a bench predicted every
       chain of ``configs/chains.toml`` high, by up to 13% (R, uniform chain at fanout 7:
       159.4 ps against 141.1 ps), in the prove chain run of that bench, whose record was
       replaced by the runs of the fix.
     - high
     - In ``decks/chain.sp`` every side load and branch drives a load of its own with the
       fanout of the stage it stands for. The document's bench, ``decks/fanout.sp``, keeps
       the plan's form.
     - ``pifan prove chain``.
   * - C7
     - The tp0 cross-check compared the intercept with the inverter driven by an FO1 stage
       and driving nothing. On the chain bench the intercept is the limit of a chain
       whose driver is also unloaded, that is a step input, and even against that run the
       line through f = 1 to 8 lies 19% (R) to 26% (SL) below it.
     - medium
     - The run with no load takes a 1 ps ramp. Its delay is reported beside tp0 and not
       held to it (D12).
     - ``test_fit`` "The report prints the figures of the fit file at its digits".

Review of the chain model, the sizer and the release work
--------------------------------------------------------

The chain model, the sizer with its worked example, the snapped design on kit cells, the
error histograms and the CI sample were reviewed by one reviewer who had no part in them
and saw only the requirements and the plan. The reviewer ran ngspice on the rendered
chain decks and characterised AOI22xp5_R alone. Every result below that names no other
run is from the runs of ``doc/results/first_order_model.md`` and
``doc/results/chain_sizer.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - D1
     - The driver of stage 1 fans out 4, and its three other inputs snapped to INVx3, which
       the CI sample lacked, so ``prove snapped`` would have stopped in CI. The last stage
       (7.05) sat 1.7% above the snap point between INVx6 and INVx8 by fins.
     - high
     - The driver's other inputs are INVx1 cells when they come to a whole number, and a
       cell's size is its input capacitance over INVx1's by charge over swing on the
       solver (INVx8 7.38, not 8). ``prove snapped`` stops, naming the cell, when the
       library lacks one it uses, and the CI sample holds them.
     - ``make first-order`` in CI; ``test_prove`` "[snap]".
   * - D2
     - The FO4 law alone scales a stage's delay over supply. In the review's own runs the
       falling chain (driver 8, fanouts 8, 3, 2) was 11.4% below ngspice at 0.55 V and
       13.6% at 0.45 V on R, and a chain at fanout 1 was 10.1% below at 0.45 V on SL.
     - high
     - The stage sweep also runs at 0.45, 0.55 and 0.90 V, and each coefficient over the
       law's ratio is interpolated between the swept supplies. In two sweeps of R made for
       this (runs fit-chain-20261220T103843Z-da675b37 at 0.70 V and
       fit-chain-20261220T103654Z-df114945 at 0.45 V, fanouts 1 to 24), a stage's delay grew
       by 2.4 to 4.7 times from 0.70 V to 0.45 V, where the law gives 2.95, which one factor
       cannot follow.
     - ``pifan prove chain``: the falling chain at 0.55 V and 0.45 V and the chain at
       fanout 1 at 0.45 V in every flavour.
   * - D3
     - Over fanouts of 1 to 24 the unweighted fit left single stages up to 9.8% off (SL,
       p = 1, f = 1, n = 8), and a chain whose fanouts swung between 1 and 24 missed
       ngspice by 11% at 0.70 V.
     - medium
     - The fit weighs relative errors, and the range gained a neighbour ratio: a stage's
       fanout lies within 5 times its driver's either way. At a ratio of 8 a chain swinging
       between 3 and 24 still missed by 10.6% at 0.45 V, because a stage remembers the slope
       of the stage before its driver, which the model does not carry. The sweep holds only
       the pairs within the ratio, and the sizer keeps to it.
     - ``pifan prove chain``: chains swinging between 1 and 5, 5 and 24, and 4 and 16, at
       0.45, 0.70 and 0.90 V; ``test_sizer`` "The sizer keeps each stage within the
       neighbour ratio of its driver".
   * - D4
     - The energy bound of 20% could not catch the off-path branch inputs, which are 10% to
       22% of the sized designs' energy.
     - medium
     - The bound is 10%. The worst error of the model's energy was 6.1% (R, the supply-alone
       design at 0.586 V).
     - ``test_fit`` "The energy check is 10%, just past it both ways, and catches a dropped
       branch term"; ``pifan prove chain``.
   * - D5
     - Eighteen cells in the CI sample, with AOI22xp5 in every flavour, would take about
       12 minutes of the 15 that the plan gives characterisation on two cores.
     - medium
     - The sample is the four inverters of the snapped design with NAND2xp33 in R, INVx1
       with NAND2xp33 in L and INVx1 with AOI22xp5 in SL, through a list of cells by
       flavour. The time of CI is measured on two cores and given in ``doc/results/ci.md``.
     - The timed CI run.
   * - D6
     - ``--designs`` defaulted to build/sizer whatever ``--build`` said, so a run in
       another build folder read the designs of build/.
     - medium
     - The default follows ``--build``.
     - ``make first-order BUILD=...`` on a clean clone.
   * - D7
     - The documents gave the older range and figures, and promised committed reports that
       did not exist yet.
     - medium
     - Every report is made again from one run and committed with the run's identifiers.
     - ``doc/results/``.
   * - D8
     - The prove-step histograms pooled the flavours, named no run, counted prove fit's
       worst points twice and left out the chain energy checks.
     - medium
     - Each step's section names its run, a report with points is read by them alone, each
       entry is labelled by its cell, library or chain, and the energy checks carry a
       ratio. The flavours stay pooled within a step, and the section says so.
     - ``test_report`` "Every ratio of a prove report is read, nested or not".
   * - D9
     - The arc histogram counts a table inside ngspice's span as no error, which could hide
       a miss against the slowest side state of a ``when`` that allows several.
     - low
     - None needed: every ``when`` that Pifan writes names every other input, so it allows
       one state, and the span is that state's own ways there.
     - ``test_liberty`` "Every timing group's when allows exactly one side state".
   * - D10
     - A driver fanout of 1 made the snap fail on a size of 0; a size of 13.01 became two
       INVx6; snapping went by fins; parallel copies were never timed by OpenSTA.
     - low
     - The first three are mended. A design that needs parallel copies is not among those
       timed by OpenSTA, because the sizes-alone design of R needs none, and this stays
       open.
     - ``test_prove`` "A size above the largest cell is split into copies".
   * - D11
     - ``prove chain`` skipped designs marked infeasible, so a sizer that refused every mode
       would still pass.
     - low
     - ``pifan size`` fails when a mode of a flavour has no design, which the configured
       problem must have.
     - ``make first-order``.
   * - D12
     - The tp0 check compares the intercept of a line fitted over f = 1 to 8 with INVx1
       alone, which C5 found unlike for gamma, so its rows can never leave the pending list.
     - low
     - The plan changed on this case (T2 of its review). The check and its three rows of
       ``signoff/pending`` are gone, and the unloaded delay is reported beside tp0 without
       a bound, as gamma is beside C_out/C_in. ``pifan prove fit`` evaluates tp0, gamma,
       Kd, Von and alpha_d as written in ``build/fit/first_order.json``, the file that the
       report prints, at the proof points against ngspice.
     - ``pifan prove fit``; ``test_fit`` "The file's figures pass prove fit, and a doubled
       tp0, gamma or Kd misses" and "The report prints the figures of the fit file at its
       digits".

Changes to the plan
-------------------

These changes were made while building the first cells. P1 to P6 are reviewed in the next
section, P7 to P9 are what was done on its findings R2-6, R2-1 and R2-2, and P10 and P11
have a review of their own at the end.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Change
     - Reason
   * - P1
     - The sweep runs 1000 fins and divides by 1000. ``pifan prove devices`` runs its
       reference with 100 fins and reltol 1e-12. A current below 1% of the on-current is held
       to 5% of itself but never to less than 1e-14 A, and a charge to 0.5% of the on-state
       gate charge.
     - One fin reads its drain current through a 1 mohm internal resistor, which ngspice
       resolves to about 1.1e-13 A, and ngspice's abstol is 1e-12 A, so a one-fin sweep
       missed its own reference by up to 1.2e-12 A at 1e-11 A. Where ngspice returns exactly
       zero (bulk current) no relative bound can be met.
   * - P2
     - vbs reaches 0.40 V instead of 0.10 V.
     - An internal node of MAJx2_R rises above VDD during an edge: 0.105 V was where the old
       limit stopped the run, and the peak is 0.248 V at 0.70 V and 0.259 V at 0.80 V (5 ps,
       1.44 fF, found by the review below).
   * - P3
     - The supply and input charges are integrated by the integrator's own rule.
     - A quadratic rule on the samples missed C V^2 of an RC load by 0.3%, which is 0.07 fJ
       at 22.5 fJ against an internal energy of 0.1 fJ.
   * - P4
     - Pin capacitance is written as the largest charge over swing of the grid, with the
       range from the smallest. The charge is counted from the start of the input ramp to
       the end of the run, when the output has settled.
     - The kit writes the largest, and signoff compares one point of its own choosing. The
       kit counts over the ramp alone, which gives a wider range (0.453 to 0.620 fF for
       INVx1_R against 0.6151 to 0.6152 fF settled).
   * - P5
     - A library of inverters alone is mapped by Yosys with ``techmap`` onto its inverter.
     - ABC stops with "Current library is not available" when no two-input cell exists.
   * - P6
     - The fault builds compile the ``pifan`` command alone and reuse a compiler cache kept in
       the build folder (``make pifan``), and characterise INVx1 on its committed grid.
     - A copied CMake tree names the old paths and must be configured again, which took
       85 s on two cores without the cache. The tests embed the project's folder, so they
       miss the cache in a copy.
   * - P7
     - The midpoint check simulates the centre of every cell of every delay and transition
       table.
     - The diagonal cells of a grid that doubles in both axes all have the same ratio of slew
       to load, and miss the worst cells (review finding R2-6).
   * - P8
     - A reference deck writes each resistor below 0.1 ohm as a 0 V source, and the solver
       reads such a source inside a subcircuit as a short with its own current.
     - ngspice has the rounding of case 3 of the second review: with the 1e-5 ohm resistors
       in place, MAJx2_R fails its operating point at reltol 1e-5, and NOR3xp33_R's
       leakage currents miss their own sum by 5.4 pA of 96.4 pA.
   * - P9
     - Every deck sets ``.temp``, and the ngspice runner fails a run whose log reports
       another analysis temperature.
     - ngspice runs at 27 C by default, which moves a fin's off-state drain current by 6.6%
       (16.6 pA at 25 C, 17.7 pA at 27 C).
   * - P10
     - After refinement, ``make grids`` characterises the refined grid for timing, simulates
       the centre of every grid cell as characterisation does, and splits each slew and load
       interval whose centre misses at that centre, for up to three rounds of splits. The
       grid after the last split is checked once more.
     - A point that refinement adds splits an interval at a dense point, and the centres of
       the two new intervals are not dense points. At 0.80 V NOR3xp33_R missed the midpoint
       check by 0.53 ps over 0.5 ps (rise_transition, 65 ps, 0.54 fF, between the added
       60 and 70 ps) and was left out. With the centre check its grid gains 65 ps and
       0.54 fF and the cell is written.
   * - P11
     - Each flow configuration names its signoff configuration (``signoff``), and a cell left
       out is keyed ``NAME:liberty:CELL/CORNER/present`` with the corner of its supply
       (``tt`` at 0.70 V, ``tt_0p80v`` at 0.80 V). A configuration with no ``signoff`` key
       stops characterisation before any run.
     - The key named ``pifan_ci`` and ``tt`` for every configuration and supply, so a cell
       left out of a release library at 0.80 V had a key that signoff never reads.

Review of the changes
---------------------

The changes P1 to P6 and the grid and midpoint rules were reviewed by one reviewer who
had no part in them and saw only the requirements and the plan. Each finding was worked
with the reviewer's own ngspice runs of the kit netlists.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - R2-1
     - ngspice's leakage of NOR3xp33_R (A=B=C=0) is 96.4 pA with r29 in place and 101.9 pA
       with it shorted; its currents miss their sum by 5.4 pA. MAJx2_R fails its operating
       point in two to four of eight states.
     - high
     - P8. ``pifan prove power`` also fails a reference whose source currents miss their sum
       by more than 1% of the VDD current plus ngspice's abstol of 1 pA.
     - ``pifan prove power``; ``pifan prove solver`` and ``pifan prove effort`` run every
       state of MAJx2 and NOR3xp33 in ngspice.
   * - R2-2
     - ngspice defaults to 27 C; the plan's 17.7 pA and 6.0 pA are 27 C figures.
     - medium
     - P9. The figures in the plan stay as they are, and this row records that they are
       27 C figures.
     - ``test_spice`` "a deck must set its temperature" and "every deck template sets the
       temperature".
   * - R2-3
     - ABC stops on {INVx1, NAND2xp33} and fails an assertion on the release set without
       NAND2xp33, though XOR2xp5 has two inputs.
     - medium
     - ``sta/check_readers.sh`` uses ABC only for a library with an inverter, a buffer and a
       NAND2 or NOR2, else techmap, and prints the mode.
     - ``make sta``.
   * - R2-4
     - The window of charge over swing was not defined.
     - medium
     - P4 states it; ``pifan prove power`` and signoff use the same window.
     - ``pifan prove power``.
   * - R2-5
     - fall_power of NAND2xp33 A is -0.0153 fJ, so a 0.005 fJ floor allowed 33%.
     - medium
     - The floor is 0.001 fJ; ngspice resolves these energies to about 0.0003 fJ.
     - ``test_prove`` "energy bound is 5% with a 0.001 fJ floor".
   * - R2-6
     - On INVx1_R's kit grid the worst cell centre (160 to 320 ps, 2.88 to 5.76 fF) misses by
       1.97 times the bound, while the worst of the diagonal set misses by 1.74.
     - medium
     - P7.
     - The midpoint check of ``pifan characterize``; ``test_characterize`` "Midpoint cells of
       a grid".
   * - R2-7
     - ccache hit no object in a copy outside the project in the reviewer's test.
     - medium
     - ``CCACHE_NOHASHDIR`` is set, the fault builds compile ``pifan`` alone, and ``make
       pifan`` prints the hit count. A copy in ``/var/tmp`` hit 47 of 60 objects with the
       tests, whose misses are the objects that embed the folder.
     - The fault build logs of the CI signoff run.
   * - R2-8
     - P2's figure understated the overshoot.
     - low
     - P2 corrected. Every sensitising arc of the release cells at 0.80 V, 5 ps and the
       smallest load stays inside the tables. Non-sensitising states of NOR3xp33 at 0.80 V
       reach vds -1.159 V, which no arc simulates.
     - ``test_characterize`` "Every arc of the release cells stays inside the tables at
       0.80 V".
   * - R2-9
     - Per-edge energy does not follow the kit's per-pin convention (INVx1: 0.234 and
       -0.056 fJ against the kit's 0.084 and 0.097 fJ), though the sums agree.
     - low
     - Energy is never compared with the kit per edge; signoff compares rise plus fall.
     - signoff arcs (energy item).
   * - R2-10
     - qb holds a constant -7.0e-21 C a device that does not grow with fins.
     - low
     - None needed: the constant changes no current. ``test_device`` reports qb apart and
       checks that its differences scale.
     - ``test_device`` "currents and charges scale with nfin".
   * - R2-11
     - On the kit's 7 x 7 grid INVx1's interpolation alone reaches 3.0%, so a clean fault
       build could fail arcs.
     - low
     - P6: the fault build characterises INVx1 on its committed grid.
     - signoff faults, whose clean run must pass.
   * - R2-12
     - A tighter abstol (1e-13) stops 247 of 625 INVx1 transients in ngspice.
     - low
     - No reference deck tightens abstol.
     - The decks in ``decks/``.

Review of the release supplies
------------------------------

The changes P10 and P11 were reviewed by one reviewer who had no part in them and saw only
the requirements, the plan and the text of the two changes. The reviewer checked the
NOR3xp33_R case with one ngspice run of the kit netlist at 0.80 V, in a folder of its own that was not kept (a 5 x 5 sweep of 60 to
70 ps and 0.36 to 0.72 fF), which gave a centre miss of 0.535 ps and, after one split, a
largest miss of 0.25 ps.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - R4-1
     - An interval made by a split is judged at its centre only. In the split cell of 60 to
       65 ps and 0.36 to 0.54 fF of NOR3xp33_R at 0.80 V, (60 ps, 0.45 fF) misses by
       0.25 ps while the centre misses by 0.14 ps.
     - medium
     - No change. Both misses are inside the 0.5 ps that the interpolation share of the
       error budget allows, and signoff judges every table between grid points against
       ngspice with the whole 5% or 2 ps.
     - ``signoff run signoff/pifan.toml`` (arcs, between points).
   * - R4-2
     - The change did not say what a row of a left-out cell carries, that a failed run
       writes none, or that CI fails on a miss that signoff/pending lacks.
     - medium
     - Already so. Each miss carries its table, arc, side state, point, error and bound. A
       run that fails stops its step with no row. ``make pending`` fails when
       build/reports/misses.txt holds a key that signoff/pending does not.
     - ``pifan check-pending`` in ``make test``; ``test_prove`` "a miss must stand in the
       pending list".
   * - R4-3
     - The grid after the third round of splits could be written unjudged.
     - low
     - Already so. The loop checks the grid once more after the last split. A grid that
       still misses is written as it stands, its cell is left out by characterisation, and
       the grid step's log says so.
     - ``test_characterize`` "A missed centre splits its slew and load interval at that
       centre".
   * - R4-4
     - The corner-name test might cover the release configuration only.
     - low
     - Already so. Both flow configurations are held to the signoff file they name, and
       every corner that gives a supply is held to the corner name of its pending keys.
     - ``test_liberty`` "signoff/pifan_ci.toml lists exactly configs/ci.toml" and
       "signoff/pifan.toml lists exactly configs/release.toml".
   * - R4-5
     - The number of grid points has no bound of its own.
     - low
     - No change. Each round at most doubles an axis's intervals and there are three
       rounds. CI's time is measured on every landing.
     - ``doc/results/ci.md``.
   * - R4-6
     - It was unclear at which supply a grid is checked.
     - low
     - Already so. Each supply has its own grids in ``configs/grids/tt_0pNNv/``, refined
       and checked at that supply.
     - The committed grids.
   * - R4-7
     - A centre run that fails in the grid step.
     - low
     - Already so. A failed run stops ``make grids`` with the cell, arc and point and is
       never counted as a miss.
     - ``test_solver`` "Step and Newton limits just past the count".


Review of the pin capacitance, corners and multiple-input switching changes
---------------------------------------------------------------------------

After the first release the plan changed the written pin capacitance to the charge that a
driver sees by its own 50% point, made the timed paths a gate of every library, and planned
the SS and FF corners and multiple-input switching. One reviewer who had no part in the
change read the requirements and the plan, and ran ngspice and OpenSTA on the cases of T1
and T4.

.. list-table::
   :header-rows: 1
   :widths: 7 33 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - T1
     - OpenSTA times a max path with the upper end of ``rise_capacitance_range``. On
       INVx1_SL at 0.70 V the written FO4 value is about 0.50 fF, the grid's upper end
       0.626 fF and the full charge 0.661 fF, so a range would bring back 79% of the Miller
       excess.
     - high
     - Each input pin carries one value for each edge (``rise_capacitance``, ``fall_capacitance``,
       and ``capacitance`` as the larger), taken at the cell's FO4 point, and no range. The
       smallest and largest values over the grid go to the cell's report.
     - ``make sta``: ``sta/check_pin_capacitance.tcl`` requires ``report_net`` to give each
       net loaded by one pin the written value as both its least and greatest, and
       ``tests/scripts/test_pin_capacitance.sh`` requires a Liberty with a range to fail it;
       ``pifan prove paths`` times the fanout-of-4 path of every library.
   * - T2
     - A refit of tp0 and gamma to ngspice's delays, held to 3% a parameter, fails a solver
       1% fast at f = 1 and 1% slow at f = 8, and a fault in the shared fitter passes twice.
     - medium
     - ``pifan prove fit`` reads tp0, gamma, Kd, Von and alpha_d from
       ``build/fit/first_order.json`` before any run, stops on a missing or garbled figure,
       and evaluates the model as written at the proof points against ngspice. The tp0
       cross-check and its three pending rows are gone; the unloaded INVx1 delay is
       reported beside tp0 with no bound.
     - ``test_fit`` "The file's figures pass prove fit, and a doubled tp0, gamma or Kd
       misses", "A garbled or missing fit file stops prove fit" and "The report prints the
       figures of the fit file at its digits".
   * - T3
     - A corner dropped for a path miss was never built or timed again, so its error went
       stale and the next release passed with the figure on the list.
     - medium
     - A library is dropped by its flavour's cell rows. ``make release`` (scripts/release.sh)
       still characterises, proves and times it, rewrites the row's reason from that run
       with ``pifan check-pending --rewrite``, and ends non-zero while any step fails. A row
       that holds a gate itself stops ``pifan check-pending``.
     - ``tests/scripts/test_release.sh``: a stand-in whose path still misses for a dropped
       library ends the release non-zero with the row rewritten; ``test_prove`` "a row that
       holds a gate can't be pending".
   * - T4
     - NAND2xp33_R, A and B falling, 5 ps, 23.04 fF: the delay is 49.5% under the arc at
       zero skew and 38.9% at 60 ps, so a model fitted within three slews has no data where
       the effect ends.
     - high
     - Built. ``pifan mis`` sets each skew range from the ramp plus twice the larger delay or
       transition of the end arcs, widens it by 1.5 at most four times until both ends lie
       within 1% of the arc, and normalises the model's skew by it. Sixteen series-stack sets
       never reach 1%, because the stack node keeps the first input's charge for
       nanoseconds; they are left out and listed in ``signoff/pending``.
     - ``pifan prove mis`` on NAND2xp33_R at 5 ps, 23.04 fF and 60 ps skew: model 175.33 ps,
       ngspice 175.25 ps (prove mis run prove-mis-20261221T054022Z-e4e214a5 of the release); ``test_mis``
       runs the same deck on the solver and in ngspice; ``test_mis`` "a skew range just too
       short to reach 1% of the arc fails".
   * - T5
     - The CI budget added to 50 minutes against the plan's own 45, and left out the second
       simulations, so at the measured spread of 1.27 a run would reach 63 minutes.
     - medium
     - ``.ci/run`` prints each step's time in the order of the plan's table, and the corner
       models run in CI for the R flavour alone. The first clean-clone run with the corners
       took 4378 s on two cores, past the 45 minutes of the plan and the limit of 60, and
       stands in ``signoff/pending`` as ``plan:ci_budget:total``.
     - ``doc/results/ci.md``: the clean clone of commit d0000cf, step by step against the
       table; ``test_common`` "CI prints the pending list and each step's time".

Changes to the plan while building issues 14 to 16
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - ID
     - Change
     - Reason
   * - P12
     - Each input pin carries the capacitance at which OpenSTA's composition of an INVx1
       driver and the cell gives the simulated delay through both at the cell's FO4 point
       (the driver's delay and slew into an ideal capacitor C, then the cell's delay for a
       ramp of that slew). The charge to the input's 50% crossing (C50) and the full charge
       over swing stay in the cell's report. ``pifan prove power`` runs the same decks in
       ngspice and requires the delays at 0.98 and 1.02 of the written value to bracket the
       delay through driver and cell.
     - C50 gives the driver its right 50% delay, but the cell draws most of its Miller
       charge after that point, so OpenSTA's slews came out 15% to 40% fast: the sized
       design on kit cells missed by -12.8% and -14.9% (prove snapped run
       prove-snapped-20261220T230914Z-54e2e04f). The full charge times the small-to-large
       path 16% slow. With the composed value the CI libraries' gate paths lie within
       -4.8% and +2.5% (prove paths run prove-paths-20261220T235134Z-9d4ac5cb).
   * - P13
     - In the timed paths a side load drives an ideal capacitor of four times its own
       written input capacitance (``fanout_4``, ``branch``) or one of its own inputs
       (``fanout_4_light``); the off-path branches of a sized design carry the load of the
       path stage they copy, as in ``decks/chain.sp``. The path with open side loads is
       timed as a probe that decides nothing.
     - A gate with an open output switches during its input's ramp and draws its whole
       Miller charge before its driver's 50% point, which no single value written at the
       FO4 point stands for; no gate in a design has an open output.
   * - P14
     - A transition runs from the last crossing of the starting-side threshold before the
       delay crossing to the first crossing of the far threshold after it, in the solver,
       in the proof decks (from ngspice's written waveform, by the same function) and in
       the grid step.
     - XOR2xp5_R at 0.50 V stepped by 29 ps between neighbouring loads where a coupling dip
       reached the 90% threshold at one load and not the next.
   * - P15
     - The truncation error also judges each held node's delivered charge, against reltol
       of the largest charge that node has held plus 1e-21 C.
     - The supply rail of INVx5_SL at 0.80 V holds 321 aC during its falling edge and
       delivers 15 aC in all, so node voltages alone let the fall energy drift by 5 aC
       (0.0150 against ngspice's 0.0108 fJ).
   * - P16
     - The drain-current fault is judged by the fault build's command: characterisation
       stops at the first pin capacitance it cannot solve.
     - With a thousandfold drain current the composed delay no longer depends on the
       pin's load (0.232 to 0.234 ps over the bracket against 0.189 ps), so no Liberty is
       written for signoff's arcs to judge.
   * - P17
     - Three side copies of the cell share the pin in the pin capacitance deck, each
       driving half the cell's FO4 load, and the composition loads INVx1 with all four
       receivers, T(C) = d1(4C) + d2(s1(4C)). ``pifan prove power`` runs the same deck and
       composition in ngspice. With the copies the drain-current fault build finds every
       root again and writes its library, so that fault is judged by the arcs check once
       more and P16 no longer holds.
     - With one receiver the written value timed the stage whose side gates drive four
       times their input, and ``fanout_4_light`` of pifan_ff_0p77v_0c_R missed by -11.65%
       while ``fanout_4`` lay at -1.86% (prove paths run
       prove-paths-20261221T024441Z-f8adbbda). The copies put the value midway between
       the gate paths' lightest and heaviest side loads.
   * - P18
     - The switching model's fit adds grid slews and loads where its zero-skew delay misses
       the solver by 1.5% or 0.5 ps.
     - NAND2xp33_R, A and B falling, missed by -6.54% at 250 ps and 9 fF, between the
       fitted 40 and 320 ps.
   * - P19
     - Each side copy of the pin capacitance deck drives one of its own inputs.
     - At half the FO4 load ``chain_light_10ps`` of R at tt read -12.80%. Now L, SL and R
       at ff pass; R at tt and ss stay out.
   * - P20
     - Slews are taken at the kit's 10% and 90% with a derate of 1, and ``pifan
       check-thresholds`` compares every written header with the kit's.
     - Trip points of 5% and 95% (derate 1.125) made the written transitions 11% to 45%
       longer than their 10% to 90% time.
   * - P21
     - Pin capacitance is the larger of the arrival's and T_true's roots. A path edge on which
       the kit's own Liberty misses 10% on the same side is held to 20%.
     - With the balanced value ``chain_light_long_10ps`` of R at tt read -12.54%; the kit's
       library read +6.27%.

Review of the changes made while building issues 14 to 16
----------------------------------------------------------

One reviewer who had no part in the work read the requirements, the plan, its review and a
list of the changes P12 to P16, and ran short ngspice decks of the kit (7nm_TT, 25 C, one
thread) on the cases below. The reviewer's decks were not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - V1
     - The composed pin capacitance is exact where each receiver drives about four times
       its own input. One INVx1_R stage at 0.70 V whose three side INVx1 drive one gate
       each is -6.9% and -5.9% against ngspice, and with open outputs -9.5% and -8.0%. The
       open-output misses stood in the pending list, where no timed path may stand.
     - high
     - ``fanout_4_light`` (side loads driving one of their own inputs) is a gate path in
       every library beside ``fanout_4``. ``fanout_4_open`` is timed as a probe that decides
       nothing, and its rows left the pending list. The value is not re-centred over FO8
       to open, which the reviewer proposed, because the gate paths pass at the written
       point and the light end.
     - ``pifan prove paths`` (CI run prove-paths-20261221T012026Z-adeda365: ``fanout_4``
       -2.4% to -4.8%, ``fanout_4_light`` -7.3% to -9.5%, probe -10.4% to -14.3%);
       ``test_prove`` path verdict tests.
   * - V2
     - The sized designs' off-path gates drove four times their input in ``pifan prove
       snapped``, while the chain model's bench gives each branch copy the path stage's own
       load.
     - medium
     - Each off-path copy of a stage carries that stage's load, the rule of
       ``decks/chain.sp``. The driver's own side INVx1 keep four times their input.
     - ``test_prove`` snapped side loads on a made-up design of unequal sizes; runs
       prove-snapped-20261221T022501Z-495c6ea3 (-4.3%, -4.4%) and
       prove-snapped-20261221T023051Z-7cb1365f (-1.6%, -1.8%).
   * - V3
     - XOR2xp5_R B rising with A low at 0.80 V: C50 lies above the full charge, the bracket
       is 0.0022 fF wide and inverted, and the root lies ten widths out.
     - medium
     - The bracket takes the two ends in either order and widens until the sign changes,
       and a search that finds none stops with the cell, pin and edge.
     - ``test_characterize`` pin capacitance bracket cases, among them this narrow
       inverted one; the 0.80 V release characterisation.
   * - V4
     - ``pifan prove power`` holds the composed delay to ngspice at 0.98 and 1.02 of the
       written value, about 0.08 ps on INVx1_R, a tenth of the solver's budget.
     - low
     - No change. The bound is the check's own, and a swapped or doubled value is caught
       by its unit tests.
     - ``test_prove`` halved and swapped pin capacitance cases.
   * - V5
     - The composed value makes the two-stage sum right while the driver's delay to the
       pin is 4% to 7% late and the pin's slew up to 25% fast (INVx1_R driving INVx4_R).
     - medium
     - The written value balanced the relative errors of the driver's arrival and the
       two-stage delay (P12 changed); since P21 it is the larger of the two roots.
     - ``end_`` gate paths of ``pifan prove paths``; ``test_prove`` root cases.
   * - V6
     - The transition rule of P14 names the output's delay crossing without defining it.
       XOR2xp5_R at 0.50 V into 0.36 fF gives 16.0 ps by P14 and 45.0 ps by a first
       crossing rule.
     - low
     - Open. The delay crossing is the output's 50% crossing in its final direction as
       the solver finds it; a waveform with three 50% crossings is not tested.
     - None yet.
   * - V7
     - Nothing bounds the energy against a step-converged reference, and ngspice's supply
       charge depends on its maximum step by up to 3.6%.
     - medium
     - The solver's delivered charge is the change of the held charge plus the integral of
       the static current. The ngspice decks of ``pifan prove power`` keep their step of a
       fortieth of the ramp, and its convergence is not shown.
     - INVx5_SL fall at 0.80 V: 0.01103 fJ against ngspice's 0.01078 fJ (run
       prove-power-20261220T214924Z-960cf6a3).
   * - V8
     - The refactorisation falls back to a full factorisation on a condition estimate
       that moves with the step size, and never calls ``klu_rgrowth``.
     - low
     - Open. The libraries agree with those before KLU within 0.1% at every grid point of
       the CI sample, so no wrong pivot has been seen.
     - The comparison run of issue 16 (largest difference 6.7e-10).
   * - V9
     - The benchmark's window ends on the output, while production ends on the supply
       currents' return to leakage.
     - low
     - No change. The benchmark times delay measurements, whose window ends with the
       measures, and says so; energy runs are not benchmarked.
     - ``pifan bench`` report text.
   * - V10
     - A path deck whose operating point fails at reltol 1e-5 runs again at 1e-4 for the
       whole transient.
     - low
     - Open. The report names every retried deck; a deck with a floating node is not
       tested.
     - ``paths.CORNER.txt`` lists the retried decks.

Review of the side copies in the pin capacitance deck
-----------------------------------------------------

Change P17 was reviewed by one reviewer who had no part in it and read only the plan, its
review, the requirements and a description of the change. The reviewer composed OpenSTA's
sum from ngspice arcs of the kit's R netlists, so the figures below hold the definition's
own error on one stage of INVx1 and its receiver, with no table or solver error. The
reviewer's decks were not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - W1
     - Four copies of a large cell load INVx1 far past the slew it sees in use: INVx13 is
       written at a 26 to 27 fF net and a 182 to 244 ps slew, while INVx1 driving one
       INVx13 makes 47 to 63 ps. INVx1 driving INVx13 alone reads +5.6% and +8.1% slow,
       INVx8 +2.9% to +7.0%.
     - high
     - Open. The reviewer's fix, a driver scaled with the cell so that every pin is
       written at its own FO4 point, is not built. ``small_to_large`` is the path that
       carries this error.
     - ``pifan prove paths``: ``small_to_large`` of the CI sample at +6.0% to +8.0% (runs
       prove-paths-20261221T033200Z-d679ba60, prove-paths-20261221T033341Z-0b1a2e72 and
       prove-paths-20261221T033409Z-fcb963fe) and of every release library.
   * - W2
     - A stage of fanout 1 now reads slow: INVx1 driving one INVx1 at 1x load is +4.3% and
       +4.9% at tt, against +1.0% and +1.9% with one receiver in the deck.
     - medium
     - Open. ``every_cell`` and ``branch`` carry it (+2.1% to +6.5% in the CI sample).
     - ``pifan prove paths``.
   * - W3
     - The per-stage spread from light to heavy side loads is no wider at ff than at tt on
       inverters (3.6% to 4.9%), so the -11.65% of ``fanout_4_light`` at ff is not explained
       by side loads alone.
     - high
     - Open, not examined further. In the paths the solver lies within 0.05 ps of ngspice
       on every stage, so the solver is not the cause. On the open probe at ff, with one
       receiver in the deck, the NAND2xp33 stage lay at -16.4% and the INVx4 stage at
       -29.8% (run prove-paths-20261221T024441Z-f8adbbda), far from the reviewer's
       inverter stages. The open probe stays a probe.
     - ``paths.CORNER.txt``, which gives each stage's delay from OpenSTA, ngspice and the
       solver.
   * - W4
     - At ss the four INVx13 pins would put INVx1's slew past INVx13's top slew index, so a
       composition from tables would extrapolate.
     - low
     - No change. The composition runs the driver and the cell on the solver at the slew
       it needs, and reads no table.
     - ``test_characterize`` composition tests.
   * - W5
     - ``pifan prove power`` holds the value by T(C) at 0.98 and 1.02 of it, which fails on
       delay errors that the Liberty budget allows if T(C) were composed from the Liberty.
     - low
     - Already so. ``pifan prove power`` composes T(C) from ngspice runs of the same two
       cells, so it judges the capacitance alone.
     - ``test_prove`` hand calculation of INVx1_R pin A against ngspice.
   * - W6
     - The plan's Characterisation section still defines the value as the charge to the
       50% crossing over half the swing.
     - medium
     - The README and the changes P12 and P17 above give the definition that is written.
       The plan itself is not edited by the project.
     - None.

The release run found one more cost of P17 that the review did not: with four AOI22xp5_R on
one pin, ngspice finds no operating point for one pin capacitance deck at reltol 1e-5 or
1e-4, so ``pifan prove power`` stops at 0.70 V before it judges that library. The solver
runs the same deck. It stands in ``signoff/pending`` as ``plan:release:power_check/tt_0p70v``.

Review of the balanced pin capacitance
--------------------------------------

The balance of the driver's arrival against the delay through driver and cell (row V5) and
the rule that leaves out a library whose timed path misses were reviewed by one reviewer who
had no part in them and read only the plan, its review and a description of the change. The
reviewer ran ngspice on the kit's R inverters alone and composed OpenSTA's sum from ngspice
runs of each stage into ideal capacitors, with no table or solver error. OpenSTA, the
project's gate paths and every other cell were not run. The reviewer's decks were not kept in
the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 28 25

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - X1
     - A five-stage path of INVx1_R alone whose side INVx1 drive one input each reads -11.2%
       and -11.5% at tt and -12.1% and -12.5% at ss at the written value. The least worst
       error over that path, the same path at four inputs and the end net from the FO4 ramp
       lies 0.8 to 1.0 of the way to the composition's root.
     - high
     - Built as the gates ``chain_light`` (P19) and ``chain_light_long``. R at tt and ss
       miss the ten-stage form and are left out.
     - ``chain_light_10ps``, ``chain_light_20ps``, ``chain_light_long_10ps`` and
       ``chain_light_long_20ps`` of ``pifan prove paths``.
   * - X2
     - At ss the 10 ps end net and the light path of INVx1 alone both lie within 10% only
       for a value 0.63 to 0.64 of the way to the composition's root, before any table or
       solver error.
     - high
     - Agrees with the measured ss and ff misses. A single NLDM capacitance a pin does not
       carry the receiver's Miller tail. No other model is built.
     - ``pifan prove paths`` at ss and ff; the pending rows of R at ss and ff.
   * - X3
     - The through delay depends on what the other receivers on the net drive: at tt rise a
       single stage reads -9.1% with open side gates and -1.9% at four inputs.
     - medium
     - Open. ``fanout_4_light`` and the probes time the light end.
     - ``fanout_4_light``, ``fanout_4_open``, ``end_nand2_b_open``.
   * - X4
     - Leaving out both corner libraries leaves ``signoff/pifan_ci_corners.toml`` with no
       library, so no arc, kit median or pin check runs at ss and ff in CI.
     - high
     - The ff library passes since P19 and CI signs it off. ss names no library.
     - ``signoff run signoff/pifan_ci_corners.toml`` in ``.ci/run``;
       ``pifan_ci_corners:liberty:ss/present``.
   * - X5
     - The ff miss is not explained on INVx1 alone, where ff is the least sensitive corner.
     - medium
     - Open. ``paths.ff.txt`` gives each stage of the missing path against ngspice.
     - ``paths.ff.txt``.
   * - X6
     - The plan's Characterisation, Proof, Corners and CI budget passages describe earlier
       definitions and configurations.
     - medium
     - The README gives what is written and run. The plan is not edited by the project.
     - None.
   * - X7
     - The definition does not say which side state of a multi-input pin it takes.
     - medium
     - Already so. Every side state is solved and the largest is written, as the README
       says. The spread is in the cell report.
     - ``build/reports/LIBRARY/CELL.json``.
   * - X8
     - A root is unique on INVx1_R at every corner, but nothing requires one sign change.
     - low
     - The search brackets a sign change and fails naming the pin where it finds none; a
       second root is not looked for.
     - ``test_characterize`` bracket cases.
   * - X9
     - INVx13_R is written at a 273 ps pin slew, and its arrival root is 5.9% above the one
       with an INVx4 driver.
     - low
     - Open, as W1.
     - ``small_to_large``.
   * - X10
     - End-net slews are 25% to 31% under ngspice's (INVx1 into twelve INVx1 at tt, 55.1
       against 79.4 ps).
     - low
     - Open. No slew at a pin is compared.
     - None.
   * - X11
     - No release can be cut while R misses at ss and ff, and L and SL have no corner
       result.
     - low
     - Already so. The release fails its ``timed paths met`` step while a library misses.
     - ``tests/scripts/test_release.sh``.
