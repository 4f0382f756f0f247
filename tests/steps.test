package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::steps

namespace eval ::steps_test {
    variable corner tt_025C_1v80
    lassign [::wobbit::build::kit $corner] kit facts
    variable kit
    variable facts
    variable cells [::wobbit::steps::cells $kit $corner]
    variable build [file join $::wobbit_root build tests steps]
}

# A list file of LINES in a temporary folder
proc ::steps_test::list_file {lines} {
    variable build
    file mkdir $build
    set path [file join $build step_points_[llength $lines].txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc ::steps_test::read_outcome {lines} {
    variable cells
    if {[catch {::wobbit::steps::read_list [list_file $lines] $cells} message]} {
        return [regsub -all {\S*/step_points_\d+\.txt} $message FILE]
    }
    return [lmap point $message {list [dict get $point state] [dict get $point ci]}]
}

# A row of one inv_1 point whose rule run differs from the reference in ps
proc ::steps_test::row {rule_ps reference_ps {quantity cell_rise}} {
    set reference [dict create cell_rise 50e-12 cell_fall 40e-12 rise_transition 60e-12 fall_transition 30e-12]
    dict set reference $quantity [expr {$reference_ps * 1e-12}]
    set rule [dict replace $reference $quantity [expr {$rule_ps * 1e-12}]]
    return [list [dict create cell sky130_fd_sc_hd__inv_1 pin A side - slew 0.01 load 0.0005] $rule $reference]
}

proc ::steps_test::shares {rows} {
    variable facts
    lmap entry [::wobbit::steps::compare $facts $rows] {format %.4f [dict get $entry share]}
}

namespace eval ::steps_test {

# POINT LIST

test steps-1.1 {the committed list is the one that choose writes from the committed grids, with eight points marked for CI} -body {
    set committed [::wobbit::steps::read_list [::wobbit::steps::list_path] $cells]
    set chosen [::wobbit::steps::choose $cells]
    set keys {cell state slew load}
    list [llength $committed] [expr {[lmap point $committed {dict filter $point key {*}$keys}] eq
        [lmap point $chosen {dict filter $point key {*}$keys}]}] \
        [llength [lmap point $committed {expr {[dict get $point ci] ? 1 : [continue]}}]]
} -result {40 1 8}

test steps-1.2 {the list covers all 16 arc-states and both ends of both axes of every cell} -body {
    set points [::wobbit::steps::choose $cells]
    set states [lsort -unique [lmap point $points {list [dict get $point cell] [dict get $point state]}]]
    set ends {}
    dict for {cell entry} $cells {
        foreach axis {slew load} {
            foreach end [list [lindex [dict get $entry grid $axis] 0] [lindex [dict get $entry grid $axis] end]] {
                set found 0
                foreach point $points {
                    if {[dict get $point cell] eq $cell && [dict get $point $axis] == $end} {
                        set found 1
                    }
                }
                lappend ends $found
            }
        }
    }
    list [llength $states] [lsort -unique $ends]
} -result {16 1}

test steps-1.3 {a list line names its arc-state by pin and side levels, with an optional ci} -body {
    read_outcome {
        "# comment"
        "sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.01 0.0005"
        "sky130_fd_sc_hd__nor3_1 C A=0,B=0 1.5 0.0459365 ci"
    }
} -result {{1 0} {2 1}}

test steps-1.4 {a missing, empty or garbled list fails} -body {
    list [catch {::wobbit::steps::read_list [file join $build no_such_list.txt] $cells}] \
        [read_outcome {"# nothing"}] \
        [read_outcome {"sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.01"}] \
        [read_outcome {"sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.01 0.0005 fast"}] \
        [read_outcome {"sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.O1 0.0005"}] \
        [read_outcome {"sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.01 -0.0005"}] \
        [read_outcome {"sky130_fd_sc_hd__nor3_1 B A=1,C=0 0.01 0.0005"}] \
        [read_outcome {"nokit_inv_1 A - 0.01 0.0005"}]
} -result {1 {step point list FILE holds no point} {FILE line 1: 'sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.01' is not 'cell pin side slew load ?ci?'} {FILE line 1: 'sky130_fd_sc_hd__nor3_1 B A=0,C=0 0.01 0.0005 fast' is not 'cell pin side slew load ?ci?'} {FILE line 1: '0.O1' is not a positive number} {FILE line 1: '-0.0005' is not a positive number} {FILE line 1: sky130_fd_sc_hd__nor3_1 has no arc-state of B with A=1,C=0} {FILE line 1: cell nokit_inv_1 has no grid}}

# JUDGEMENT

# The bound is 2 ps below 40 ps and 5 % above it
test steps-2.1 {the error is taken as a share of 2 ps or 5 % of the reference, whichever is larger} -body {
    list [shares [list [row 50.1 50 cell_rise]]] [shares [list [row 30.1 30 cell_rise]]]
} -result {{0.0400 0.0000 0.0000 0.0000} {0.0500 0.0000 0.0000 0.0000}}

test steps-2.2 {a share just past 0.05 fails and one just under it passes, in either sign} -body {
    lmap rows [list [list [row 50.124 50]] [list [row 50.126 50]] [list [row 29.901 30 fall_transition]] \
            [list [row 29.899 30 fall_transition]]] {
        lindex [::wobbit::steps::judge [::wobbit::steps::compare $facts $rows]] 1
    }
} -result {1 0 1 0}

test steps-2.3 {the worst value is found in either order} -body {
    set small [row 50.05 50 cell_fall]
    set large [row 50 50.2 rise_transition]
    lmap rows [list [list $small $large] [list $large $small]] {
        set worst [lindex [::wobbit::steps::judge [::wobbit::steps::compare $facts $rows]] 0]
        list [dict get $worst quantity] [format %.2f [dict get $worst error_ps]]
    }
} -result {{rise_transition -0.20} {rise_transition -0.20}}

test steps-2.4 {a value that is no number fails the comparison} -body {
    lassign [row 50 50] point rule reference
    list [catch {::wobbit::steps::compare $facts [list [list $point [dict replace $rule cell_fall nan] $reference]]}] \
        [catch {::wobbit::steps::compare $facts [list [list $point $rule [dict replace $reference cell_rise 4.0e-1l]]]}]
} -result {1 1}

test steps-2.5 {the report gives histograms in shares of the bound and in ps and names the worst value} -body {
    set lines [::wobbit::steps::report_lines [::wobbit::steps::compare $facts [list [row 50.2 50]]]]
    list [lsearch -all -inline -glob $lines {error*}] [lindex $lines end]
} -result {{{error / arc bound, every table value} {error (ps), every table value}} {worst: sky130_fd_sc_hd__inv_1 A with - at 0.01 ns and 0.0005 pF, cell_rise, +0.200 ps, 0.080 of the bound: FAIL}}

# RULE AGAINST REFERENCE IN NGSPICE

test steps-3.1 {the step rule agrees with reltol 1e-6 and a 0.1 ps step within 0.05 of the arc bound at the eight CI points} -body {
    set points [lmap point [::wobbit::steps::read_list [::wobbit::steps::list_path] $cells] {
        expr {[dict get $point ci] ? $point : [continue]}
    }]
    set entries [::wobbit::steps::compare $facts [::wobbit::steps::run $facts $cells $points $build]]
    set lines [::wobbit::steps::report_lines $entries]
    puts [join $lines \n]
    list [llength $entries] [lindex [::wobbit::steps::judge $entries] 1]
} -result {32 1}

}

namespace delete ::steps_test
