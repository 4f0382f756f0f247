Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan, the sign-off command's help and the machine's facts. Each finding below is a failing case worked through the plan, with the fix taken and the test or run that covers it. Where the part is not built yet, the row names the planned test, and the part stands on ``signoff/pending``.

A review of the plan for the repairs and parts that followed added the T rows. Each is entered here with the part that it concerns, so T1 to T7 stand so far. T6 was entered with the repair that fits the input capacitance, and T1 with the repair that starts every measured edge from a settled state.

A second reading of the plan against the specification added two cases (S1, S2) on the random telegraph noise study. They were not simulated, because that part is not built yet. Their rules are written into the pending rows of that part.

.. list-table::
   :header-rows: 1
   :widths: 5 8 34 28 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A scaler that multiplies tables by a factor cannot map inv_1 cell_fall at 1.5 ns and 0.5 fF (−63 ps nominal, −44 ps at ΔVtp = +60 mV). At (0.65 ns, 2 fF) the scaled entry was 7.6 ps off against a 2.3 ps bound, so the clean scaler failed and the sign-flip fault had nothing to turn.
     - Fit and add the change in time units on a 4 × 4 sub-grid of base points 1, 3, 5 and 7, so that the table's corners are measured.
     - The scaler adds the change in ps (``wobbit/scale.tcl``), and ``bin/wobbit die --check`` in CI holds die libraries at (+17, −11), (−19, +14), (+45, −52), (0, +60) and (+60, +60) mV to direct ``delvto`` runs at drawn points in every interval of both axes, the last included, and fails on a miss. Its first run on the 4 × 4 sub-grid missed at (+45, −52) mV, up to 1.64 of the bound on ``cell_fall`` at large slews and loads under 3 fF, where the change bends along the load. The sensitivities now run on a grid per cell that a study on the selection set refines from that sub-grid (row T4), and the clean scaler passes at all five offsets. The planted fault ``dvtp_sign_flipped`` gives the scaler each die's ΔVtp with its sign turned, and signoff reports it caught by the check at (0, +60) mV. ``tests/scale.test`` holds one entry to a hand calculation and the direction of (0, +60) and (+60, 0) mV on inv_1.
   * - R2
     - high
     - An offset fit on periods composed from cell sensitivities returned ΔVtn 6.6 mV low at the die (+21.3, −18.7) mV, because the NAND and NOR rings give a condition number near 8 and the composed nand2_2 slopes were 10 % high.
     - Quadratic period model per ring flavour from direct ring ``delvto`` runs. The composed model stays as a prediction held to 2 %, misses listed.
     - The period models are built (``bin/wobbit rings``) and reproduce direct runs at two unseen offsets within 4e-4 of the period, which fails CI when missed. The composed slopes of ΔVtp miss the 2 % by 10 % (NAND) and 16 % (NOR) and stand as ``miss:fit:composed_sensitivity``. The recovery is covered by ``bin/wobbit offsets``, which fits the planted dies through the period models and fails CI when a die lies more than 2 mV from its planted offsets on either axis (36 dies in CI, all 100 with ``--all``), with ``tests/fit.test`` and ``tests/offsets.test``. The fit reports the condition number of every die.
   * - R3
     - high
     - ``write_path_spice`` in OpenSTA 3.1.0 stops on the kit's cell netlist, and with empty subcircuits writes a deck without the cells and without the port's ``set_load``.
     - Port-only stubs for OpenSTA, the kit netlist included in the deck, and a real load at the end of the chain that both sides see.
     - Built. ``wobbit/paths.tcl`` gives OpenSTA port-only stubs, puts the kit's netlist and models into each deck and ends the chain in a capacitor of STA's ``set_load``. The deck check refuses a bulk or supply pin without its source (paths-2.2, paths-2.3) and an end load other than STA's (paths-2.4), and ``bin/wobbit paths`` in CI holds 18 paths to 10 %.
   * - R4
     - high
     - A ngspice error in one cell's session led to the cell being left out with a ``present`` row, and signoff then reported SIGNOFF OPEN with exit 0.
     - A failed run stops the build with its deck and log kept, and is never cached. Only a measured miss leaves a part out, in a committed row. CI fails when the library lacks a configured cell that no row accounts for.
     - ``tests/failed_run.test`` plants an invalid device line in a copy of the arc deck and expects the build to exit non-zero with the deck and log kept. ``bin/wobbit pending`` in CI, with ``tests/pending.test``.
   * - R5
     - high
     - The first CI budget of 30 minutes ignored model loading (several seconds per session), ran each planted die as its own deck, and left out the refinement runs.
     - Few sessions, each looping over many points with ``alter`` and read-back. The grid study runs outside CI and its indexes are committed.
     - CI wall time of ``.ci/run``, recorded in ``doc/results.md`` for the parts built so far.
   * - R6
     - medium
     - Refinement that tests each axis at half the bound leaves up to the full bound at a table cell's centre, where the two axis errors add.
     - The grid study tests the centre and the edge midpoints of every table cell at 40 % of the arc bound (2 % or 0.8 ps).
     - The grid study log in each committed grid file, and the unseen-point check of the library in every build.
   * - R7
     - medium
     - A planted grid shifted by +1.3 mV runs from −18.7 to +21.3 mV and never plants the (−20, −20) corner of the specified range.
     - Plant ±1.3, ±6.3, ±11.3, ±16.3 and ±21.3 mV on each axis (100 dies).
     - ``tests/cases/dies/planted.txt`` and the script that writes it. offsets-1.1 checks that the 100 dies and the 36 of CI reach ±21.3 mV on both axes, offsets-1.2 that no die lies at an offset of the period models' runs, and offsets-1.3 that the committed list is the one the script writes.
   * - R8
     - medium
     - A σ from 100 samples has a 7.1 % standard error, so an exact formula misses the 15 % bound for about one seed in 25.
     - σ_T is reported with its χ² interval and a paired comparison on the same draws, and a miss is listed rather than failing CI.
     - Built. ``bin/wobbit sigma`` in CI runs the 100-sample Monte Carlo of the NAND and NOR rings, reports each σ_T with its 95 % χ² interval and the first-order model on the same draws with its residuals, and fails when a ring that misses the 15 % has no ``miss:jitter:sigma_t:CELL`` row or a ring that passes has one. ``bin/wobbit sigma --rings all`` runs all six rings outside CI, and ``doc/results.md`` names that run. ``tests/sigma.test`` holds equation 2 and equation 1 to hand calculations (sigma-2.1 to 2.7), the interval to tabulated χ² quantiles (sigma-3.1, 3.2), the bound just inside and just past 15 % on both sides and the worst ring in both orders (sigma-4.1 to 4.8), and refuses a periods file with 99 rows, a missing sample, a sample given twice or a non-number (sigma-6.2 to 6.7). The composed per-stage slopes are held to direct one-stage runs of the nand2_2 ring within 30 % in every run of the command.
   * - R9
     - medium
     - The noise study had no τ window or record length, and ``wrdata`` rounds times near 1 µs to 10 fs, more than one trap's 6 fs effect.
     - τ of 6 to 10 periods, 4096 periods, 16 segments, crossings read from a binary rawfile. CI runs the unloaded case only.
     - The binary rawfile reader is built with the jitter analyser: jitter-3.1 reads back times near 1 µs that differ in their 16th digit exactly, and CI analyses the rawfile of a 32-period inv_1 ring. The noise study itself is not built yet (release 2, ``plan:rtn:lorentzian``).
   * - S1
     - medium
     - With τc = τe = 8 periods the corner lies at 0.040 per period and one decade above it at 0.40, near the Nyquist limit. The period series samples the trap once per period, so its spectrum folds: 1.7 times equation 10 at 0.40 and 2.5 times at 0.5. A correct simulation would fail a plain shape check, or a loose one would pass a wrong roll-off.
     - Compare the averaged periodogram with equation 10 folded at the ring frequency (summed over f + k/T), with stated bounds for the corner and for the level on each side of it.
     - Not built yet (release 2). The rule is in the row ``plan:rtn:lorentzian``.
   * - S2
     - medium
     - Dwell times set in periods give the loaded ring a trap about 4.6 times slower than the unloaded one (8 periods are 2.1 ns unloaded and 9.8 ns at the heavy load), so absolute jitter and MTIE at the heavy load grow by about 2 from the trap alone and the load study changes two things at once.
     - Fix τc and τe in seconds from the unloaded period, and use the same values and trap sequence for every load. Report windows in seconds as well as periods.
     - Not built yet (release 2). The rule is in the row ``plan:rtn:window_load_study``.
   * - T1
     - high
     - The settled-edge repair asked for a nand2_2 arc that moves more than 4 % with the dwell. In nand2_2 both NMOS are on while the input is high, so the stack node is driven to 0 V and A and B ``cell_rise`` do not depend on the dwell. A test of that kind could not pass on correct work.
     - The two further dwell tests take the arcs that the dwell study finds most dependent on the dwell after nor3_1 A: xnor2_1 B with A=0 (``cell_fall``) and a21oi_2 A1 (``cell_rise``). nand2_2 gets the opposite test: the settled run, the 0.3 ns run and the library agree within a tenth of the arc bound.
     - dwell-5.1 to 5.6 hold the library within the arc bound of a run after a 300 ns dwell and more than 4 % from one after 0.3 ns, for nor3_1 A, xnor2_1 B with A=0 and a21oi_2 A1. dwell-5.7 holds nand2_2 A and B. ``bin/wobbit dwell`` runs the study outside CI, and ``doc/results.md`` names its run. At the middle grid point nand2_2 A and B ``cell_rise`` came out the same to 0.01 ps after every dwell from 0.3 to 300 ns and from DC.
   * - T2
     - high
     - 100 planted dies of both flavours take about 12 minutes on two cores at 7 to 8 s of CPU per ring transient, which takes the CI total past its limit.
     - CI runs the 36 dies at ±1.3, ±11.3 and ±21.3 mV, and all 100 run outside CI with a note naming the run. The step is held to 5 minutes. The rings measure 4 periods after 2 of settling in a window of 8 periods instead of 10 after 3 in 16, for the dies and the period models alike, which halves the CPU of a ring transient.
     - ``bin/wobbit offsets`` in CI, and its wall time and CPU per ring transient in ``doc/results.md``. ``bin/wobbit rings`` runs the NAND and NOR rings with the long window on every run and fails when the period moves by more than 1e-5 of T (rings-5.5 and 5.6 test that judgement).
   * - T3
     - high
     - The capacitance definition was to be chosen by the timed paths, on tables that still carry the window error of stacked arcs, so the choice would cancel an error that a later repair removes (the fall paths include nor3_1 A's ``cell_rise``, 7 % short).
     - Choose by a figure that uses no table: each driving stage of the chain in ngspice into the real next stage and into a capacitor of each candidate's value, both edges, each from its DC state. Our own capacitance bound uses the same figure.
     - The delay-only figure chose the reference-driver value, whose library missed the path gate (−10.17 %) and the ring prediction (−10.68 % on nand2_2), because that capacitor hands on transitions up to 29 % short, so the figure also judged the transition and chose the full-swing value. The chain-stage figure has since given way to the stage set of row T6, which fits the value instead of choosing among definitions. The stage set reads no table, so the settled-edge library left every fitted value as it was, and ``bin/wobbit capacitance --libraries`` on the settled library of 89e6500 confirmed the choice: the fitted values give the smallest worst path on both chains (−2.17 % and +3.90 %) and no ring prediction misses, while ``reference_driver`` misses two ring predictions and ``full_swing`` comes to +9.78 % on the first chain. ``bin/wobbit capacitance`` in CI, ``tests/stages.test`` and ``tests/pincap.test`` cover the fit and its judgement, and ``doc/results.md`` gives the run under Pin capacitance.
   * - T4
     - medium
     - The die library's interpolation was to be chosen by its own accuracy gate, so the gate would report the best of several tries on its own points.
     - Choose on a committed selection set with seeds of its own, and let the gate's points give only the verdict.
     - ``bin/wobbit die --select`` chooses the axes of the interpolation and refines each cell's sensitivity grid on ``tests/cases/die/selection_points.txt`` at offsets of its own, and writes the grids that ``bin/wobbit sens`` reads. scale-7.1 holds the committed points to their generator, scale-7.2 finds no point of the check among them and a point of every arc-state, and scale-8.1 to 8.6 test the refinement, the choice and the estimate. The check's points are not held out in full. Its first run on the 4 × 4 sub-grid failed (row R1), which is why the study was made, and while the study was built, estimates at the check's points showed that grids chosen on 6 and then 12 selection points per arc-state at a margin of 0.8 of the bound still missed there. The selection set was then drawn at 48 points per arc-state and the margin set to 0.5, and the check's points were not used to choose among grids after that.
   * - T6
     - high
     - One capacitance per edge, chosen at one driver slew and one end load, left the worst timed path at +9.17 % with 3.4 ps to spare. inv_1 falling into nand2_2 A at a 1.5 ns input was 49 % slow and xnor2_1 into clkinv_8 A 17 %, and a later repair that slows stacked rise arcs would take the worst path past 10 %.
     - Fit the capacitance of every pin and edge over a stage set of drivers, slews and end loads behind the pin, each stage run into the real pin and into a ladder of capacitors, by the least worst error in units of the bound, delay and transition both. Hold it on a second chain whose driver and pin pairs never enter the set, timed like the first.
     - ``bin/wobbit build`` runs the set and writes the fitted values, and ``bin/wobbit capacitance`` in CI judges them over the set and one driver and slew outside it. ``tests/stageset.test`` tests the fit (both orders, either side of the bound in each sign, a best value between rungs) and the interpolation, and stages-3.1 runs inv_1 into nand2_2 A directly into the pin and into a capacitor of the written value and must reproduce the reported errors within 0.1 of the bound. ``bin/wobbit paths`` holds both chains to 10 % (``tests/chain.test`` for the netlist reader).
   * - T5
     - low
     - A test that the first Gauss-Newton step equals the Cramer solve holds only from zero, because the fit starts from the linear solve. The re-run of a die at its fitted offsets was held to 2e-4 of T, tighter than the 4e-4 that the period models are held to (1.73e-4 measured at an unseen offset).
     - Compare the starting point with Cramer's rule, and hold the re-run to 4e-4 of T.
     - fit-3.1 computes Cramer's rule from the models' linear slopes at the planted die (+21.3, −11.3) mV and compares it with the linear solve. ``bin/wobbit offsets`` runs the rings of the worst-recovered die again at its fitted offsets and fails when either period differs from the die's own by more than 4e-4 of T (offsets-5.1 and 5.2 for the judgement).
   * - T7
     - high
     - a21oi_2 B1 written at its slowest side state made a chain tied at A1A2 = 00 34.6 % slow.
     - One timing group per state, with ``when`` and ``sdf_cond``, beside the slowest group.
     - ``sta/chain_c.v`` in ``bin/wobbit paths``, sidestate-2.1 to 2.3.
