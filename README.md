# wobbit

wobbit characterises sky130_fd_sc_hd cells into Liberty from our own ngspice runs, so that a shuttle team can square ring-oscillator periods and jitter with the library it signs off with. It is a set of Tcl 8.6 packages that run inside OpenSTA's interpreter (`sta`), call ngspice 45 in batch mode on the kit's SPICE netlists and the kit's combined device models, and use only Tcl and tcllib.

This release characterises the six cells of the ring stages at tt_025C_1v80: `sky130_fd_sc_hd__inv_1`, `__nand2_2`, `__nor3_1`, `__a21oi_2`, `__xnor2_1` and `__clkinv_8`, 16 arc-states in all. Its Liberty reader and writer round-trip the kit's libraries unchanged, refuse a garbled table with its line, and take subsets of libraries, merge per-cell files and scale tables. The six-cell chain is timed by OpenSTA on the library and simulated in ngspice on the decks of `write_path_spice`, and Yosys maps and proves a small design with every library written. The delay and transition sensitivities of every arc-state to threshold shifts of the NMOS and PMOS (`delvto`), and the period models of the NAND and NOR rings, are fitted from our own runs, and the periods of all six rings are predicted from the written library. Pin capacitance is written per edge as the capacitor that stands in best for the real pin over a set of driving stages (weak and strong drivers, the drivers of the first chain and of the rings, two slews and two loads behind the pin), and two more chains whose pairs of driver and pin never entered that set are timed beside the first. ΔVtn and ΔVtp of a die are fitted from the periods of its NAND and NOR rings through those period models, and CI recovers 36 planted dies within 2 mV. For a die's offsets wobbit writes a die library, the written library with every delay and transition moved by the change that the sensitivities give, and CI holds five such libraries to direct `delvto` runs at drawn points. The jitter analyser takes rising crossings at Vdd/2 from a text file or an ngspice binary rawfile and reports absolute, period and cycle-to-cycle jitter and MTIE over a study of windows, and CI holds it to hand-built series with worked answers and to the period of a recorded ring. The σ_T predictor gives the spread of every ring's period when the thresholds of each stage move independently, from the written library and the sensitivities by the first-order propagation formula over n stages, and CI holds it to a 100-sample Monte Carlo of the NAND and NOR rings.

## Set-up and use

On a fresh machine of this kind the two commands below do the whole set-up (they install tcllib's accelerators from Debian when missing):

| command | what it does |
|---|---|
| `bin/wobbit build` | characterises every cell with a committed grid at tt and the pin capacitance of every input, writes `build/lib/tt_025C_1v80/wobbit__tt_025C_1v80.lib`, and runs the unseen-point check |
| `bin/wobbit test` | runs the tests, ending with the line `N passed, N failed` |

Other commands: `bin/wobbit char CELL...` characterises some cells and merges every cell's file into the library again, `bin/wobbit unseen` runs the unseen-point check on the written library, and `bin/wobbit grid CELL...` runs the grid study that writes `grids/tt_025C_1v80/CELL.grid`. `bin/wobbit dcalc` writes the kit's tt library through our reader and writer into `build/roundtrip/` and compares `report_dcalc` on the six-cell chain of `sta/` for the two files (the tests run it too). `bin/wobbit bench` times our reader and writer on the kit's tt library beside OpenSTA's `read_liberty`, and `bin/wobbit roundtrip FILE...` reads, writes and reads again any Liberty files and says whether each gave the identical dict. `bin/wobbit paths` times the chains of `sta/chain.v`, `sta/chain_b.v` and `sta/chain_c.v` on the written library at three slews and three end loads, simulates the worst rise and fall paths of each in ngspice and fails when one of them misses by more than 10 %, and prints the same comparison for the kit's library as a reference. `sta/chain_b.v` enters the same cells through other pins, has xnor2_1 follow its input and hangs a second nand2_2 on that output as a side load. `sta/chain_c.v` drives three a21oi_2 stages on B1, tied at A1A2 = 00, 10 and 01. Each chain's section also gives its worst path with every a21oi_2 stage 4 ps slower. `bin/wobbit map` maps `tests/cases/mapping/compare4.v` with Yosys on every written library, proves the result equivalent to the RTL and has OpenSTA time it. `bin/wobbit sens` measures delay and transition of all 16 arc-states at twelve threshold offsets on each cell's sensitivity grid (`grids/tt_025C_1v80/CELL.subgrid`) and fits a quadratic to each change. `bin/wobbit rings` runs a five-stage ring of each cell and fits the period models of the NAND and NOR rings, which must reproduce direct runs at two unseen offsets within 4e-4 of the period. It also predicts every ring's period from the written library (`--library FILE` takes another) and fails when a prediction misses by more than 10 % or when the library or the sensitivity file is missing. It writes both period models to `build/rings/models_tt_025C_1v80.txt`, which the offset fit reads. `bin/wobbit offsets` runs the NAND and NOR rings of the 36 planted dies of `tests/cases/dies/planted.txt` that CI runs, fits their offsets, runs the rings of the worst die again at its fitted offsets, and fails when a die is recovered more than 2 mV away on either axis or the re-run misses its periods by more than 4e-4 (`--all` runs all 100 dies). `bin/wobbit fit FILE.csv` fits the offsets of measured periods, as below. `bin/wobbit capacitance` judges the written capacitances over the stage set that the build ran (from the cache), reports each pin's worst stage beside the three earlier definitions, runs one driver and slew outside the set, checks that the library holds the fitted values and that every cell with a pin past our bound stands in `signoff/pending`, and `bin/wobbit capacitance --libraries` writes a copy of the library for each definition and times every chain's paths, the ring predictions and the composed slopes on each. `bin/wobbit reference` prints error histograms and medians of our tables against the kit's, per cell and per table, from the csv that `signoff run` writes. `bin/wobbit pending` checks the pending list against the written library. `bin/wobbit steps` runs the step-rule check on the whole point list (`--ci` on the eight points of the tests step), `bin/wobbit dwell` runs the dwell study of `doc/results.md` (the delay of every arc-state after dwells of 0.3 to 300 ns, the old window on the sub-grid and one nor3_1 ring stage), and `bin/wobbit compare OLD.lib NEW.lib` gives the change of every timing table value between two libraries. The die commands are under Die libraries below and the jitter commands under Jitter.

## From measured periods to offsets

A shuttle team that has measured the period of a NAND ring and of a NOR ring on each die gets each die's ΔVtn and ΔVtp as follows. The rings must be the ones that the models describe: five stages of `sky130_fd_sc_hd__nand2_2` driven on A with B tied to VPWR, and five stages of `sky130_fd_sc_hd__nor3_1` driven on A with B and C tied to VGND, at tt, 25 C and 1.8 V.

1. After `bin/wobbit build` and `bin/wobbit sens`, `bin/wobbit rings` writes the period models once.
2. The periods go into a csv with the header `die,nand_ps,nor_ps`, one die a line. Lines starting with `#` are passed over.

   ```
   # wafer 1, 25 C, 1.80 V
   die,nand_ps,nor_ps
   w1-d07,360.125,880.5
   w1-d08,351.9,866.25
   ```
3. `bin/wobbit fit periods.csv` prints each die's offsets, its Gauss-Newton iterations and the condition number of the fit, and writes them to `build/fit/periods-offsets.csv` (`die,dvtn_mv,dvtp_mv,iterations,condition`).

A garbled file (text where a number belongs, a missing or extra column, a die named twice, no header, an empty file) fails with its file and line and writes nothing. So does a die whose periods no offsets within ±60 mV explain, because the models were fitted there and are never extrapolated. The report also gives how far each offset moves when one period is 0.1 % too long at the nominal die. That is 2 to 3 mV on each axis (the figures and their run are under Offset fit in `doc/results.md`), so the periods must be known to a few hundredths of a percent for the fit to reach 1 mV.

The models come from rings of the kit's transistor netlists without layout parasitics. Wiring capacitance on silicon lengthens both periods, and the fit reads that as a threshold shift, so a die's offsets are only as good as the match between the measured rings and the simulated ones.

## Die libraries

A team that knows a die's ΔVtn and ΔVtp times its design on a library of that die. After `bin/wobbit build` and `bin/wobbit sens`:

| command | what it writes |
|---|---|
| `bin/wobbit die NAME DVTN DVTP` | `build/lib/NAME/wobbit__NAME.lib` for offsets in mV |
| `bin/wobbit die --offsets FILE.csv` | one library per die of a csv that `bin/wobbit fit` writes (`die,dvtn_mv,dvtp_mv,iterations,condition`) |
| `bin/wobbit die --check` | the libraries of five check dies, each held to direct runs, and `build/reports/die_check_tt_025C_1v80.txt` |
| `bin/wobbit die --check DVTN DVTP` | the same for one die |
| `bin/wobbit die --select` | the study of the sensitivity grid and of the interpolation on the selection set, which writes `grids/tt_025C_1v80/CELL.subgrid` |

A die library is the written library with its name extended by the die's (`wobbit__tt_025C_1v80__NAME`) and a `comment` that gives the offsets. Offsets beyond ±60 mV are refused, because the sensitivities were fitted there. So is a csv with text where an offset belongs, a line of other than five fields, a die named twice or no header, and then no library is written. `bin/wobbit map` maps, proves and times the comparator with every library under `build/lib/`, the die libraries included.

## Jitter

`bin/wobbit jitter FILE` reads rising crossing times in seconds, one a line with `#` comment lines, and `bin/wobbit jitter FILE.raw --node NAME` takes them from an ngspice binary rawfile of a transient (`set filetype=binary` before `write`) where NAME (`s1` or `v(s1)`) rises through half of the tt supply, by linear interpolation between the simulator's points. The rawfile's values are read as the doubles that ngspice wrote, because `print` and `wrdata` round times near 1 µs to 10 fs. Both write the report to `build/reports/jitter_NAME.txt`.

With T the mean period of a window, the measures follow Analysis of jitter caused by random telegraph noise in a ring oscillator, section 2.2.

| measure | definition |
|---|---|
| absolute jitter AJ_n | Σ_{i≤n} T_i − nT |
| period jitter PJ_n | T_n − T |
| cycle-to-cycle jitter C2C_n | T_n − T_{n−1} |
| MTIE | max AJ − min AJ over the window |

For each measure the report gives the standard deviation (with n − 1), the size of the mean and the mean of the sizes over the whole series, and a histogram of the values. The window study cuts the series into 2^k equal parts for k from 0 to 15 while a part holds at least 8 periods, takes each part against its own mean period and averages every statistic over the parts (section 3.2.1 of the same thesis). Periods past the last whole part are left out of that level, and the report says how many. A file that is missing or garbled, a time that does not increase, fewer than three crossings, an ASCII rawfile, a rawfile cut short or one without the node fails with its reason.

`bin/wobbit jitter --cases` runs the analyser on the hand-built series of `tests/cases/jitter/` (constant, alternating, drifting and stepped periods and a series too short for a third level, written by `tests/cases/jitter/generate.tcl`) and compares every statistic of every level with the answers that the generator works out in closed form. `bin/wobbit jitter --ring CELL [--periods N]` runs the nominal five-stage ring of CELL at the step of `bin/wobbit rings` for N periods (32 unless given) after its settling, writes its rawfile and analyses it, and fails when the mean period differs from the period of `bin/wobbit rings` by more than 1e-5 of T.

### σ_T of a ring

`bin/wobbit sigma` predicts σ_T, the spread of a ring's period when ΔVtn and ΔVtp of every stage are drawn independently from a normal distribution (σ 20 mV, as in the Monte Carlo study of Use of statistical and analytical methods to determine the variation of ring oscillator parameters through SPICE simulations), and compares it with a Monte Carlo. After `bin/wobbit build`, `bin/wobbit sens` and `bin/wobbit rings`:

| command | what it does |
|---|---|
| `bin/wobbit sigma` | the prediction for all six rings, and the Monte Carlo of the NAND and NOR rings |
| `bin/wobbit sigma --rings all` | the same with the Monte Carlo of all six rings, after the offset sessions of the four rings that are no flavour of the fit |
| `bin/wobbit sigma --rings CELL,... --stages N --sigma MV --library FILE` | other rings (or `none`), an odd stage count of at least 3, another spread or another library |
| `bin/wobbit sigma --study` | also runs each Monte Carlo at half its step and compares every sample |

The prediction takes the per-stage slopes ∂T/∂Vtn and ∂T/∂Vtp, the change of the period when one stage alone moves, and applies equation 2 of that paper, σ_T² = n (∂T/∂Vtn)² σn² + n (∂T/∂Vtp)² σp². Route 1 composes the slopes from the cell sensitivities at the stage slews that reproduce themselves in the library, with each edge's load: the stage's own rise and fall delay changes, and what its changed output transitions do to the next stage's delays. Route 2 divides the rings' fitted period slopes (all stages moved together) by their five stages. Equation 1 of the paper, from the spreads of a stage's t_LH and t_HL, is given beside it. The Monte Carlo is one ngspice session a ring of 100 samples, drawn by the Park and Miller minimal standard generator and the Box-Muller transform from the committed seed, rounded to 1 µV, added to the kit's `delvto` of every transistor of each stage and read back; no sample is dropped. The same session runs the ring at the kit's thresholds and with stage 1 alone moved by +20 mV on each axis, which checks the composed slopes of the nand2_2 ring within 30 %. The report (`build/reports/sigma_tt_025C_1v80_5stages_20mV.txt`) gives for each ring the nominal and library periods, the Monte Carlo mean, σ_T and its 95 % χ² interval, both routes' σ_T against it, the first-order model on the same draws with its residuals, the mean shift, histograms, and the history runs that show how much of the gap between the routes comes from the ring's short dwell. The samples are written to `build/sigma/CELL_5stages_20mV.periods` and read back from there. Equation 2 of route 1 must lie within 15 % of the Monte Carlo σ_T (the specification's bound). A miss does not fail the command, because σ from 100 samples has a standard error of about 7 %, but it must stand in `signoff/pending` as `miss:jitter:sigma_t:CELL`, and the command fails when a ring that misses has no row or a ring that passes has one.

## Tools it needs

| tool | use |
|---|---|
| `sta` (OpenSTA 3.1.0) | the Tcl interpreter everything runs in |
| `ngspice` 45 | every number in the library |
| tcllib 2.0 with `tcllib-critcl` | `sha256` for the cache keys |
| the sky130A kit in `$PDK_ROOT` | cell netlists, `libs.tech/combined` models, the tt Liberty header and cell interfaces |
| `signoff` | the project's sign-off |

`signoff run signoff/wobbit.toml` is the sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `.ci/run` builds the library, runs the capacitance stage check, the path correlation, the sensitivities, the rings, the planted dies, the die check, the jitter analyser on the hand-built series and a 32-period inv_1 ring, the σ_T prediction with the Monte Carlo of the NAND and NOR rings, the mapping, the tests and signoff, checks `signoff/pending`, and prints it.

## Method

- A library is a nested Tcl dict that keeps every number as the text read, so a parse, write and parse gives the identical dict. Comments are dropped, and so are line continuations outside quoted strings. New tables are written with 7 significant digits.
- The kit's tt Liberty is read once. Its units, thresholds, slew derate, operating conditions and `default_max_transition` set every measurement point and are written unchanged into our header. Pins, functions, `pg_pin` groups and areas come from the kit's cell groups. No table, index or capacitance is taken from the kit.
- Arcs and side states come from each cell's function by Boolean difference. An input that never affects the output, or a function that does not parse, stops the build. An arc with several side states of one sense (a21oi_2 B1 with A1A2 at 00, 01 and 10) gets a timing group for each state, with the state as `when` and `sdf_cond`, and a group without `when` that takes the slowest state at each point, delay and transition together. OpenSTA switches the group without `when` off where a tied side state makes a `when` true, so a tied stage is timed with its own state, and where logic drives a side input it keeps every group whose `when` it cannot decide, so max delay takes the slowest state and min delay the fastest. xnor2_1 gets one negative-unate and one positive-unate timing group per pin.
- Every deck includes the files of the kit's tt model section one by one, with the section's parameters, instead of naming the section with a `.lib` card, because ngspice reads the whole combined library for a `.lib` card in every session. char-9.3 holds the two to the same operating point.
- One ngspice session per cell loops over the grid with `alter` and echoes every altered value back. Every measured edge starts from the DC operating point of its input vector: each point is two transients, the rising input edge from the state with the input low and the falling edge from the state with it high, so no delay depends on how long the input dwelt before its edge. The grid study cuts its larger point sets into sessions of at most 160 points to spread them over the cores. Inputs are straight ramps whose 0 to 100 % time is the table slew times the derate over the 20 to 80 % span. Each transient is checked to start and end with the output within 1 % of a rail.
- The maximum step of each transient is set before it runs: 40 steps across the output edge, estimated low as a fifth of the load's estimate of the transition or a twenty-fifth of the input ramp, and never finer than 1.5 ps or a twentieth of the ramp. Every deck runs at reltol 1e-6, and every read-back vector is freed after its echo. `bin/wobbit steps` holds the rule to reference runs with a 0.1 ps step at the 40 points of `tests/cases/step_points.txt`, within 0.05 of the arc bound, and the tests step runs eight of them.
- Pin capacitance is written per edge as `rise_capacitance` and `fall_capacitance`, and `capacitance` is their mean. The written value is fitted over a stage set. Every input pin, in every arc-state, is driven for each edge by the cells that drive it in `sta/chain.v` or in a ring and by the weakest and the strongest of the six cells (ranked by the growth of their delay with load), at the middle and last point of each driver's slew index, with 1 fF and 50 fF behind the receiving cell. No driver and pin that are joined in `sta/chain_b.v` or `sta/chain_c.v` enter the set. Each driver also runs into a ladder of 16 capacitors from 1 to 32 fF at the same slews, and the value written is the one that minimises the worst error over the pin's set, delay and transition both, each in units of its bound (5 % or 2 ps). Three earlier definitions are still measured and reported beside it: the charge that an ideal ramp source delivers over the full swing, divided by the swing (`full_swing`), the charge up to the input's 50 % crossing divided by the swing up to it (`half_swing`), and the capacitor into which inv_1 has the same 50 % delay as into the pin (`reference_driver`).
- The fit uses no delay table. A capacitor stands in for the pin only if it gives the driver's delay and also the transition that the driver hands on, because NLDM takes both from one value. Our own bound holds every stage of the set to 5 % or 2 ps in both, and a cell with a pin edge past it stands in `signoff/pending` as `miss:char:capacitance:CELL`. OpenSTA 3.1.0 reads a receiver model only in timing groups and no delay calculator uses it, so the library has none.
- A ring's period is predicted as five stages of rise plus fall delay from the driven pin's tables, at the input slews that reproduce themselves through the transition tables and with the pin's own capacitance for each edge as the load. The prediction must lie within 10 % of the ring's measured period. A table is extrapolated linearly beyond its index, as OpenSTA does, and the report names every lookup of the settled stages that lies outside it.
- A ring starts from alternate levels on its stage outputs, and its period is the mean of 4 periods at Vdd/2 on the output of stage 1 after 2 periods of settling, over a window of 8 periods of a short scout run with a maximum step of 1/1500 of that period. The rings command checks both choices on the NAND and NOR rings each time. Halving the step must move the period by less than 4e-5 of it, and 10 periods after 3 of settling in a window of 16 must give the same period within 1e-5 of it.
- The offset fit is Gauss-Newton on both period models, with each residual taken relative to its measured period, started from the linear solve of the models' slopes. It stops when a step is below 1e-3 mV and refuses a die that takes more than 20 steps, a solution outside ±60 mV on either axis, and a period that is not a positive finite number. The synthetic dies are measured exactly as the models' offsets are, in ngspice sessions of the same rings and plan, each die's offsets added to the kit's `delvto` of every transistor and read back.
- `max_capacitance` is the load at which the slower output transition reaches `default_max_transition` at the largest slew, read from the last slew row of the grid for the arc-state that reaches it first. The other arc-states may reach it far beyond the grid, as xnor2_1's positive-unate ones do.
- Each cell is written to its own file, and the library is the merge of those files. The merge refuses files whose headers differ in any attribute, templates of one name whose variables or indexes differ, and a cell that two files hold.
- A run that fails, prints an error, or leaves a measurement unset stops the build, which keeps the deck and log under `build/runs/`. Successful runs are cached in `build/cache/` under the SHA-256 of the deck and of every file it includes.
- Timed paths: OpenSTA 3.1.0 cannot read the kit's cell netlist in `write_path_spice`, so it is given port-only stubs, and each written deck is checked and then given the kit's netlist and models, a capacitor of STA's end load, our own transient and the path delay at the library's thresholds. Its 0.1 mOhm net links become 1 Ohm, because ngspice 45 stops on them with "Timestep too small".
- Mapping: Yosys's default ABC script crashes on a library without a buffer cell, so `abc -liberty` runs with the classic `map` mapper. The proof reads the library's cells with their functions and runs `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`.
- Threshold offsets are added to the `delvto` that the kit's subcircuits already set on every transistor of the cell or ring. Each session reads the kit's values once, alters each to the sum and reads it back. A positive ΔVtp lowers |Vtp|. Each change is fitted in ps, not as a ratio, by a quadratic with a cross term at the offsets (0, 0), (±30, 0), (±60, 0), (0, ±30), (0, ±60) and (+60, +60) mV, and checked at (−45, +20) and (+25, −50) mV. The offset runs are the characterisation's points with their `delvto` alters.
- The sensitivities are measured on a grid of each cell's own, made of points of the 7-point base grid of each axis with the first and last among them, so that the corners of every table are measured. It comes from a study on the selection set (`tests/cases/die/selection_points.txt`, 48 or more points per arc-state drawn with seeds of their own, at (+50, −50), (−50, +50) and (−50, −50) mV). At each selection point the study adds the change measured on the base points, interpolated from a candidate grid, to the arc-state's nominal table and compares the sum with the direct run. Starting from base points 1, 3, 5 and 7, the worst point's interval is split at the base point nearest it on the axis where that lowers the worst more, until the worst is within 0.5 of the arc bound or no base point is left around it. Each choice of axes (linear or logarithmic for slew and load) is refined so, and the choice with the fewest points whose worst stays within the bound is taken. The 4 × 4 grid of base points 1, 3, 5 and 7 left die libraries up to 1.64 of the bound off at (+45, −52) mV, because the change bends along the load between 0.5 and 3.3 fF at large slews (figures under Die libraries in `doc/results.md`).
- A die's entry is the nominal entry plus the change a ΔVtn + b ΔVtp + c ΔVtn² + d ΔVtp² + e ΔVtn ΔVtp in ps, with the five coefficients interpolated bilinearly on linear axes from the cell's sensitivity grid to the entry's slew and load. The change is added in time units and never applied as a factor, because delays near zero at large slews have no meaningful ratio. Every arc-state gets its own die values from its own nominal tables, which the build writes beside each cell's library as `build/char/tt_025C_1v80/CELL.states.lib`, and each group of an arc with several side states takes its own state's die values, while the group without `when` takes the slowest state of the die at each entry, delay and transition together, as the nominal library does. The slowest nominal state must give the value of the group without `when` at every entry, and each state the values of its own group, or the die is refused. `max_capacitance` is found again from the die's last slew row by the nominal library's rule. Pin capacitance stays at its nominal value, because the stage-set fit behind it was run at the nominal thresholds only.
- The die check draws 12 or more slew and load points per arc-state with the generator of the unseen-point check and seeds from 2301, off every grid and every sensitivity grid and with every interval hit, and runs every side state of each arc at each point at (+17, −11), (−19, +14), (+45, −52), (0, +60) and (+60, +60) mV. The die library, interpolated as OpenSTA does, must lie within 5 % or 2 ps of the slowest direct value in the group without `when` and of each state's own run in that state's group at every point, and a direct run at the die's `max_capacitance` and the largest slew must give `default_max_transition` within 2 %.
- A crossing is the first simulator point at or above the level after one below it, moved back along the straight line between the two points. The recorded ring writes its rawfile from the end of the rings' settling at the rings' own step, so its mean period must match theirs, and its run is taken from the cache only while its run folder still holds the same deck and rawfile.
- The grids are refined once by the grid study and committed. A table cell is split where its centre or an edge midpoint misses bilinear interpolation by more than 2 % or 0.8 ps, up to 15 points per axis.

Results and their runs are in `doc/results.md`, and the reader and writer's in `doc/liberty.md`. The design review is kept in `doc/design_review.rst`.
