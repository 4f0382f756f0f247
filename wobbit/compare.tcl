package require wobbit::liberty
package require wobbit::header
package require wobbit::unseen
package require wobbit::report

namespace eval ::wobbit::compare {
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

# Every timing table value of NEW against OLD at the same cell, arc, when
# and quantity. Where the indexes differ, OLD is interpolated at NEW's
# points, and a group of NEW with a when that OLD lacks is compared with
# OLD's group without when, which OpenSTA takes in every side state. A
# cell, arc or table of NEW that OLD lacks fails, and so does an arc of NEW
# with two tables of one quantity. Cells that only OLD has are passed over.
proc ::wobbit::compare::tables {old new} {
    variable quantities
    set units [lmap library [list $old $new] {
        ::wobbit::header::unit_scale [::wobbit::liberty::attribute $library time_unit] s
    }]
    if {abs([lindex $units 0] - [lindex $units 1]) > 1e-9 * [lindex $units 1]} {
        error "the two libraries have other time units"
    }
    set time [expr {[lindex $units 1] * 1e12}]
    set entries {}
    foreach cell [::wobbit::liberty::children $new cell] {
        set name [::wobbit::liberty::name $cell]
        if {[catch {::wobbit::liberty::child $old cell $name} old_cell]} {
            error "cell $name is not in the old library"
        }
        foreach pin [::wobbit::liberty::children $cell pin] {
            foreach timing [::wobbit::liberty::children $pin timing] {
                set related [string trim [::wobbit::liberty::attribute $timing related_pin] \"]
                set sense [::wobbit::liberty::attribute $timing timing_sense]
                set when [string trim [::wobbit::liberty::attribute $timing when ""] \"]
                set arc [expr {$when eq "" ? "$related $sense" : "$related $sense when $when"}]
                foreach quantity $quantities {
                    set groups [::wobbit::liberty::children $timing $quantity]
                    if {[llength $groups] != 1} {
                        error "$name $arc has [llength $groups] $quantity tables"
                    }
                    set table [::wobbit::liberty::table [lindex $groups 0] $new]
                    set before [old_table $old_cell $related $sense $when $quantity]
                    set row 0
                    foreach slew [dict get $table index_1] {
                        set column 0
                        foreach load [dict get $table index_2] {
                            set value [lindex [dict get $table values] $row $column]
                            set earlier [::wobbit::liberty::interpolate $before $slew $load]
                            set change [expr {($value - $earlier) * $time}]
                            lappend entries [dict create cell $name arc $arc quantity $quantity \
                                slew $slew load $load change_ps $change \
                                change_pct [expr {100.0 * ($value - $earlier) / max(abs($earlier), 1e-12)}]]
                            incr column
                        }
                        incr row
                    }
                }
            }
        }
    }
    if {![llength $entries]} {
        error "the new library has no timing table"
    }
    return $entries
}

proc ::wobbit::compare::old_table {old_cell related sense when quantity} {
    if {$when ne "" && ![llength [::wobbit::unseen::timing_group $old_cell $related $sense $when]]} {
        set when ""
    }
    return [::wobbit::unseen::timing_table $old_cell $related $sense $quantity $when]
}

proc ::wobbit::compare::report_lines {entries old_path new_path} {
    variable quantities
    set lines [list "Timing tables of $new_path against $old_path, [llength $entries] values" ""]
    foreach quantity $quantities {
        set chosen [lmap entry $entries {expr {[dict get $entry quantity] eq $quantity ? $entry : [continue]}}]
        lappend lines {*}[::wobbit::report::signed [lmap entry $chosen {dict get $entry change_pct}] \
            {-5 -2 -1 -0.2 0.2 1 2 5} "$quantity change (%)"] ""
        lappend lines {*}[::wobbit::report::signed [lmap entry $chosen {dict get $entry change_ps}] \
            {-2 -1 -0.2 0.2 1 2 5} "$quantity change (ps)"] ""
    }
    lappend lines [format "%-26s %-34s %-16s %9s %9s %9s %9s" cell arc quantity "min %" "max %" "min ps" "max ps"]
    set groups [dict create]
    foreach entry $entries {
        dict lappend groups [list [dict get $entry cell] [dict get $entry arc] [dict get $entry quantity]] $entry
    }
    dict for {key members} $groups {
        lassign $key cell arc quantity
        set percents [lmap entry $members {dict get $entry change_pct}]
        set picoseconds [lmap entry $members {dict get $entry change_ps}]
        lappend lines [format "%-26s %-34s %-16s %+9.2f %+9.2f %+9.2f %+9.2f" $cell $arc $quantity \
            [tcl::mathfunc::min {*}$percents] [tcl::mathfunc::max {*}$percents] \
            [tcl::mathfunc::min {*}$picoseconds] [tcl::mathfunc::max {*}$picoseconds]]
    }
    return $lines
}

# bin/wobbit compare OLD NEW
proc ::wobbit::compare::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: bin/wobbit compare OLD.lib NEW.lib"
        return 2
    }
    lassign $arguments old_path new_path
    set entries [tables [::wobbit::liberty::read $old_path] [::wobbit::liberty::read $new_path]]
    puts [join [report_lines $entries $old_path $new_path] \n]
    return 0
}

package provide wobbit::compare 0.1
