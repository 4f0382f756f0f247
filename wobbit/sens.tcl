package require wobbit::header
package require wobbit::char
package require wobbit::grid
package require wobbit::unseen
package require wobbit::fit
package require wobbit::report
package require wobbit::build

namespace eval ::wobbit::sens {
    variable base_indexes {0 2 4 6}   ;# base points 1, 3, 5 and 7 of each axis, the dwell study's sub-grid
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    variable session_points 600   ;# so that a21oi_2 does not hold one worker for the whole step
}

# SUB-GRID AND POINTS

# Points of the 7-point base grid, by default 1, 3, 5 and 7 of each axis, or
# else those of INDEXES (slew and load, counted from 0). Each must be a
# point of the committed grid, and is returned as the grid file writes it.
proc ::wobbit::sens::subgrid {facts grid {indexes ""}} {
    variable base_indexes
    if {$indexes eq ""} {
        set indexes [dict create slew $base_indexes load $base_indexes]
    }
    set base [dict create \
        slew [::wobbit::grid::geometric $::wobbit::grid::smallest_slew [dict get $facts default_max_transition] $::wobbit::grid::base_points] \
        load [::wobbit::grid::geometric $::wobbit::grid::smallest_load [lindex [dict get $grid load] end] $::wobbit::grid::base_points]]
    set chosen [dict create]
    foreach axis {slew load} {
        set values {}
        foreach index [dict get $indexes $axis] {
            set value [lindex [dict get $base $axis] $index]
            set found [grid_point [dict get $grid $axis] $value]
            if {$found eq ""} {
                error "base $axis point [expr {$index + 1}] ($value) is not a point of the committed grid"
            }
            lappend values $found
        }
        dict set chosen $axis $values
    }
    return $chosen
}

# The point of POINTS within 1e-6 of VALUE, as written, or ""
proc ::wobbit::sens::grid_point {points value} {
    foreach point $points {
        if {abs($point - $value) <= 1e-6 * $value} {
            return $point
        }
    }
    return ""
}

# The sensitivity grid of a cell, which the die scaler's study of the
# sub-grid commits beside the cell's grid. Every point must be one of the
# committed grid, as the grid file writes it, and the first and last points
# of each axis must be among them, so that the scaler never extrapolates.
proc ::wobbit::sens::sensitivity_grid {grid path} {
    set chosen [::wobbit::grid::read $path]
    set result [dict create]
    foreach axis {slew load} {
        set points [dict get $grid $axis]
        set values {}
        foreach value [dict get $chosen $axis] {
            set found [grid_point $points $value]
            if {$found eq ""} {
                error "$path: $axis point $value is not a point of the committed grid"
            }
            lappend values $found
        }
        if {[lindex $values 0] ne [lindex $points 0] || [lindex $values end] ne [lindex $points end]} {
            error "$path: the $axis points do not hold the first and last of the committed grid"
        }
        dict set result $axis $values
    }
    return $result
}

proc ::wobbit::sens::sensitivity_grid_path {root corner cell} {
    return [file join $root grids $corner $cell.subgrid]
}

proc ::wobbit::sens::offsets {} {
    return [concat $::wobbit::fit::offsets $::wobbit::fit::checks]
}

# Every arc-state at every sub-grid point and offset, offsets outermost
proc ::wobbit::sens::points {facts cell_interface subgrid max_load} {
    set points {}
    set count [llength [dict get $cell_interface states]]
    foreach offset [offsets] {
        for {set state 0} {$state < $count} {incr state} {
            foreach slew [dict get $subgrid slew] {
                foreach load [dict get $subgrid load] {
                    lappend points [dict create state $state slew $slew load $load offset $offset]
                }
            }
        }
    }
    return $points
}

# FITS

# The fit of one quantity at one sub-grid point. RUNS maps each offset to its
# point result in seconds. Changes are taken in ps from the nominal run, and
# the fit module refuses a missing offset or a change that is not a number.
proc ::wobbit::sens::fit_point {facts runs quantity} {
    set time [dict get $facts time_unit]
    if {![dict exists $runs {0 0}]} {
        error "no run at offset (0 0) mV"
    }
    set nominal [value $runs {0 0} $quantity]
    if {![::wobbit::char::is_number $nominal]} {
        error "$quantity at offset (0 0) mV is '$nominal', not a number"
    }
    set changes [dict create]
    foreach offset $::wobbit::fit::offsets {
        if {![dict exists $runs $offset]} {
            continue
        }
        set measured [value $runs $offset $quantity]
        if {[::wobbit::char::is_number $measured]} {
            dict set changes $offset [expr {($measured - $nominal) * 1e12}]
        } else {
            dict set changes $offset $measured
        }
    }
    set coefficients [::wobbit::fit::quadratic $changes]
    set residuals [dict create]
    foreach offset $::wobbit::fit::offsets residual [::wobbit::fit::residuals $coefficients $changes] {
        dict set residuals $offset $residual
    }

    set checks {}
    foreach offset $::wobbit::fit::checks {
        if {![dict exists $runs $offset]} {
            error "no run at check offset ($offset) mV"
        }
        set measured [value $runs $offset $quantity]
        if {![::wobbit::char::is_number $measured]} {
            error "$quantity at check offset ($offset) mV is '$measured', not a number"
        }
        set direct [expr {($measured - $nominal) * 1e12}]
        set fitted [::wobbit::fit::evaluate $coefficients {*}$offset]
        set bound [expr {[::wobbit::unseen::bound [expr {$measured / $time}] $time] * $time * 1e12}]
        lappend checks [dict create offset $offset fitted $fitted direct $direct \
            error [expr {$fitted - $direct}] bound $bound ratio [expr {abs($fitted - $direct) / $bound}]]
    }
    return [dict create coefficients $coefficients residuals $residuals checks $checks]
}

proc ::wobbit::sens::value {runs offset quantity} {
    if {![dict exists $runs $offset $quantity]} {
        error "the run at offset ($offset) mV has no $quantity"
    }
    return [dict get $runs $offset $quantity]
}

proc ::wobbit::sens::side_text {side} {
    return [::wobbit::char::side_text $side]
}

# Fits every quantity at every sub-grid point of every arc-state of a cell.
# POINTS and RESULTS are in the order of the session.
proc ::wobbit::sens::analyse {facts cell_interface subgrid points results} {
    variable quantities
    if {[llength $points] != [llength $results]} {
        error "[llength $results] results for [llength $points] offset points"
    }
    set grouped [dict create]
    foreach point $points result $results {
        set key [list [dict get $point state] [dict get $point slew] [dict get $point load]]
        if {[dict exists $grouped $key [dict get $point offset]]} {
            error "two runs of one point at offset ([dict get $point offset]) mV"
        }
        dict set grouped $key [dict get $point offset] $result
    }

    set cell [dict get $cell_interface name]
    set entries {}
    set index 0
    foreach state [dict get $cell_interface states] {
        foreach slew [dict get $subgrid slew] {
            foreach load [dict get $subgrid load] {
                set key [list $index $slew $load]
                set runs [expr {[dict exists $grouped $key] ? [dict get $grouped $key] : {}}]
                foreach quantity $quantities {
                    if {[catch {fit_point $facts $runs $quantity} fit]} {
                        error "$cell [::wobbit::char::state_text $state] at $slew ns and $load pF, $quantity: $fit"
                    }
                    lappend entries [dict merge $fit [dict create cell $cell pin [dict get $state pin] \
                        sense [dict get $state sense] side [side_text [dict get $state side]] \
                        state [::wobbit::char::state_text $state] quantity $quantity slew $slew load $load]]
                }
            }
        }
        incr index
    }
    return $entries
}

# OUTPUT

proc ::wobbit::sens::file_lines {entries} {
    set lines [list "# Written by 'bin/wobbit sens': CELL PIN SENSE SIDE QUANTITY SLEW LOAD A B C D E, with SLEW in ns,\
        LOAD in pF and the change in ps = A n + B p + C n^2 + D p^2 + E n p for n = dVtn and p = dVtp in mV"]
    foreach entry $entries {
        set words [lmap key {cell pin sense side quantity slew load} {dict get $entry $key}]
        foreach coefficient [dict get $entry coefficients] {
            lappend words [format %.6g $coefficient]
        }
        lappend lines [join $words " "]
    }
    return $lines
}

# Sizes in ps in decade bins, in the form of report::histogram
proc ::wobbit::sens::ps_histogram {values title} {
    set edges {0.001 0.003 0.01 0.03 0.1 0.3 1 3}
    set bins [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin 0
        while {$bin < [llength $edges] && abs($value) >= [lindex $edges $bin]} {
            incr bin
        }
        lset bins $bin [expr {[lindex $bins $bin] + 1}]
    }
    set labels {}
    for {set bin 0} {$bin < [llength $bins]} {incr bin} {
        if {$bin == 0} {
            lappend labels "< [lindex $edges 0]"
        } elseif {$bin == [llength $edges]} {
            lappend labels ">= [lindex $edges end]"
        } else {
            lappend labels "[lindex $edges $bin-1] - [lindex $edges $bin]"
        }
    }
    return [::wobbit::report::bars $title $labels $bins "  %-13s %6d %s"]
}

proc ::wobbit::sens::report_lines {corner entries wall} {
    set residuals {}
    set worst_residual {}
    set checks {}
    foreach entry $entries {
        dict for {offset residual} [dict get $entry residuals] {
            if {$offset ne "0 0"} {
                lappend residuals $residual
                lappend worst_residual [dict merge $entry [dict create offset $offset size [expr {abs($residual)}] residual $residual]]
            }
        }
        foreach check [dict get $entry checks] {
            lappend checks [dict merge $entry $check]
        }
    }
    set fits [llength $entries]
    set lines [list "Threshold sensitivities at $corner: $fits quadratic fits (arc-state, sub-grid point and quantity)" \
        "offsets in mV (dVtn dVtp): [join [lmap offset $::wobbit::fit::offsets {string cat ( [join $offset {, }] )}] { }]" \
        "check offsets in mV: [join [lmap offset $::wobbit::fit::checks {string cat ( [join $offset {, }] )}] { }]" ""]
    lappend lines {*}[ps_histogram $residuals "|fit residual| in ps at the nine offsets off nominal ([llength $residuals] values)"]
    set worst [::wobbit::report::worst $worst_residual size]
    lappend lines [format "worst residual: %.4f ps, %s %s %s at %s ns and %s pF, offset (%s) mV" \
        [dict get $worst residual] [dict get $worst cell] [dict get $worst state] [dict get $worst quantity] \
        [dict get $worst slew] [dict get $worst load] [join [dict get $worst offset] {, }]] ""

    lappend lines "Fit against direct runs at the check offsets (error = fitted change - direct change," \
        "bound 5 % of the direct value or 2 ps; a figure of the method that gates nothing)"
    lappend lines {*}[::wobbit::report::histogram [lmap check $checks {dict get $check ratio}] "|error| / bound ([llength $checks] values)"]
    set worst [::wobbit::report::worst $checks ratio]
    lappend lines [format "worst check: %s %s %s at %s ns and %s pF, offset (%s) mV: fitted %.3f ps, direct %.3f ps, error %.3f ps against a bound of %.3f ps (%.3f of it)" \
        [dict get $worst cell] [dict get $worst state] [dict get $worst quantity] [dict get $worst slew] \
        [dict get $worst load] [join [dict get $worst offset] {, }] [dict get $worst fitted] [dict get $worst direct] \
        [dict get $worst error] [dict get $worst bound] [dict get $worst ratio]] ""

    lappend lines "ngspice CPU of the offset sessions (user and system time, model loading included)" \
        [format "%-26s %8s %10s %10s %16s" cell sessions transients "CPU s" "CPU s/transient"]
    set total 0.0
    dict for {key entry} $::wobbit::char::cpu {
        lassign $key cell purpose
        if {$purpose ne "sens"} {
            continue
        }
        dict with entry {
            set note [expr {$unknown ? " ($unknown sessions from an older cache entry without CPU)" : ""}]
            lappend lines [format "%-26s %8d %10d %10.1f %16.3f%s" $cell $sessions $transients $seconds \
                [expr {$transients ? $seconds / $transients : 0.0}] $note]
            set total [expr {$total + $seconds}]
        }
    }
    lappend lines [format "total CPU %.1f s, wall time of the command %.1f s" $total $wall]
    return $lines
}

# COMMAND

proc ::wobbit::sens::main {arguments} {
    variable session_points
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit sens"
        return 2
    }
    set started [clock milliseconds]
    set corner $::wobbit::build::corner
    lassign [::wobbit::build::kit $corner] kit facts
    set cases {}
    set requests {}
    foreach cell [::wobbit::build::gridded_cells $corner] {
        set cell_interface [::wobbit::char::interface $kit $cell]
        set grid [::wobbit::grid::read [::wobbit::grid::path $::wobbit::build::root $corner $cell]]
        set max_load [lindex [dict get $grid load] end]
        set subgrid [sensitivity_grid $grid [sensitivity_grid_path $::wobbit::build::root $corner $cell]]
        set points [points $facts $cell_interface $subgrid $max_load]
        puts "sens: $cell, [llength [dict get $cell_interface states]] arc-states on a\
            [llength [dict get $subgrid slew]] x [llength [dict get $subgrid load]] grid, [llength $points] points of two transients each"
        lappend cases [list $cell_interface $subgrid $points]
        lappend requests [list $cell_interface $points $max_load sens $session_points]
    }

    set entries {}
    set build [::wobbit::build::build_folder]
    foreach case $cases results [::wobbit::char::simulate_many $facts $requests $build] {
        lassign $case cell_interface subgrid points
        lappend entries {*}[analyse $facts $cell_interface $subgrid $points $results]
    }

    set path [file join $build sens $corner.sens]
    ::wobbit::report::write $path [file_lines $entries]
    puts "sens: wrote $path"
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set lines [report_lines $corner $entries $seconds]
    set path [file join $build reports sens_$corner.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "sens: wrote $path"
    return 0
}

package provide wobbit::sens 0.1
