package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::pending

namespace eval ::pending_test {
    variable cases [file join $::wobbit_root tests cases pending]
    variable corner tt_025C_1v80
    variable cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_2}
    variable library [::wobbit::liberty::parse {
        library (wobbit__tt_025C_1v80) {
            cell (sky130_fd_sc_hd__inv_1) { area : 3.75 ; }
        }
    }]
}

proc ::pending_test::gated {key} {
    expr {[llength [::wobbit::pending::gate_rows [list [list $key "reason" 1]]]] ? "gate" : "open"}
}

proc ::pending_test::row {key} {
    list $key "reason" 1
}

namespace eval ::pending_test {

# ROWS

test pending-1.1 {rows with comments and blank lines} -body {
    ::wobbit::pending::rows "# first comment\n\nplan:cells:sky130_fd_sc_hd__nor3_1   not characterised yet \n    # indented comment\nwobbit:liberty:sky130_fd_sc_hd__nand2_2/tt_025C_1v80/present\tgrid study running\n"
} -result {{plan:cells:sky130_fd_sc_hd__nor3_1 {not characterised yet} 3} {wobbit:liberty:sky130_fd_sc_hd__nand2_2/tt_025C_1v80/present {grid study running} 5}}

test pending-1.2 {row without a reason fails} -body {
    ::wobbit::pending::rows "plan:cells:a   some reason\nwobbit:arcs:sky130_fd_sc_hd__inv_1   \n" rows
} -returnCodes error -match glob -result {rows:2: a row needs a key and a reason*}

test pending-1.3 {key without a check fails} -body {
    ::wobbit::pending::rows "wobbit   some reason\n" rows
} -returnCodes error -match glob -result {rows:1: 'wobbit' is not a key*}

test pending-1.4 {garbled keys fail} -body {
    lmap key {wobbit:arcs: :arcs wobbit::arcs wobbit:arcs#1 wobbit:arcs:a=b} {
        expr {[catch {::wobbit::pending::rows "$key   some reason"}] ? "error" : "ok"}
    }
} -result {error error error error error}

test pending-1.5 {indented row fails} -body {
    ::wobbit::pending::rows "  plan:cells:a   some reason\n" rows
} -returnCodes error -match glob -result {rows:1:*}

# ACCURACY GATES

test pending-2.1 {arcs, reference and unseen rows are gates} -body {
    lmap key {
        wobbit:arcs wobbit:arcs:sky130_fd_sc_hd__inv_1 wobbit:reference wobbit:reference:sky130_fd_sc_hd__inv_1
        wobbit:unseen wobbit:unseen:tt_025C_1v80 wobbit-die:arcs:sky130_fd_sc_hd__inv_1
    } {gated $key}
} -result {gate gate gate gate gate gate gate}

test pending-2.2 {plan rows and a missing library entry are not gates} -body {
    lmap key {
        plan:cells:sky130_fd_sc_hd__nor3_1 plan:fit:rings
        wobbit:liberty:sky130_fd_sc_hd__inv_1/tt/present wobbit:liberty:kit_round_trip
    } {gated $key}
} -result {open open open open}

test pending-2.4 {offset recovery rows are gates, its plan row and other fit rows are not} -body {
    lmap key {
        miss:fit:offset_recovery miss:fit:offset_recovery:die017 wobbit:offsets miss:offsets:ci
        plan:fit:offset_recovery miss:fit:composed_sensitivity miss:fit:offset_precision
    } {gated $key}
} -result {gate gate gate gate open open open}

test pending-2.5 {rows of the die library check are gates, its plan row and other scale rows are not} -body {
    lmap key {
        miss:die:check_p45_m52 miss:scale:die_library miss:scale:check:inv_1 wobbit:die_unseen
        plan:scale:die_library miss:scale:selection
    } {gated $key}
} -result {gate gate gate gate open open}

test pending-2.3 {gate rows keep their line} -body {
    ::wobbit::pending::gate_rows [::wobbit::pending::rows "plan:fit:rings   later\nwobbit:unseen   misses\n"]
} -result {{wobbit:unseen misses 2}}

# CONFIGURED CELLS

test pending-3.1 {cells of the library table} -body {
    set channel [open [file join $cases wobbit.toml] r]
    set text [read $channel]
    close $channel
    ::wobbit::pending::configured_cells $text
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_2}

test pending-3.2 {configuration without a library table fails} -body {
    ::wobbit::pending::configured_cells "\[\[corner\]\]\nname = \"tt\"\ncells = \[\"sky130_fd_sc_hd__inv_1\"\]\n"
} -returnCodes error -result {the configuration has no [library] table}

test pending-3.3 {empty cells list fails} -body {
    ::wobbit::pending::configured_cells "\[library\]\ncells = \[\]\n\n\[\[rebuilt\]\]\nbuilt = \"x\"\n"
} -returnCodes error -result {the [library] cells list is empty}

test pending-3.4 {cells of a later table are not taken} -body {
    ::wobbit::pending::configured_cells "\[library\]\nname = \"wobbit\"\n\n\[other\]\ncells = \[\"sky130_fd_sc_hd__inv_1\"\]\n"
} -returnCodes error -result {the [library] table has no cells list}

# CELLS THE LIBRARY LACKS

test pending-4.1 {cell missing from the library and without a row} -body {
    ::wobbit::pending::unaccounted $cells $library $corner {}
} -result sky130_fd_sc_hd__nand2_2

test pending-4.2 {cell missing from the library with its present row} -body {
    ::wobbit::pending::unaccounted $cells $library $corner \
        [list [row wobbit:liberty:sky130_fd_sc_hd__nand2_2/tt_025C_1v80/present]]
} -result {}

test pending-4.3 {row of another corner or cell does not account} -body {
    list [::wobbit::pending::unaccounted $cells $library $corner \
            [list [row wobbit:liberty:sky130_fd_sc_hd__nand2_2/tt_100C_1v80/present]]] \
        [::wobbit::pending::unaccounted $cells $library $corner \
            [list [row wobbit:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present]]] \
        [::wobbit::pending::unaccounted $cells $library $corner \
            [list [row plan:cells:sky130_fd_sc_hd__nand2_2]]]
} -result {sky130_fd_sc_hd__nand2_2 sky130_fd_sc_hd__nand2_2 sky130_fd_sc_hd__nand2_2}

test pending-4.4 {every cell present needs no row} -body {
    ::wobbit::pending::unaccounted {sky130_fd_sc_hd__inv_1} $library $corner {}
} -result {}

# WHOLE CHECK

test pending-5.1 {pending list that may stand} -body {
    lassign [::wobbit::pending::check [file join $cases pending] [file join $cases wobbit.toml] \
        [file join $cases wobbit__tt_025C_1v80.lib] $corner] lines ok
    list $ok [llength $lines]
} -result {1 1}

test pending-5.2 {pending list with a gate row fails} -body {
    lassign [::wobbit::pending::check [file join $cases pending_gate] [file join $cases wobbit.toml] \
        [file join $cases wobbit__tt_025C_1v80.lib] $corner] lines ok
    list $ok [lindex $lines 0]
} -result {0 {pending: an accuracy gate stands on the list: wobbit:unseen:sky130_fd_sc_hd__inv_1 (line 2)}}

test pending-5.3 {every missing file fails} -body {
    set files [list [file join $cases pending] [file join $cases wobbit.toml] [file join $cases wobbit__tt_025C_1v80.lib]]
    lmap index {0 1 2} {
        set paths [lreplace $files $index $index [file join $cases no_such_file]]
        expr {[catch {::wobbit::pending::check {*}$paths $corner} message] ? [file tail $message] : "ok"}
    }
} -result {{no_such_file is missing} {no_such_file is missing} {no_such_file is missing}}

}
