package require wobbit::spice
package require wobbit::report

namespace eval ::wobbit::reference {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable header cell,arc,timing_type,table,index,own_ps,kit_ps
    variable edges {-50 -25 -10 -5 0 5 10 25 50}   ;# histogram bin edges in %
}

# READING

# Rows of the csv TEXT as dicts, each with its relative error in % (error),
# its size (magnitude) and its line. SOURCE names the file in messages.
proc ::wobbit::reference::parse {text source} {
    variable header
    set text [string map {\r\n \n} $text]
    regsub {\n$} $text {} text
    if {$text eq ""} {
        error "$source line 1: no header"
    }
    set lines [split $text \n]
    if {[lindex $lines 0] ne $header} {
        error "$source line 1: header '[lindex $lines 0]' is not '$header'"
    }

    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            error "$source line $line_number: [llength $fields] fields where 7 are expected"
        }
        lassign $fields cell arc timing_type table index own kit
        foreach {name value} [list cell $cell arc $arc timing_type $timing_type table $table index $index] {
            if {$value eq ""} {
                error "$source line $line_number: empty $name"
            }
        }
        foreach {name value} [list own_ps $own kit_ps $kit] {
            if {![::wobbit::spice::is_decimal $value]} {
                error "$source line $line_number: $name '$value' is not a finite number"
            }
        }
        if {$kit == 0} {
            error "$source line $line_number: kit_ps is zero, so the relative error is undefined"
        }
        set relative [expr {100.0 * ($own - $kit) / abs($kit)}]
        lappend rows [dict create cell $cell arc $arc timing_type $timing_type table $table index $index \
            own $own kit $kit error $relative magnitude [expr {abs($relative)}] line $line_number]
    }
    if {![llength $rows]} {
        error "$source line 2: no rows after the header"
    }
    return $rows
}

proc ::wobbit::reference::read_csv {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        return [parse [read $channel] $path]
    } finally {
        close $channel
    }
}

# FIGURES

proc ::wobbit::reference::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Count, median size, mean signed error and the row of the largest size
proc ::wobbit::reference::summary {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [dict get $row error]}]
    }
    return [dict create count [llength $rows] \
        median [median [lmap row $rows {dict get $row magnitude}]] \
        mean [expr {$sum / [llength $rows]}] \
        worst [::wobbit::report::worst $rows magnitude]]
}

# Rows split by the value of KEY, in the order the values first appear
proc ::wobbit::reference::group {rows key} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [dict get $row $key] $row
    }
    return $groups
}

# HISTOGRAM

# An error on an edge counts in the bin nearer zero, so the 0 to 5 bin holds
# every error from 0 to 5 % inclusive and -5 falls in the -5 to 0 bin.
proc ::wobbit::reference::histogram {values title} {
    variable edges
    return [::wobbit::report::signed $values $edges $title]
}

# REPORT

# One line of the table of figures. The overall line names the worst cell too.
proc ::wobbit::reference::figures_line {cell table rows} {
    set figures [summary $rows]
    set worst [dict get $figures worst]
    set at "[dict get $worst arc] [dict get $worst table] ([dict get $worst index])"
    if {$cell eq "all cells"} {
        set at "[dict get $worst cell] $at"
    }
    return [format "%-26s %-16s %6d %10.2f %8.2f %8.2f  %s" $cell $table [dict get $figures count] \
        [dict get $figures median] [dict get $figures mean] [dict get $worst error] $at]
}

proc ::wobbit::reference::report_lines {path rows} {
    set cells [group $rows cell]
    set lines [list "Own tables against the kit's from $path: [llength $rows] entries" \
        "error: 100 * (own_ps - kit_ps) / |kit_ps| in %, signed, so a positive error is slower than the kit" \
        "bins in %, with an error on an edge counted in the bin nearer zero" ""]
    lappend lines {*}[histogram [lmap row $rows {dict get $row error}] "error %, all cells"] ""
    dict for {cell members} $cells {
        lappend lines {*}[histogram [lmap row $members {dict get $row error}] "error %, $cell"] ""
    }

    lappend lines [format "%-26s %-16s %6s %10s %8s %8s  %s" cell table count "median |%|" "mean %" "worst %" "worst at"]
    dict for {cell members} $cells {
        lappend lines [figures_line $cell "all tables" $members]
        dict for {table group} [group $members table] {
            lappend lines [figures_line $cell $table $group]
        }
    }
    lappend lines [figures_line "all cells" "all tables" $rows]

    set worst [dict get [summary $rows] worst]
    lappend lines "" [format "worst: %s %s %s %s at index (%s), own %s ps against kit %s ps (%+.2f %%), line %d" \
        [dict get $worst cell] [dict get $worst arc] [dict get $worst timing_type] [dict get $worst table] \
        [dict get $worst index] [dict get $worst own] [dict get $worst kit] [dict get $worst error] [dict get $worst line]]
    return $lines
}

# A stale report is deleted first so that a failed read leaves none behind.
proc ::wobbit::reference::main {{csv ""} {report ""}} {
    variable root
    if {$csv eq ""} {
        set csv [file join $root build signoff wobbit models reference.tt.csv]
    }
    if {$report eq ""} {
        set report [file join $root build reports reference_tt.txt]
    }
    file delete $report

    set lines [report_lines $csv [read_csv $csv]]
    ::wobbit::report::write $report $lines
    puts [join $lines \n]
    puts "reference: report in $report"
    return 0
}

package provide wobbit::reference 0.1
