# Liberty reader and writer

A library is read into one nested Tcl dict. Every group is a dict of `type`, `args` and `body`, and the body is the ordered list of its statements, each a simple attribute, a complex attribute or a group. Numbers are kept as the text that was read, so a parse, write and parse gives the identical dict, compared with `string equal` on the whole value. Comments are dropped, and so are line continuations outside quoted strings. `table` returns a table's indexes and values as doubles, taking missing indexes from the template, and new tables are written with 7 significant digits. A file that cannot be read fails with its line and returns nothing.

The figures below come from `.ci/run` on a clean clone of commit dd2089e, run as `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run`, unless a section names another run. That run ended in `SIGNOFF PASS` with 417 tests passed and none failed.

## Round trips

| library | cells | parse, write, parse | test |
|---|---|---|---|
| kit tt_025C_1v80 | 428 | identical | liberty-8.6, dcalc-5.1 |
| kit ss_100C_1v60 | 428 | identical | liberty-10.1 |
| kit ff_n40C_1v95 | 428 | identical | liberty-10.2 |
| `samples/wobbit__tt_025C_1v80.lib` | 2 | identical | liberty-10.3 |
| `tests/cases/liberty/syntax.lib` | 2 | identical | liberty-9.1 |

Each kit file holds 428 cell groups, which is the count our reader and OpenSTA both find. `syntax.lib` carries what the small case lacks: a bus type, a `bus` with member pins, a `bundle` with `members`, `power_lut_template` groups used by `internal_power` with `when`, an arc related to two pins and continuations outside `values`. OpenSTA 3.1.0 reads it and our written copy of it with no error or warning.

## Operations

| operation | what it does | what it refuses |
|---|---|---|
| `subset library cells` | keeps the header, every template and the named cells, in the library's order | a cell the library lacks |
| `merge libraries ?labels?` | header and templates of the first file, templates new in later files, then every cell in file order | library names that differ, a header that differs in any attribute (named with both values), a template of one name whose variables or indexes differ (indexes compared as numbers), a cell in two files |
| `merge_files paths` | `merge` on files, naming them in messages | a missing or garbled file |
| `scale group times\|plus operand` | values times a factor or a same-shape table of factors, or plus a shift or a same-shape table of shifts, indexes kept | a table one row or one column off, a factor that is not a number, a result that is not finite |

The characteriser writes each cell to its own file under `build/char/`, and `bin/wobbit build` merges them into the library. The merged library of inv_1 and nand2_2 is byte for byte the committed sample, which the assembly before the merge also wrote.

## report_dcalc on the six-cell chain

`sta/chain.v` wires inv_1, nand2_2, nor3_1, a21oi_2, xnor2_1 and clkinv_8 as ring stages, each side input tied to its non-controlling value by a Verilog constant. `sta/chain.sdc` sets 0.08 ns on the input and 0.05 pF on the output, both between index points of the kit's tables. `sta/dcalc.tcl` runs `report_dcalc -digits 7` on every pin pair of every instance, once on the kit's tt file and once on our written copy in `build/roundtrip/`.

| instance | cell | driven pairs | tied pairs | arc sets | edges |
|---|---|---|---|---|---|
| u1 | inv_1 | 1 | 0 | 1 | 2 |
| u2 | nand2_2 | 1 | 1 | 2 | 4 |
| u3 | nor3_1 | 1 | 2 | 3 | 6 |
| u4 | a21oi_2 | 1 | 2 | 3 | 6 |
| u5 | xnor2_1 | 1 | 1 | 4 | 8 |
| u6 | clkinv_8 | 1 | 0 | 1 | 2 |

The two reports are identical, 775 lines each, and neither read prints a warning or an error. OpenSTA disables every arc from a tied pin, and the positive-unate A to Y arc of xnor2_1 with B at 0, but `report_dcalc` still prints them, so they are compared too. A copy with one inv_1 `cell_rise` entry raised by 1 ps makes the comparison fail on the three lines of u1's rising delay (dcalc-5.2).

Note that `report_dcalc` shows only the four table entries that each lookup uses. A change elsewhere in the file is caught by the round trip of the dict, not by this comparison.

## Garbled input

Each of the committed cases in `tests/cases/liberty/` fails with its line: an unbalanced brace, a stray brace, an unterminated string, a missing colon, a missing value, a truncated file, an empty file, a file that is not Liberty, a `values` row of the wrong length, a wrong number of rows and an unknown token.

`tests/cases/liberty/mutations.txt` holds 300 byte mutations of `small.lib` (100 deletions, 100 duplications, 100 swaps, seed 20261), written by `mutations.tcl` beside it. A child `tclsh` parses each, so a crash shows as a missing result. Every mutation either parsed to a library that round-trips or failed with a line inside its text:

| kind | parsed and round-tripped | failed with a line | other outcome |
|---|---|---|---|
| delete | 76 | 24 | 0 |
| duplicate | 67 | 33 | 0 |
| swap | 39 | 61 | 0 |

The reader is more lenient than OpenSTA 3.1.0 in these ways, which the mutation list showed:

- A `//` comment reads here, as it does in Yosys, and is a syntax error to OpenSTA (liberty-9.13).
- A statement name may start with `_`, which OpenSTA refuses.
- Table entries are counted by commas and not read as numbers, so `0..0005` or `1.4 1.43` pass. An index is not checked to increase, and a table whose template is not defined is not refused.
- Enumerated values (`timing_type`, `direction`, `pg_type`), pin names in `when`, and a missing `related_pin`, table group or `values` are not checked.

## Benchmark

`bin/wobbit bench` reads, parses and writes the kit's tt file (12,841,637 bytes) in one `sta` process and then times OpenSTA's `read_liberty` on the same file. Two runs of `taskset -c 3 bin/wobbit bench` at commit dd2089e, with the clean-clone CI run going on two other cores:

| step | run 1 (s) | run 2 (s) | memory after run 2 (MB, RSS) |
|---|---|---|---|
| read the file | 0.05 | 0.05 | 44 |
| parse | 2.37 | 1.85 | 241 |
| write to text | 0.43 | 0.28 | 259 |
| write to a file | 0.51 | 0.32 | 271 |
| OpenSTA `read_liberty` | 0.54 | 0.34 | 273 |

Parse and write stay inside 5 s each. Parse takes 5 to 6 times OpenSTA's read. The peak resident size of the process was 273 MB. OpenSTA's own memory is not shown, because it reuses what Tcl freed after our write.
