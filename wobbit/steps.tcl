package require wobbit::char
package require wobbit::grid
package require wobbit::report
package require wobbit::unseen
package require wobbit::build

namespace eval ::wobbit::steps {
    variable reference_step 1e-13     ;# s, maximum step of the reference runs
    variable reference_reltol 1e-6
    variable limit 0.05               ;# share of the arc bound
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

# POINT LIST

proc ::wobbit::steps::list_path {} {
    return [file join $::wobbit::build::root tests cases step_points.txt]
}

# Arc-state K of the gridded cells, counted over the cells in name order,
# takes corner K mod 4 of its grid (first or last slew, then first or last
# load) and the middle point of each axis; the first eight also take the
# opposite corner. CELLS maps each cell to its interface and grid.
proc ::wobbit::steps::choose {cells} {
    set points {}
    set count 0
    foreach cell [lsort [dict keys $cells]] {
        set cell_interface [dict get $cells $cell interface]
        set grid [dict get $cells $cell grid]
        set slews [dict get $grid slew]
        set loads [dict get $grid load]
        set corners [list [list 0 0] [list 0 end] [list end 0] [list end end]]
        set index 0
        foreach state [dict get $cell_interface states] {
            set chosen [list [lindex $corners [expr {$count % 4}]] \
                [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]]]
            if {$count < 8} {
                lappend chosen [lindex $corners [expr {3 - $count % 4}]]
            }
            foreach pair $chosen {
                lassign $pair slew load
                lappend points [dict create cell $cell state $index \
                    pin [dict get $state pin] side [::wobbit::char::side_text [dict get $state side]] \
                    slew [lindex $slews $slew] load [lindex $loads $load]]
            }
            incr index
            incr count
        }
    }
    return $points
}

proc ::wobbit::steps::list_text {points ci} {
    set lines [list "# Points of the step-rule check, written by ::wobbit::steps::choose from the committed grids" \
        "# cell pin side slew(ns) load(pF), and ci on the points that the tests step runs" \
        "# (four at the first slew and load and four at the middle of both axes, from six cells)"]
    set number 0
    foreach point $points {
        set line [format "%s %s %s %s %s" [dict get $point cell] [dict get $point pin] [dict get $point side] \
            [dict get $point slew] [dict get $point load]]
        if {$number in $ci} {
            append line " ci"
        }
        lappend lines $line
        incr number
    }
    return [join $lines \n]\n
}

# The committed list as point dicts with the arc-state index found from the
# pin and side levels, and a ci flag
proc ::wobbit::steps::read_list {path cells} {
    if {![file readable $path]} {
        error "step point list $path is missing"
    }
    set text [::wobbit::spice::read_text $path]
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] ni {5 6} || ([llength $words] == 6 && [lindex $words 5] ne "ci")} {
            error "$path line $number: '$line' is not 'cell pin side slew load ?ci?'"
        }
        lassign $words cell pin side slew load flag
        foreach value [list $slew $load] {
            if {![::wobbit::char::is_number $value] || $value <= 0} {
                error "$path line $number: '$value' is not a positive number"
            }
        }
        if {![dict exists $cells $cell]} {
            error "$path line $number: cell $cell has no grid"
        }
        set found -1
        set index 0
        foreach state [dict get $cells $cell interface states] {
            if {[dict get $state pin] eq $pin && [::wobbit::char::side_text [dict get $state side]] eq $side} {
                set found $index
            }
            incr index
        }
        if {$found < 0} {
            error "$path line $number: $cell has no arc-state of $pin with $side"
        }
        lappend points [dict create cell $cell state $found pin $pin side $side slew $slew load $load ci [expr {$flag eq "ci"}]]
    }
    if {![llength $points]} {
        error "step point list $path holds no point"
    }
    return $points
}

# RUNS

# Each point by the characterisation's step rule and by the reference run,
# one session of each per cell. Returns one {point rule reference} a point.
proc ::wobbit::steps::run {facts cells points build} {
    variable reference_step
    variable reference_reltol
    set requests {}
    set order {}
    foreach cell [lsort -unique [lmap point $points {dict get $point cell}]] {
        set chosen [lmap point $points {expr {[dict get $point cell] eq $cell ? $point : [continue]}}]
        set simulated [lmap point $chosen {
            dict create state [dict get $point state] slew [dict get $point slew] load [dict get $point load]
        }]
        set max_load [lindex [dict get $cells $cell grid load] end]
        set cell_interface [dict get $cells $cell interface]
        lappend requests [list $cell_interface $simulated $max_load steps] \
            [list $cell_interface [lmap point $simulated {dict replace $point step $reference_step}] \
                $max_load steps_reference 0 $reference_reltol]
        lappend order $chosen
    }
    set results [::wobbit::char::simulate_many $facts $requests $build]
    set rows {}
    foreach chosen $order {rule reference} $results {
        foreach point $chosen by_rule $rule by_reference $reference {
            lappend rows [list $point $by_rule $by_reference]
        }
    }
    return $rows
}

# Error of each table value by the rule against the reference, in ps and as a
# share of the arc bound (5 % of the reference or 2 ps)
proc ::wobbit::steps::compare {facts rows} {
    variable quantities
    set time [dict get $facts time_unit]
    set entries {}
    foreach row $rows {
        lassign $row point rule reference
        foreach quantity $quantities {
            set got [dict get $rule $quantity]
            set wanted [dict get $reference $quantity]
            if {![::wobbit::char::is_number $got] || ![::wobbit::char::is_number $wanted]} {
                error "[dict get $point cell] $quantity: '$got' or '$wanted' is not a number"
            }
            set error [expr {($got - $wanted) / $time}]
            lappend entries [dict create point $point quantity $quantity error_ps [expr {($got - $wanted) * 1e12}] \
                share [expr {abs($error) / [::wobbit::unseen::bound [expr {$wanted / $time}] $time]}]]
        }
    }
    return $entries
}

# The worst entry and whether every entry lies within the limit
proc ::wobbit::steps::judge {entries} {
    variable limit
    set worst [::wobbit::report::worst $entries share]
    return [list $worst [expr {[dict get $worst share] <= $limit}]]
}

proc ::wobbit::steps::report_lines {entries} {
    variable limit
    variable reference_step
    variable reference_reltol
    lassign [judge $entries] worst pass
    set point [dict get $worst point]
    set lines [list "Step rule against reference runs (maximum step [::wobbit::char::number [expr {$reference_step * 1e12}]] ps,\
        reltol [::wobbit::char::number $reference_reltol]) at [expr {[llength $entries] / 4}] points, limit $limit of the arc bound" ""]
    lappend lines {*}[::wobbit::report::signed [lmap entry $entries {dict get $entry share}] {0.01 0.02 0.03 0.04 0.05} \
        "error / arc bound, every table value"] ""
    lappend lines {*}[::wobbit::report::signed [lmap entry $entries {dict get $entry error_ps}] {-0.2 -0.1 -0.05 0 0.05 0.1 0.2} \
        "error (ps), every table value"] ""
    lappend lines [format "worst: %s %s with %s at %s ns and %s pF, %s, %+.3f ps, %.3f of the bound: %s" \
        [dict get $point cell] [dict get $point pin] [dict get $point side] [dict get $point slew] [dict get $point load] \
        [dict get $worst quantity] [dict get $worst error_ps] [dict get $worst share] [expr {$pass ? "pass" : "FAIL"}]]
    return $lines
}

proc ::wobbit::steps::cells {kit corner} {
    set cells [dict create]
    foreach cell [::wobbit::build::gridded_cells $corner] {
        dict set cells $cell [dict create interface [::wobbit::char::interface $kit $cell] \
            grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit::build::root $corner $cell]]]
    }
    return $cells
}

# bin/wobbit steps ?--ci?: the whole list, or the points marked ci
proc ::wobbit::steps::main {arguments} {
    if {$arguments ni {{} --ci}} {
        puts stderr "usage: bin/wobbit steps ?--ci?"
        return 2
    }
    set corner $::wobbit::build::corner
    lassign [::wobbit::build::kit $corner] kit facts
    set cells [cells $kit $corner]
    set points [read_list [list_path] $cells]
    if {$arguments eq "--ci"} {
        set points [lmap point $points {expr {[dict get $point ci] ? $point : [continue]}}]
    }
    set entries [compare $facts [run $facts $cells $points [::wobbit::build::build_folder]]]
    set lines [report_lines $entries]
    puts [join $lines \n]
    set name [expr {$arguments eq "--ci" ? "steps_ci" : "steps"}]
    ::wobbit::report::write [file join [::wobbit::build::build_folder] reports ${name}_$corner.txt] $lines
    return [expr {[lindex [judge $entries] 1] ? 0 : 1}]
}

package provide wobbit::steps 0.1
