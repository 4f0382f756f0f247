# Liberty reader and writer

A library is read into one nested Tcl dict. Every group is a dict of `type`, `args` and `body`, and the body is the ordered list of its statements, each a simple attribute, a complex attribute or a group. Numbers are kept as the text that was read, so a parse, write and parse gives the identical dict, compared with `string equal` on the whole value. Comments are dropped, and so are line continuations outside quoted strings. Every table is checked as it is read (below). `table` returns a table's indexes and values as doubles, taking missing indexes from the template, and new tables are written with 7 significant digits. A file that cannot be read fails with its line and returns nothing.

The figures below come from `.ci/run` on a clean clone of commit dd2089e, run as `env HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run`, unless a section names another run. That run ended in `SIGNOFF PASS` with 417 tests passed and none failed. The table checks, the round trips at every corner and the mutation counts come from the same kind of run on a clean clone of commit 04f9b09, which ended in `SIGNOFF PASS` with 437 tests passed and none failed.

## Round trips

| library | cells | parse, write, parse | test |
|---|---|---|---|
| the kit's 16 plain libraries, every corner | 428 each | identical | kit-1.3 |
| the kit's 2 ccsnoise libraries | 428 each | identical | run outside CI (`doc/results.md`) |
| `samples/wobbit__tt_025C_1v80.lib` | 6 | identical | liberty-10.1 |
| `tests/cases/liberty/syntax.lib` | 2 | identical | liberty-9.1 |

Each kit file holds 428 cell groups, which is the count our reader and OpenSTA both find. OpenSTA 3.1.0 reads each of the 16 plain files with no error or warning (kit-1.2). `bin/wobbit roundtrip FILE...` runs the round trip on any files, and kit.test runs it in two children, one a core. `syntax.lib` carries what the small case lacks: a bus type, a `bus` with member pins, a `bundle` with `members`, `power_lut_template` groups used by `internal_power` with `when`, an arc related to two pins and continuations outside `values`. OpenSTA 3.1.0 reads it and our written copy of it with no error or warning.

## Table checks

Every group that holds `values` is a table. Its first argument names a template, which a template group earlier in the library defines, or `scalar`, which has no axis and one value. The template groups are `lu_table_template`, `power_lut_template`, `output_current_template`, `pg_current_template`, `ocv_table_template`, `iv_lut_template`, `noise_lut_template`, `propagation_lut_template` and `em_lut_template`, and all of them are collected and checked alike. A template has one axis for each `variable_N`, and each axis takes the table's own `index_N` or else the template's. A template without variables has one axis for each index that it or the table gives. The last axis runs along a row, and the others multiply the rows.

The reader refuses these tables, each with the line of the offending entry or group:

| input | example | OpenSTA 3.1.0 | test |
|---|---|---|---|
| an entry of `values` or an index that is not a finite number | `0.62}8000`, `0.0005{0`, `1.4 1.43`, `0..0005`, `\1.5`, `+1`, `inf`, `1e999`, an empty entry | Warning 1310 or 1259, but see below | liberty-11.1, 11.2, 11.9, 11.11 |
| an index that does not increase in single precision | `0.01, 00100000, 1.5`, `0.1000000000, 0.1000000001` | Warning 1173 | liberty-11.3, 11.11 |
| a table naming a template that no template group before it defines | `power_input_1`, a template group misspelt `lu_atble_template` | Warning 1253 | liberty-11.4, 11.13, 11.17 |
| a template variable that Liberty does not define | `input_transitio_time` | Warning 1297 | liberty-11.5, 11.12 |
| an axis with no index in the table or the template, an index past the template's variables, no template name | | Warning 1259, none, Warning 1211 | liberty-11.14 |
| a timing, constraint or power table without `values` | `lues (...)` in a `cell_rise` | Warning 1257 | liberty-11.18 |
| rows of the wrong count or length | | Warning 1259 or 1261 | liberty-3.9, 3.10, 2.6 |

An entry has OpenSTA's form of a number: an optional minus sign, digits with an optional decimal point (`1.` and `.5` read) and an optional exponent. A leading plus sign is refused, as OpenSTA refuses it. Index points are compared as single floats, because OpenSTA holds them so.

Just inside the limits, `tables.lib` (rows of exactly the right length, from the table's own indexes and from the template's), `index_close.lib` (last points 0.1000000 and 0.1000001) and `exponent.lib` (`1.5e-03`, `9.5E-1`, `.99`, `1.6e+00`) read, and OpenSTA reads each of them with no warning (liberty-11.6 to 11.8).

The checks are stricter than OpenSTA in a few places, where OpenSTA 3.1.0 reads without a warning: an empty entry after a trailing comma, two numbers separated only by a space in a row that then has the right length, `inf`, and an index past the template's variables. Six variables that Liberty defines and OpenSTA does not support read here (`output_net_length`, `output_net_wire_cap`, `output_net_pin_cap` and their `related_out_` forms). Other `*_template` groups, such as `poly_template` and `compact_lut_template`, are kept as they stand and define no template, so a `values` table that names one fails.

## Operations

| operation | what it does | what it refuses |
|---|---|---|
| `subset library cells` | keeps the header, every template and the named cells, in the library's order | a cell the library lacks |
| `merge libraries ?labels?` | header and templates of the first file, templates new in later files, then every cell in file order | library names that differ, a header that differs in any attribute (named with both values), a template of one name whose variables or indexes differ (indexes compared as numbers), a cell in two files |
| `merge_files paths` | `merge` on files, naming them in messages | a missing or garbled file |
| `scale group times\|plus operand` | values times a factor or a same-shape table of factors, or plus a shift or a same-shape table of shifts, indexes kept | a table one row or one column off, a factor that is not a number, a result that is not finite |

The characteriser writes each cell to its own file under `build/char/`, and `bin/wobbit build` merges them into the library. The merged library is byte for byte the committed sample (signoff's rebuilt check). With inv_1 and nand2_2 alone, the assembly before the merge wrote the same bytes.

## report_dcalc on the six-cell chain

`sta/chain.v` wires inv_1, nand2_2, nor3_1, a21oi_2, xnor2_1 and clkinv_8 as ring stages, each side input tied to its non-controlling value by a Verilog constant. `sta/chain.sdc` sets 0.08 ns on the input and 0.05 pF on the output, both between index points of the kit's tables. `sta/dcalc.tcl` runs `report_dcalc -digits 7` on every pin pair of every instance, once on the kit's tt file and once on our written copy in `build/roundtrip/`. The second chain, `sta/chain_b.v`, is timed only by `bin/wobbit paths`.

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

Each of the committed cases in `tests/cases/liberty/` fails with its line: an unbalanced brace, a stray brace, an unterminated string, a missing colon, a missing value, a truncated file, an empty file, a file that is not Liberty, a `values` row of the wrong length, a wrong number of rows, an unknown token, and the five garbled tables of the section above.

`tests/cases/liberty/mutations.txt` holds 300 byte mutations of `small.lib` (100 deletions, 100 duplications, 100 swaps, seed 20261), written by `mutations.tcl` beside it. A child `tclsh` parses each, so a crash shows as a missing result. Every mutation either parsed to a library that round-trips or failed with a line inside its text. With the table checks of commit 04f9b09:

| kind | parsed and round-tripped | failed with a line | other outcome |
|---|---|---|---|
| delete | 73 | 27 | 0 |
| duplicate | 60 | 40 | 0 |
| swap | 33 | 67 | 0 |

Before the table checks (commit dd2089e) 182 of the 300 parsed. A one-off probe, which is not committed, gave OpenSTA 3.1.0 every mutation that still parses, with its `//` comment blanked. OpenSTA flagged none of them for a table entry, an index, a template or a variable. It still flags these kinds, which the reader accepts:

- a misspelt timing table name (`cell_risse`, `rise__transition`), which OpenSTA reports as a missing `cell_rise` or `rise_transition` (Warnings 1210 and 1211);
- enumerated values (`timing_type`, `direction`, `pg_type`, `delay_model`), a pin name in `when` that the cell lacks, a `timing` group without `related_pin` and a `leakage_power` group without `value`;
- a statement name that starts with `_`, which OpenSTA refuses (Error 164);
- a `//` comment, which reads here as it does in Yosys, and is a syntax error to OpenSTA (liberty-9.13).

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
