# Results at tt_025C_1v80

The figures below come from `.ci/run` on a clean clone of commit 658970c, run as `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run`, so the worker pool had two cores. The earlier runs of commits f0d25e7 and 7891078, which cut each cell's grid into sessions of 160 points, gave the same unseen-point report, kit median and fault text. The clone had no copy of the locked files beside it, so signoff reported its lock check as not applicable in these runs.

## Sign-off

`signoff run signoff/wobbit.toml` ended in `SIGNOFF PASS wobbit: 6 passed; not applicable: lock, spec, goals`.

| check | result |
|---|---|
| rebuilt | `samples/wobbit__tt_025C_1v80.lib` equals the rebuilt library |
| liberty | 10 of 10 items, no complaint from OpenSTA, Yosys read the file |
| logic | 2 of 2 cells |
| arcs | 27 of 27 items, at one grid point and one point between grid points per table, and pin capacitance |
| reference | `kit_median_error_tt_plain_pct` = 6.4992, the median of 2700 entries, inv_1 furthest at 11.2 % |
| faults | `delay_at_20_80` caught by arcs: inv_1 A to Y fall delay at 650.7 ps and 1.281 fF gives 306 ps in the table against 24.93 ps in ngspice |

signoff compares capacitance only roughly (a factor of 1.35). It measured inv_1 A at 2.054 to 2.057 fF against our 2.056 fF. A tighter bound of our own is not set yet and stands on the pending list.

## Unseen points

`bin/wobbit build` compares every table with direct ngspice runs at 14 points per arc-state drawn off the grid with seed 1, with every slew and load interval hit, the last ones included. The bound is 5 % of the direct value or 2 ps, whichever is larger. All 168 table values:

| error / bound | values |
|---|---|
| 0.0 to 0.1 | 140 |
| 0.1 to 0.2 | 21 |
| 0.2 to 0.3 | 5 |
| 0.3 to 0.4 | 2 |
| 0.4 to 1.0 | 0 |
| over 1.0 | 0 |

Worst value per table (slew in ns, load in pF):

| cell | arc | table | worst / bound | slew | load | error (ps) |
|---|---|---|---|---|---|---|
| inv_1 | A | cell_rise | 0.099 | 0.6211 | 0.01845 | −2.11 |
| inv_1 | A | cell_fall | 0.232 | 1.174 | 0.000712 | −0.46 |
| inv_1 | A | rise_transition | 0.158 | 0.06317 | 0.003097 | 0.32 |
| inv_1 | A | fall_transition | 0.276 | 0.1448 | 0.02624 | 1.63 |
| nand2_2 | A | cell_rise | 0.109 | 0.6211 | 0.02882 | −2.12 |
| nand2_2 | A | cell_fall | 0.315 | 1.174 | 0.001008 | −0.63 |
| nand2_2 | A | rise_transition | 0.196 | 0.06317 | 0.005345 | 0.39 |
| nand2_2 | A | fall_transition | 0.229 | 0.1448 | 0.04295 | 1.86 |
| nand2_2 | B | cell_rise | 0.113 | 0.1791 | 0.001788 | −0.55 |
| nand2_2 | B | cell_fall | 0.304 | 1.393 | 0.001016 | −0.61 |
| nand2_2 | B | rise_transition | 0.091 | 0.9658 | 0.02706 | −1.38 |
| nand2_2 | B | fall_transition | 0.091 | 0.1131 | 0.01382 | 0.28 |

The worst point is nand2_2 A cell_fall at 1.174 ns and 1.008 fF, where the table gives −5.77 ps against −5.14 ps. Delays near zero at large slew and small load are negative on the plain netlist, so the 2 ps term of the bound decides there.

## max_capacitance

`max_capacitance` is read from the largest-slew row of the grid. A direct run at that load and at 1.5 ns gives the slower output transition shown below, which must lie within 2 % of `default_max_transition`.

| cell | max_capacitance (pF) | slower transition (ns) | deviation |
|---|---|---|---|
| inv_1 | 0.1412 | 1.5 | +0.00 % |
| nand2_2 | 0.28052 | 1.5 | +0.00 % |

## Grid study

`bin/wobbit grid inv_1 nand2_2` ran with the grid study code of commit f0d25e7 before that commit was made. Its log is at the top of each grid file.

| cell | round | grid | tests over 2 % or 0.8 ps | worst, as a share of that bound |
|---|---|---|---|---|
| inv_1 | 0 | 7 × 7 | 155 of 720 | 7.61 |
| inv_1 | 1 | 12 × 13 | 33 of 2640 | 2.30 |
| inv_1 | 2 | 15 × 15 | 12 of 3920 | 1.41 |
| nand2_2 | 0 | 7 × 7 | 258 of 1440 | 6.36 |
| nand2_2 | 1 | 12 × 12 | 43 of 4840 | 1.93 |
| nand2_2 | 2 | 15 × 15 | 0 of 7840 | 0.92 |

inv_1 stopped at 15 points on each axis with 12 tests above the study's margin. The worst of them is 1.41 × 40 % = 56 % of the arc bound, and the unseen-point check above passes.

## CPU

User and system time of each ngspice session, model loading included (about 7 s a session):

| cell | purpose | sessions | transients | CPU (s) | CPU per transient (s) |
|---|---|---|---|---|---|
| inv_1 | grid | 1 | 226 | 29.9 | 0.132 |
| nand2_2 | grid | 1 | 452 | 152.2 | 0.337 |
| inv_1 | unseen | 1 | 15 | 10.2 | 0.680 |
| nand2_2 | unseen | 1 | 30 | 17.9 | 0.595 |

The whole `.ci/run` took 4 min 4 s of wall time on two cores, in these steps:

| step | wall time (s) |
|---|---|
| build (characterisation, library, unseen points) | 187 |
| tests (304 passed, 0 failed) | 19 |
| signoff, with the fault run | 37 |

The nand2_2 session sets the build's critical path. Cutting it into sessions of 160 points, as the runs of f0d25e7 and 7891078 did, brought the build step down to 156 s, but the characteriser keeps one session per cell.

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
