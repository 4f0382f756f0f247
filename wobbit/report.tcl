namespace eval ::wobbit::report {}

# Errors as a share of their bound, in bins of a tenth of the bound and one
# bin for misses. Returns the lines of a text histogram.
proc ::wobbit::report::histogram {ratios {title "error / bound"}} {
    if {![llength $ratios]} {
        error "histogram of no values"
    }
    set bins [lrepeat 11 0]
    foreach ratio $ratios {
        if {![string is double -strict $ratio] || $ratio < 0} {
            error "histogram value '$ratio' is not a non-negative number"
        }
        set bin [expr {$ratio > 1.0 ? 10 : min(9, int(floor($ratio * 10.0)))}]
        lset bins $bin [expr {[lindex $bins $bin] + 1}]
    }
    set labels {}
    for {set bin 0} {$bin < 11} {incr bin} {
        lappend labels [expr {$bin == 10 ? "  > 1.0  " : [format "%.1f - %.1f" [expr {$bin / 10.0}] [expr {($bin + 1) / 10.0}]]}]
    }
    return [bars $title $labels $bins "  %s %5d %s"]
}

# Signed values in the bins between EDGES, with one bin below the first edge
# and one above the last. A value on an edge counts in the bin nearer zero.
proc ::wobbit::report::signed {values edges {title "error"}} {
    if {![llength $values]} {
        error "histogram of no values"
    }
    set bins [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "histogram value '$value' is not a number"
        }
        set bin [signed_bin $value $edges]
        lset bins $bin [expr {[lindex $bins $bin] + 1}]
    }

    set labels {}
    for {set bin 0} {$bin < [llength $bins]} {incr bin} {
        if {$bin == 0} {
            lappend labels "below [lindex $edges 0]"
        } elseif {$bin == [llength $edges]} {
            lappend labels "above [lindex $edges end]"
        } else {
            lappend labels "[lindex $edges $bin-1] to [lindex $edges $bin]"
        }
    }
    set width [tcl::mathfunc::max 11 {*}[lmap label $labels {string length $label}]]
    return [bars $title $labels $bins "  %-${width}s %6d %s"]
}

proc ::wobbit::report::signed_bin {value edges} {
    set bin 0
    foreach edge $edges {
        if {$value > $edge || ($value == $edge && $edge <= 0)} {
            incr bin
        }
    }
    return $bin
}

# Lines of a text histogram: the title, then each label and count with a bar
# of up to 40 marks, by FORMAT
proc ::wobbit::report::bars {title labels counts format} {
    set widest [tcl::mathfunc::max 0 {*}$counts]
    set lines [list $title]
    foreach label $labels count $counts {
        set bar [string repeat # [expr {$widest ? int(ceil(40.0 * $count / $widest)) : 0}]]
        lappend lines [format $format $label $count $bar]
    }
    return $lines
}

# The entry with the greatest value of KEY in a list of dicts
proc ::wobbit::report::worst {entries key} {
    if {![llength $entries]} {
        error "worst of no entries"
    }
    foreach entry $entries {
        if {![string is double -strict [dict get $entry $key]] || [dict get $entry $key] != [dict get $entry $key]} {
            error "worst: $key '[dict get $entry $key]' is not a number"
        }
    }
    set found [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry $key] > [dict get $found $key]} {
            set found $entry
        }
    }
    return $found
}

proc ::wobbit::report::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

package provide wobbit::report 0.1
