# Results at tt_025C_1v80

The figures below come from `.ci/run` on a clean clone of commit 91946a4, run as `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run`, so the worker pool had two cores. The clone had no copy of the locked files beside it, so signoff reported its lock check as not applicable there. `signoff run` in the working tree of the same commit passed the lock check as well.

## Sign-off

`signoff run signoff/wobbit.toml` ended in `SIGNOFF PASS wobbit: 6 passed; not applicable: lock, spec, goals`.

| check | result |
|---|---|
| rebuilt | `samples/wobbit__tt_025C_1v80.lib` equals the rebuilt library of six cells |
| liberty | 22 of 22 items, no complaint from OpenSTA, Yosys read the file |
| logic | 6 of 6 cells |
| arcs | 124 of 124 items, at one grid point and one point between grid points per table, and pin capacitance |
| reference | `kit_median_error_tt_plain_pct` = 9.31, the median of 11940 entries, against the bound of 25 % for plain netlists |
| faults | `delay_at_20_80` caught by arcs |

signoff compares capacitance only roughly (a factor of 1.35). Our own bound on it came with commit b5d6d47 and is reported under Pin capacitance below.

## Our tables against the kit's

`bin/wobbit reference` reads signoff's csv of every table entry beside the kit's and gives the error 100 (ours − kit) / |kit| in percent. The kit's tables come from extracted netlists and ours from the plain ones, so ours are faster at 83 % of the entries. Medians of the size of the error:

| cell | all tables | cell_rise | cell_fall | rise_transition | fall_transition | entries |
|---|---|---|---|---|---|---|
| inv_1 | 11.2 | 20.5 | 12.2 | 9.3 | 6.4 | 900 |
| nand2_2 | 5.6 | 4.3 | 8.0 | 5.2 | 6.9 | 1800 |
| nor3_1 | 9.8 | 7.7 | 13.1 | 9.7 | 10.8 | 2520 |
| a21oi_2 | 6.5 | 9.5 | 5.8 | 8.1 | 4.2 | 2520 |
| xnor2_1 | 12.9 | 14.4 | 14.0 | 11.0 | 9.3 | 3360 |
| clkinv_8 | 16.9 | 15.2 | 15.2 | 18.7 | 17.6 | 840 |
| all | 9.3 | | | | | 11940 |

Signed error of all 11940 entries (an error on a bin edge counts in the bin nearer zero):

| error (%) | below −50 | −50 to −25 | −25 to −10 | −10 to −5 | −5 to 0 | 0 to 5 | 5 to 10 | 10 to 25 | 25 to 50 | above 50 |
|---|---|---|---|---|---|---|---|---|---|---|
| entries | 110 | 899 | 4109 | 2382 | 2396 | 1001 | 550 | 382 | 111 | 0 |

The 110 entries below −50 % lie in `cell_fall` at the largest slews and smallest loads, where both delays are near zero or negative (a21oi_2 B1 at −11.2 ps against the kit's 0.18 ps is the largest share). clkinv_8 is faster than the kit at every entry, by 17 % at the median, the largest median of the six. `build/reports/reference_tt.txt` holds the histogram of each cell.

## Unseen points

`bin/wobbit build` compares every table with direct ngspice runs at 14 points per arc-state, drawn off the grid with seed 1 and the generator of drand48, with every slew and load interval hit, the last ones included. An arc with several side states (a21oi_2 B1) is run at each of its states' points in every state and compared with the slowest. The bound is 5 % of the direct value or 2 ps, whichever is larger. All 896 table values, as a share of the bound:

| cell | values | 0 to 0.1 | 0.1 to 0.2 | 0.2 to 0.3 | 0.3 to 0.4 | 0.4 to 0.5 | over 0.5 | worst | worst at |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 56 | 42 | 12 | 1 | 0 | 1 | 0 | 0.497 | cell_fall, 1.205 ns, 1.92 fF |
| nand2_2 | 112 | 90 | 20 | 2 | 0 | 0 | 0 | 0.227 | B rise_transition, 1.123 ns, 141 fF |
| nor3_1 | 168 | 140 | 25 | 3 | 0 | 0 | 0 | 0.224 | A cell_fall, 0.163 ns, 1.17 fF |
| a21oi_2 | 280 | 236 | 39 | 5 | 0 | 0 | 0 | 0.270 | B1 cell_fall, 1.459 ns, 7.00 fF |
| xnor2_1 | 224 | 210 | 13 | 1 | 0 | 0 | 0 | 0.235 | B negative_unate cell_fall, 1.201 ns, 7.33 fF |
| clkinv_8 | 56 | 35 | 17 | 4 | 0 | 0 | 0 | 0.250 | cell_fall, 0.786 ns, 9.19 fF |
| all | 896 | 753 | 126 | 16 | 0 | 1 | 0 | 0.497 | |

The worst value is inv_1 `cell_fall` at 1.205 ns and 1.922 fF, where the table gives 14.92 ps against 15.91 ps. Delays near zero at large slew and small load are where the 2 ps term of the bound decides. `build/reports/unseen_tt_025C_1v80.txt` gives the worst point of each arc and table.

## max_capacitance

`max_capacitance` is read from the largest-slew row of the grid, for the arc-state whose slower output transition reaches `default_max_transition` at the lowest load. A direct run of every arc-state at that load and at 1.5 ns gives the slower transition below, which must lie within 2 % of 1.5 ns.

| cell | max_capacitance (pF) | kit's value (pF) | slower transition (ns) | deviation |
|---|---|---|---|---|
| inv_1 | 0.1412 | 0.181284 | 1.5 | +0.00 % |
| nand2_2 | 0.28052 | 0.295725 | 1.5 | +0.00 % |
| nor3_1 | 0.045944 | 0.052195 | 1.5 | +0.00 % |
| a21oi_2 | 0.13925 | 0.128184 | 1.5 | −0.00 % |
| xnor2_1 | 0.069483 | 0.06959 | 1.5 | +0.00 % |
| clkinv_8 | 1.6958 | 1.38154 | 1.5 | +0.00 % |

The kit's values are shown only for comparison, and none of them is used.

## Side states and senses

- The B1 arc of a21oi_2 takes the slowest of A1A2 = 00, 01 and 10 at each point, separately for each output edge, with the transition of the state that gave the delay. In this run the state A1A2 = 10 was the slowest for both edges at all 225 grid points. test sidestate-1.2 runs each of the three states alone at 0.467 ns and 3.27 fF, where they differ by 3.7 % in `cell_fall` and 23 % in `cell_rise`, and the library's four entries there equal the slowest run to 7 digits.
- xnor2_1 has four arc-states, one of each sense per pin, and the library has one timing group for each. A copy of the four with the senses swapped fails every one of its points at the window's first rail check in ngspice (char-8.1).

## clkinv_8 at its largest load and slew

At 1.5 ns and 1.695 pF, the corner of its grid, the output of clkinv_8 reads 1.8 V at the start of the window, 0.11 µV in the middle and 1.799998 V at the end. Its 20 to 80 % transitions end 7.5 ns before the middle sample and 7.4 ns before the end sample, so the window of the deck holds the slowest point of the grid with room to spare. The slew and load indexes of every cell start at 10 ps and 0.5 fF.

## Grid study

`bin/wobbit grid CELL` ran once for each cell, outside CI, and its log is at the top of each grid file. inv_1 and nand2_2 were studied with the code of commit f0d25e7, and the other four with that of 91946a4 (nor3_1 and clkinv_8 with the earlier rule of the max_capacitance search, which gives the same result for them).

| cell | round | grid | tests over 2 % or 0.8 ps | worst, as a share of that bound |
|---|---|---|---|---|
| inv_1 | 2 | 15 × 15 | 12 of 3920 | 1.41 |
| nand2_2 | 2 | 15 × 15 | 0 of 7840 | 0.92 |
| nor3_1 | 2 | 14 × 15 | 2 of 10920 | 1.09 |
| a21oi_2 | 2 | 15 × 15 | 2 of 11760 | 1.06 |
| xnor2_1 | 2 | 14 × 15 | 0 of 14560 | 0.64 |
| clkinv_8 | 2 | 15 × 15 | 15 of 3920 | 1.27 |

Four studies stopped at 15 points on an axis with tests still above their margin. Each stands on the pending list as `miss:grid:CELL` with its count and worst share. This is a figure of the study and no accuracy gate, because the unseen-point check above is the gate and passes.

## CPU

User and system time of each ngspice session of the CI build, model loading included (about 7 s a session). A transient covers both output edges of one point, and the grid counts hold one capacitance point per input.

| cell | grid transients | grid CPU (s) | CPU per transient (s) | unseen transients | unseen CPU (s) | CPU per transient (s) |
|---|---|---|---|---|---|---|
| inv_1 | 226 | 20.1 | 0.089 | 15 | 5.2 | 0.348 |
| nand2_2 | 452 | 90.5 | 0.200 | 30 | 10.9 | 0.364 |
| nor3_1 | 633 | 117.7 | 0.186 | 45 | 12.7 | 0.282 |
| a21oi_2 | 1128 | 341.6 | 0.303 | 159 | 50.0 | 0.315 |
| xnor2_1 | 842 | 219.9 | 0.261 | 60 | 20.8 | 0.347 |
| clkinv_8 | 226 | 86.3 | 0.382 | 15 | 10.3 | 0.687 |
| all | 3507 | 876.1 | | 324 | 109.9 | |

The timed steps of `.ci/run` took 697 s of wall time on two cores with an empty HOME:

| step | wall time (s) |
|---|---|
| build (characterisation of six cells, library, unseen points) | 566 |
| tests (482 passed, 0 failed) | 102 |
| signoff, with the fault run | 29 |
| reference report and pending check (timed again afterwards in the same clone) | 0.5 |

The a21oi_2 session (342 s of CPU) sets the build's critical path, while the other core runs the other five cells (535 s). The build stays inside its budget of 20 minutes, so no session was cut.

## Timed paths

The figures of this section and the next come from `.ci/run` on a clean clone of commit 53b3042, run as above. That run ended in `SIGNOFF PASS` with 511 tests passed and none failed. Its steps took 613 s (build), 68 s (paths), 1 s (mapping), 167 s (tests) and 47 s (signoff), with two helpers running ngspice on the machine's other cores, so the build and tests were slower than in the run of 91946a4.

`bin/wobbit paths` times the six-cell chain of `sta/chain.v` (inv_1, nand2_2, nor3_1, a21oi_2, xnor2_1 and clkinv_8, each a ring stage with its side inputs tied) in OpenSTA and writes the worst rise and the worst fall path with `write_path_spice`. Each deck gets the kit's netlist and models, a capacitor of the end load that OpenSTA used, and a transient of its own. The path delay is measured from `in` to `out` at 50 % of the supply, as the library's thresholds say. The input slews are the smallest, middle and largest index of inv_1 (0.01, 0.2823 and 1.5 ns), and the end loads are 1, 10 and 50 fF, so there are 18 paths. The decks of the kit's library are the same circuits, so the same 18 ngspice runs serve both comparisons. Error of OpenSTA's arrival against ngspice, in percent:

| edge | slew (ns) | 1 fF, ours | 10 fF, ours | 50 fF, ours | 1 fF, kit | 10 fF, kit | 50 fF, kit |
|---|---|---|---|---|---|---|---|
| rise | 0.01 | +4.62 | +4.33 | +2.99 | +37.79 | +35.21 | +30.58 |
| rise | 0.2823 | +6.64 | +6.29 | +4.93 | +37.33 | +35.15 | +31.13 |
| rise | 1.5 | +9.12 | +8.69 | +7.18 | +51.42 | +48.76 | +43.68 |
| fall | 0.01 | −3.96 | −3.38 | −1.88 | +15.99 | +15.47 | +15.38 |
| fall | 0.2823 | −2.94 | −2.46 | −1.21 | +13.00 | +12.65 | +12.78 |
| fall | 1.5 | −2.45 | −2.11 | −1.15 | +3.39 | +3.37 | +4.02 |

| \|error\| / 10 % | 0 to 0.2 | 0.2 to 0.4 | 0.4 to 0.6 | 0.6 to 0.8 | 0.8 to 1.0 | over 1.0 |
|---|---|---|---|---|---|---|
| our library | 3 | 7 | 3 | 3 | 2 | 0 |
| the kit's library | 0 | 2 | 1 | 0 | 0 | 15 |

Every path on our library lies within the 10 % bound, and the worst is the rise path at 1.5 ns and 1 fF (+9.12 %, 0.4509 against 0.4132 ns). OpenSTA is slower than ngspice on every rise path and faster on every fall path. The kit's library, made from extracted netlists, is 3 to 51 % slower than our plain-netlist SPICE, which gates nothing and shows the size of the parasitics that our tables leave out.

One path was also taken apart (paths-3.1, 3.2). The `report_dcalc` delays of the six stages at 0.2823 ns and 10 fF add up to OpenSTA's arrival. inv_1 alone, driving a capacitor of the 4.11 fF that OpenSTA gives its output, takes 70.5 ps in ngspice against 70.3 ps in its `cell_fall` table. In the chain it takes 61.1 ps, because nand2_2's input, not a capacitor, is its load. A single pin capacitance cannot model that load, and this is one source of the path errors above.

## Mapping

`bin/wobbit map` maps `tests/cases/mapping/compare4.v`, a four-bit magnitude comparator, with Yosys (`synth -flatten`, `abc -liberty` with the classic mapper) on every written library. The netlist holds only cells of that library:

| cell | instances |
|---|---|
| inv_1 | 12 |
| nand2_2 | 14 |
| nor3_1 | 5 |
| a21oi_2 | 1 |
| xnor2_1 | 1 |
| clkinv_8 | 0 |

Yosys proves the netlist equivalent to the RTL for all three outputs (`equiv_make`, `equiv_simple`, `equiv_induct`, `equiv_status -assert`). A copy with a nand2 swapped for a nor3, with an inverter removed, or with an output renamed fails the proof (mapping-2.2 to 2.4). OpenSTA reads the netlist with our library and `report_checks` prints no warning. The worst path is 0.461 ns from `a[1]` to `gt`.

## Threshold sensitivities

The figures of this section and the next come from `.ci/run` on a clean clone of commit 313c491, run as above with nothing else on the machine. That run ended in `SIGNOFF PASS` with 549 tests passed and none failed. Its steps took 692 s (build), 64 s (paths), 1 s (mapping), 169 s (sensitivities), 120 s (rings), 142 s (tests) and 38 s (signoff). The two new steps add 289 s, inside their budget of 10 minutes. The ngspice CPU of the same build was 20 to 80 % higher per transient than in the run of 91946a4, from the machine and not the decks.

`bin/wobbit sens` adds ΔVtn and ΔVtp to the `delvto` that the kit's subcircuits set on every transistor of the cell (−14 mV on inv_1's PMOS at tt). Each session reads the kit's values once, alters each to the sum and reads it back, and a read-back other than the sum fails the point. Every one of the 16 arc-states is measured at the offsets (0, 0), (±30, 0), (±60, 0), (0, ±30), (0, ±60) and (+60, +60) mV and at the two check offsets (−45, +20) and (+25, −50) mV, on the 4 × 4 sub-grid of base points 1, 3, 5 and 7 of each axis, in one ngspice session per cell. That is 3072 transients. At each sub-grid point a quadratic in ΔVtn and ΔVtp with a cross term is fitted to the change in ps of each of the four quantities, 1024 fits in all.

A positive ΔVtp speeds the pull-up and a positive ΔVtn slows the pull-down. For inv_1 at 0.0531 ns and 3.28 fF, `cell_rise` goes from 58.23 to 56.27 ps at (0, +30) mV, and `cell_fall` from 34.62 to 36.26 ps at (+30, 0) mV (sens-2.1).

| fit residual (ps) | below 0.001 | 0.001 to 0.01 | 0.01 to 0.1 | 0.1 to 1 | 1 or more |
|---|---|---|---|---|---|
| values (of 9216) | 3461 | 2819 | 2343 | 593 | 0 |

The worst residual is −0.568 ps, nor3_1 C `rise_transition` at 1.5 ns and 45.9 fF at (0, −30) mV. At the check offsets, the fitted change against the direct change is within a tenth of the arc bound (5 % of the direct value or 2 ps) at 2047 of the 2048 values, and the worst is a21oi_2 B1 (A1A2 = 10) `cell_fall` at 1.5 ns and 0.5 fF at (+25, −50) mV: 14.276 ps fitted against 14.566 ps, 0.123 of its bound. This is a figure of the method. The die library, which the scaler will write, is where the bound will gate.

The offset runs take a maximum step of 1/30 of the faster output edge, never finer than the characterisation's, and a shorter window after the second edge. Over all 11264 direct changes they agree with runs under the characterisation's own rules to 0.04 of the bound (0.41 ps at worst). A shorter first window was tried and left out, because it moved a21oi_2's A1 and A2 delays by up to 1 ps.

CPU of the offset sessions in that run, model loading included:

| cell | transients | CPU (s) | CPU per transient (s) |
|---|---|---|---|
| inv_1 | 192 | 9.4 | 0.049 |
| nand2_2 | 384 | 34.1 | 0.089 |
| nor3_1 | 576 | 41.5 | 0.072 |
| a21oi_2 | 960 | 118.8 | 0.124 |
| xnor2_1 | 768 | 79.7 | 0.104 |
| clkinv_8 | 192 | 36.2 | 0.188 |

## Rings

`bin/wobbit rings` builds a five-stage ring of each of the six cells, every stage wired as an inverter with its side inputs tied to the first side state of the driven pin, and starts it from a `.ic` on alternate nodes. The period is the mean of 4 periods at Vdd/2 on the output of stage 1 after 2 periods of settling, from crossings that ngspice interpolates between its points. A ring that stops, or whose periods spread by more than 0.1 %, fails its run, and a ring of four stages fails so (rings-2.4). A short scout run sets each ring's maximum step to 1/1500 of its period and its window to 8 periods, with gear and reltol 1e-5. Before commit 0487a1c the rings measured 10 periods after 3 in a window of 16, and the figures of this section come from `.ci/run` on a clean clone of 0487a1c unless a run is named.

| ring | stage | ties | period (ps) |
|---|---|---|---|
| inv_1 | A | | 264.2872 |
| nand2_2 | A | B=1 | 353.1990 |
| nor3_1 | A | B=0, C=0 | 870.8215 |
| a21oi_2 | A1 | A2=1, B1=0 | 645.9490 |
| xnor2_1 | A | B=0 | 1042.0457 |
| clkinv_8 | A | | 283.1220 |

Halving the maximum step moves the NAND and NOR periods by 1.06e-5 and 1.09e-5 of the period, and the command fails if it moves them by more than 4e-5. The command also runs both rings at the kit's thresholds with 10 periods after 3 in a window of 16, and fails if the short window's period differs by more than 1e-5 of the period. It differed by 2.8e-7 (NAND, 353.19900 against 353.19910 ps) and by less than the last digit of `meas` (NOR).

Before the window was shortened, a study outside CI ran both rings at (0, 0), (+21.3, −21.3), (−21.3, +21.3), (+60, 0) and (0, −60) mV with 1 or 2 periods of settling and 3 to 8 periods averaged, each in a window just long enough for its crossings. No period moved by more than 6.3e-7 of the period against 10 periods after 3 in 16, which is the resolution of the seven digits that `meas` prints. Its script was not committed. Halving the window halves the CPU of a ring transient, because the step is unchanged.

The NAND (nand2_2) and NOR (nor3_1) rings are the fit's flavours. Each runs at the ten offsets of the sensitivities and the two check offsets in one ngspice session, with `delvto` read, altered and read back on every transistor of every stage. A quadratic with a cross term is fitted to the change of the period in ps:

| flavour | T (ps) | ΔVtn (ps/mV) | ΔVtp (ps/mV) | ΔVtn² (ps/mV²) | ΔVtp² (ps/mV²) | ΔVtn ΔVtp (ps/mV²) |
|---|---|---|---|---|---|---|
| NAND | 353.1990 | +0.3032 | −0.2852 | +3.120e-4 | +4.585e-4 | −1.426e-4 |
| NOR | 870.8215 | +0.6015 | −0.9300 | +4.145e-4 | +1.753e-3 | −2.913e-4 |

The coefficients agree with those of the longer window (run of 313c491) in every digit shown there. Both models go to `build/rings/models_tt_025C_1v80.txt` with the ring plan they were fitted with, and the offset fit reads them from there.

All 20 residuals of the two fits lie below half of 4e-4 of the period.

At the offsets it never saw, each model must reproduce the direct period within 4e-4 of the period, or the command fails:

| offset (mV) | NAND direct (ps) | NAND model (ps) | error / T | NOR direct (ps) | NOR model (ps) | error / T |
|---|---|---|---|---|---|---|
| (−45, +20) | 334.8397 | 334.7916 | −1.44e-4 | 827.0990 | 826.9555 | −1.74e-4 |
| (+25, −50) | 376.5533 | 376.5616 | +2.22e-5 | 937.3177 | 937.3643 | +4.97e-5 |

Both models pass. The composed model follows each stage's transition change into the next stage's delay, with the cell sensitivities interpolated to the ring's mean stage slews. In the run of 313c491 its load was the pin's single capacitance. Since b5d6d47 each edge takes the pin's capacitance for that edge, which moved the slopes in the fourth digit only, because the written rise and fall values differ by less than 1 %:

| flavour | slope | composed at 313c491 (ps/mV) | composed at b5d6d47 (ps/mV) | fitted (ps/mV) | apart at b5d6d47 |
|---|---|---|---|---|---|
| NAND | ΔVtn | +0.2986 | +0.2986 | +0.3032 | 1.5 % |
| NAND | ΔVtp | −0.3146 | −0.3146 | −0.2852 | 10.3 % |
| NOR | ΔVtn | +0.6054 | +0.6056 | +0.6015 | 0.7 % |
| NOR | ΔVtp | −1.0782 | −1.0792 | −0.9300 | 16.0 % |

The ΔVtn slopes agree within 2 %, and the ΔVtp slopes do not, so the composed model stands as `miss:fit:composed_sensitivity` on the pending list. The run of 0487a1c gave the same composed and fitted slopes, with the NOR ΔVtn slopes 0.67 % apart.

### Periods from the library

Since b5d6d47 `bin/wobbit rings` also predicts each ring's period from the written library: five stages of `cell_rise` plus `cell_fall` of the driven pin, at the input slews that reproduce themselves through the transition tables (found by iteration, never extrapolated), with the pin's own `rise_capacitance` and `fall_capacitance` as the loads. The bound is the specification's 10 % of the ring's period, and a miss fails the command. From `.ci/run` on a clean clone of b5d6d47:

| ring | ring run (ps) | from the library (ps) | error | input rise (ps) | input fall (ps) |
|---|---|---|---|---|---|
| inv_1 | 264.29 | 265.44 | +0.44 % | 27.65 | 12.93 |
| nand2_2 | 353.20 | 345.70 | −2.12 % | 30.31 | 22.26 |
| nor3_1 | 870.82 | 903.85 | +3.79 % | 111.02 | 34.49 |
| a21oi_2 | 645.95 | 655.97 | +1.55 % | 64.73 | 31.97 |
| xnor2_1 | 1042.05 | 1053.15 | +1.07 % | 118.77 | 47.04 |
| clkinv_8 | 283.12 | 276.17 | −2.46 % | 20.29 | 19.11 |

Every prediction lies within 0.4 of the bound. The stage slews the tables settle at are close to the rings' own mean stage transitions (30.31 and 22.26 ps against 30.37 and 23.46 ps measured in the NAND ring). The offset fit, which is not built yet, is to rest on the direct period models.

In the run of b5d6d47 a ring session took 4.1 to 16.7 s of CPU per ring transient, model loading included, with 12 transients in each of the NAND and NOR sessions. In the run of 0487a1c, with half the window, it took 5.4 (NOR) and 6.8 s (NAND) in those sessions and 12.1 to 22.7 s in the one-transient sessions of the other rings, where the loading of the models (6 to 9 s) dominates. That CI run's timings lie above those of a run in the working tree the same day (NAND 5.67 and NOR 4.18 s), so they vary by about a third between runs.

## Offset fit

`bin/wobbit offsets` runs the NAND and NOR rings of the planted dies in `tests/cases/dies/planted.txt`, each die's ΔVtn and ΔVtp added to the kit's `delvto` of every transistor of every stage and read back, in the sessions and with the plan of the period models. Each flavour's dies run in two sessions, one a worker. The periods go to `build/fit/planted_tt_025C_1v80.csv`, and the fit reads them from there exactly as `bin/wobbit fit` reads a user's file. CI runs the 36 dies at every pair of ±1.3, ±11.3 and ±21.3 mV. The 100 dies at every pair of ±1.3, ±6.3, ±11.3, ±16.3 and ±21.3 mV ran with `bin/wobbit offsets --all` in the clean clone of 0487a1c after its `.ci/run`. Every die of both sets was recovered within 0.3 mV of its planted offsets on both axes, against the specification's 2 mV.

Signed errors (fitted minus planted):

| error (mV) | ΔVtn, 36 dies of CI | ΔVtp, 36 dies of CI | ΔVtn, 100 dies | ΔVtp, 100 dies |
|---|---|---|---|---|
| below −2 | 0 | 0 | 0 | 0 |
| −2 to −0.5 | 0 | 0 | 0 | 0 |
| −0.5 to −0.2 | 1 | 4 | 3 | 11 |
| −0.2 to −0.1 | 5 | 6 | 14 | 19 |
| −0.1 to 0 | 10 | 8 | 29 | 19 |
| 0 to 0.1 | 13 | 8 | 38 | 22 |
| 0.1 to 0.2 | 7 | 7 | 16 | 23 |
| 0.2 to 0.5 | 0 | 3 | 0 | 6 |
| 0.5 to 2 | 0 | 0 | 0 | 0 |
| above 2 | 0 | 0 | 0 | 0 |

The worst die on both axes, in both sets, is die100 at (+21.3, +21.3) mV, fitted at (+21.069, +21.007) mV, −0.231 mV off on ΔVtn and −0.293 mV on ΔVtp. The errors are not random. They grow along the diagonal, positive at (−21.3, −21.3) (+0.177 and +0.235 mV) and negative at (+21.3, +21.3). That fits an error of the quadratic period models, which were fitted on the axes and at (+60, +60) mV only. Near die100 the NOR model is 1.27e-4 of T off (the re-run below), and a period error of 1e-4 of T moves an offset by about 0.3 mV through the fit. The condition number of the relative Jacobian lies between 7.98 and 8.60 over all dies, and Gauss-Newton took 2 or 3 steps from the linear solve.

As a second simulation, the rings of the worst die ran again at its fitted offsets. Both periods must agree with the die's own within 4e-4 of the period, the bound that the period models are held to:

| ring | die100 (ps) | re-run at the fitted offsets (ps) | error / T |
|---|---|---|---|
| NAND | 353.8738 | 353.8800 | +1.77e-5 |
| NOR | 864.7880 | 864.8978 | +1.27e-4 |

How far each offset moves when one measured period is 0.1 % too long, at the nominal die, is the precision that a user's periods need:

| period 0.1 % too long | ΔVtn moves (mV) | ΔVtp moves (mV) |
|---|---|---|
| NAND | +2.966 | +1.928 |
| NOR | −2.251 | −2.381 |

The offsets step took 215 s of wall time on two cores in that run, against its limit of 5 minutes, and a run in the working tree the same day took 155 s. Its four die sessions took 6.2 to 6.35 s (NAND) and 4.5 s (NOR) of CPU per ring transient, model loading included, and the two re-runs of one transient each 14.1 and 11.2 s. `bin/wobbit offsets --all` took 451 s on the same two cores, at 5.1 to 5.2 s (NAND) and 3.4 to 3.5 s (NOR) of CPU per ring transient, and its histogram, worst die, condition numbers and re-run came out as above.

The whole `.ci/run` of 0487a1c took 2500 s, about 42 minutes: build 1220 s, capacitance 45 s, paths 93 s, mapping 1 s, sensitivities 321 s, rings 195 s, offsets 215 s, tests 351 s (694 passed, 0 failed) and signoff 59 s. It ended in `SIGNOFF PASS wobbit: 6 passed`, and the pending check passed with 21 rows. That is over the 30 minutes we hold CI to, and stands as `miss:ci:wall_time`.

## Pin capacitance

The figures of this section come from `.ci/run` on a clean clone of commit b5d6d47, run as above, and from `bin/wobbit capacitance --libraries` in that clone afterwards.

Every input is measured per edge, each edge in a transient of its own from the DC state before it, at the geometric middle of its cell's grid (0.1225 ns and the middle load) with the other inputs in the pin's first side state. Each cell's inputs run in one session, which holds for every input the cell on an ideal ramp source and the cell on the reference driver. We measure three definitions:

| definition | rise or fall capacitance |
|---|---|
| `full_swing` | charge that the ramp source delivers over the whole window, over the supply |
| `half_swing` | charge up to the input's 50 % crossing, over the swing up to it |
| `reference_driver` | the capacitor into which inv_1, driven by a ramp at 0.1225 ns, has the same 50 % delay as into the pin, interpolated on a ladder of 129 capacitors from 0.25 to 64 fF (16 to an octave) |

| pin | `full_swing` rise / fall (fF) | `half_swing` rise / fall (fF) | `reference_driver` rise / fall (fF) |
|---|---|---|---|
| inv_1 A | 2.057 / 2.056 | 1.919 / 1.636 | 1.893 / 1.628 |
| nand2_2 A | 4.113 / 4.113 | 3.790 / 3.250 | 3.735 / 3.211 |
| nand2_2 B | 4.044 / 3.997 | 3.881 / 3.271 | 3.774 / 3.257 |
| nor3_1 A | 2.022 / 2.035 | 1.907 / 1.618 | 1.875 / 1.608 |
| nor3_1 B | 2.026 / 2.037 | 1.881 / 1.603 | 1.823 / 1.578 |
| nor3_1 C | 2.057 / 2.056 | 1.861 / 1.613 | 1.796 / 1.586 |
| a21oi_2 A1 | 4.048 / 4.072 | 3.776 / 3.229 | 3.717 / 3.193 |
| a21oi_2 A2 | 3.979 / 3.957 | 3.879 / 3.247 | 3.764 / 3.233 |
| a21oi_2 B1 | 4.113 / 4.113 | 3.809 / 3.252 | 3.719 / 3.218 |
| xnor2_1 A | 3.813 / 3.774 | 3.838 / 3.277 | 3.761 / 3.249 |
| xnor2_1 B | 3.435 / 3.456 | 3.690 / 2.744 | 3.607 / 2.709 |
| clkinv_8 A | 17.984 / 17.978 | 18.561 / 13.053 | 18.833 / 13.057 |

The charge measurements give a plain 2 fF capacitor its value on both edges to 0.05 % (pincap-7.1). As a second simulation, inv_1 into a capacitor of nand2_2 A's `reference_driver` value takes 93.139 ps (output rising, 3.7353 fF) and 47.326 ps (falling, 3.2114 fF) against 93.135 and 47.325 ps into the pin, while the other edge's value is 5.1 % and 7.6 % off (pincap-8.1 and 8.2, printed by the tests of the commit after b5d6d47).

### Choice of the definition

`bin/wobbit capacitance` runs every driving stage of the chain in ngspice twice, into the real next stage with the rest of the chain and a 10 fF end load behind it, and into a capacitor of the receiving pin's value for the edge that the pin makes. The driver's input is a ramp at the middle point of its slew index (0.2823 ns) from the DC state, and no delay table enters. Errors of the delay and of the 20 to 80 % transition at the driver's output, capacitor against real pin:

| stage | driver into pin | pin edge | delay into the pin (ps) | `full_swing` | `half_swing` | `reference_driver` | transition into the pin (ps) | `full_swing` | `half_swing` | `reference_driver` |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | inv_1 into nand2_2 A | fall | 61.13 | +15.4 % | +0.5 % | −0.2 % | 66.35 | −0.8 % | −9.0 % | −9.3 % |
| 1 | inv_1 into nand2_2 A | rise | 148.95 | +2.9 % | −0.0 % | −0.6 % | 95.73 | −4.9 % | −7.8 % | −8.3 % |
| 2 | nand2_2 into nor3_1 A | fall | 42.89 | +10.2 % | +0.0 % | −0.2 % | 50.98 | +1.2 % | −4.3 % | −4.4 % |
| 2 | nand2_2 into nor3_1 A | rise | 103.38 | +1.5 % | +0.2 % | −0.1 % | 59.83 | +1.9 % | +0.5 % | +0.1 % |
| 3 | nor3_1 into a21oi_2 A1 | fall | 88.25 | +7.8 % | −0.1 % | −0.5 % | 70.86 | +1.3 % | −5.3 % | −5.6 % |
| 3 | nor3_1 into a21oi_2 A1 | rise | 263.32 | +2.1 % | −0.3 % | −0.8 % | 194.36 | −7.6 % | −11.8 % | −12.7 % |
| 4 | a21oi_2 into xnor2_1 A | fall | 82.81 | +4.0 % | −0.1 % | −0.3 % | 65.34 | −0.7 % | −4.5 % | −4.7 % |
| 4 | a21oi_2 into xnor2_1 A | rise | 168.29 | +0.1 % | +0.2 % | −0.2 % | 84.12 | −0.8 % | −0.5 % | −1.4 % |
| 5 | xnor2_1 into clkinv_8 A | fall | 175.19 | +16.7 % | −0.2 % | −0.1 % | 178.36 | −12.5 % | −29.3 % | −29.3 % |
| 5 | xnor2_1 into clkinv_8 A | rise | 467.63 | −5.5 % | −3.6 % | −2.7 % | 439.72 | −5.9 % | −3.2 % | −1.9 % |

By the delay alone `reference_driver` would win, every stage within 2.7 %. Its capacitor, however, hands the next stage a transition up to 29 % short, because the receiving cell's Miller charge flows mostly after the 50 % crossing, and a capacitor of the delay-matched value leaves that charge out. NLDM takes the driver's delay and the transition that the next stage sees from the same capacitance, so the figure judges both against the same 5 % or 2 ps, and the candidate whose worst stage in either lies least far out is written. That is `full_swing` at 3.35 of the bound (a delay, +16.7 %), against 5.85 for `reference_driver` and 5.86 for `half_swing` (both the transition into clkinv_8 A). `capacitance` is written as the mean of the two edges.

The copies of the library below show what the delay-matched values would do downstream, and they are why the transition is judged.

| definition | worst timed path | rise paths | fall paths | ring periods from the library | NAND ΔVtn, ΔVtp apart | NOR ΔVtn, ΔVtp apart |
|---|---|---|---|---|---|---|
| `full_swing` (written) | +9.17 % (rise, 1.5 ns, 1 fF) | +3.04 to +9.17 % | −3.92 to −1.12 % | −2.46 to +3.79 % | 1.5 %, 10.3 % | 0.7 %, 16.0 % |
| `half_swing` | −9.81 % (rise, 0.01 ns, 50 fF) | −9.81 to −5.83 % | −5.13 to −2.18 % | −10.84 % (clkinv_8, a miss) to −0.29 %, inv_1 not predicted | 8.5 %, 5.1 % | 0.1 %, 11.0 % |
| `reference_driver` | −10.17 % (rise, 0.01 ns, 50 fF), a miss | −10.17 to −6.30 % | −4.94 to −1.98 % | −10.68 % (nand2_2, a miss) to −0.93 %, inv_1 not predicted | 8.8 %, 4.2 % | 0.1 %, 10.0 % |

With either smaller value the paths and rings turn fast by up to 10 %, past the specification's 10 % on one path and on two rings. The inv_1 ring is not predicted with them, because its stage slews settle below the tables' first slew index (9.3 ps against 10 ps), and no table is extrapolated. The composed ΔVtp slopes come closer to the rings' own with the smaller values, and NAND's ΔVtn moves away.

### Our bound

Our own bound holds the delay of every stage into the written value to 5 % of the delay into the pin or 2 ps, whichever is larger. The `full_swing` values miss it on five of the ten stage edges, all with the receiving pin falling but one: nand2_2 A (+15.4 %, 3.08 of the bound), nor3_1 A (+10.2 %), a21oi_2 A1 (+7.8 %) and clkinv_8 A (+16.7 % falling, −5.5 % rising). Each stands in `signoff/pending` as `miss:char:capacitance:CELL` with its figure. The command fails when a missing stage has no row, when a row stands over stages that pass, and when the written values are not those of the chosen definition to 7 digits.

### Which stage carries the path error

`bin/wobbit paths` now measures each stage of every path in ngspice and takes OpenSTA's arrival at every pin. On the written library the worst path is the rise path at 1.5 ns and 1 fF, +9.17 %, against +9.12 % in the run of 53b3042 before this change. The 5 % that we aimed at is not reached, and it stands as `miss:paths:five_percent_aim`. Stage errors over the 18 paths:

| stage | cell | error (ps) | error | largest on |
|---|---|---|---|---|
| u1 | inv_1 | +1.91 to +20.69 | +0.48 to +49.36 % | 3 of 18 paths |
| u2 | nand2_2 | −1.61 to +3.49 | −5.41 to +10.10 % | 0 |
| u3 | nor3_1 | −2.83 to +3.27 | −1.62 to +8.12 % | 0 |
| u4 | a21oi_2 | −4.79 to +2.14 | −5.83 to +3.03 % | 0 |
| u5 | xnor2_1 | −37.64 to +20.52 | −9.69 to +17.08 % | 15 of 18 paths |
| u6 | clkinv_8 | −5.30 to +4.93 | −4.93 to +23.77 % | 0 |

xnor2_1 carries the error on 15 paths. Its falling output into clkinv_8's 18 fF is 20.5 ps slow in OpenSTA, the stage that misses our bound by most. Its rising output is up to 37.6 ps fast, by an amount that shrinks as the end load grows, which we have not traced. inv_1 carries the error on the three paths at 1.5 ns, where its falling output into nand2_2 A is up to 20.7 ps slow. Both slow stages are the `full_swing` value overstating the load for the driver's delay, which one capacitance per edge cannot avoid while it also has to give the next stage its transition.

### CPU

The capacitance sessions in the CI build of b5d6d47 (model loading included):

| session | transients | CPU (s) |
|---|---|---|
| reference driver, 129 capacitors and both edges | 258 | 21.9 |
| inv_1 | 2 | 8.1 |
| nand2_2 | 4 | 9.3 |
| nor3_1 | 6 | 12.7 |
| a21oi_2 | 6 | 14.2 |
| xnor2_1 | 4 | 10.9 |
| clkinv_8 | 2 | 8.7 |

The stage sessions of `bin/wobbit capacitance` took 25.1 s (the real chain) and 7.3 to 7.7 s for each candidate. That CI run was on the slower of the two machines of this kind that we have seen, so its grid sessions took 831.7 s of CPU for a21oi_2 against 341.6 s in the run of 91946a4. Its steps took 1224 s (build), 37 s (capacitance), 91 s (paths), 1 s (mapping), 354 s (sensitivities), 226 s (rings), 329 s (tests, 643 passed and 2 failed) and 67 s (signoff), about 39 minutes in all, which is more than the 30 minutes we hold CI to (`miss:ci:wall_time`). The two failed tests were failed_run-1.2 and 1.5, which still counted one run folder and an empty cache for a char command that now also runs the capacitance sessions, and they were mended in the commit after b5d6d47. `signoff run` ended in `SIGNOFF PASS wobbit: 6 passed`, and its rough comparison of pin capacitance passed among the 124 arcs items.

## Liberty reader on the kit's ccsnoise files

The two ccsnoise libraries of the kit hold the same 428 cells as the plain ones with their noise and current-source models, and a round trip of either needs about 3.7 GB, so it runs outside CI. Each was run once at commit 04f9b09, on one core beside other work, with

```
/usr/bin/time -f "wall %e s user %U s sys %S s maxrss %M kB" taskset -c 6 \
    bin/wobbit roundtrip $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/FILE
```

| file | size (bytes) | cells | parse, write, parse | wall (s) | CPU (s) | peak memory (MB) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71,256,886 | 428 | identical | 35.4 | 35.3 | 3,722 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 67,867,563 | 428 | identical | 29.2 | 29.2 | 3,541 |

Both were read with every table check of the reader on. OpenSTA 3.1.0 read each file with no error or warning (`read_liberty` in a fresh `sta`, 1.7 to 1.9 s). The peak is the resident size that `bin/wobbit roundtrip` reads from `/proc/self/status` after the three steps, and `/usr/bin/time` gave 3,812 and 3,626 MB for the whole process.
