package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::reference

namespace eval ::reference_test {
    variable header cell,arc,timing_type,table,index,own_ps,kit_ps
}

# Csv text of the header and one row per {own kit}, on cell c, arc A-Y, cell_rise
proc ::reference_test::csv {pairs} {
    variable header
    set lines [list $header]
    set entry 0
    foreach {own kit} $pairs {
        lappend lines "c,A-Y,combinational,cell_rise,0 $entry,$own,$kit"
        incr entry
    }
    return "[join $lines \n]\n"
}

proc ::reference_test::errors {pairs} {
    lmap row [::wobbit::reference::parse [csv $pairs] test.csv] {dict get $row error}
}

# Counts of the ten histogram bins
proc ::reference_test::counts {values} {
    lmap line [lrange [::wobbit::reference::histogram $values title] 1 end] {
        lindex [regexp -inline {\d+ ?#*$} $line] 0 0
    }
}

proc ::reference_test::failure {text} {
    catch {::wobbit::reference::parse $text test.csv} message
    return $message
}

namespace eval ::reference_test {

# RELATIVE ERROR AND FIGURES

# Expected errors: +10, -25, +12.5, -5, +30 and, on a negative kit value, +15 %.
# Sizes in order 5 10 12.5 15 25 30 give the median (12.5 + 15) / 2 and the
# signed sum 37.5 gives the mean 37.5 / 6.
test reference-1.1 {hand-worked errors, median, mean and worst} -body {
    set rows [::wobbit::reference::parse [csv {11 10 15 20 45 40 19 20 26 20 -4.25 -5}] test.csv]
    set figures [::wobbit::reference::summary $rows]
    list [lmap row $rows {dict get $row error}] [dict get $figures count] [dict get $figures median] \
        [dict get $figures mean] [dict get $figures worst error] [dict get $figures worst index]
} -result {{10.0 -25.0 12.5 -5.0 30.0 15.0} 6 13.75 6.25 30.0 {0 4}}

test reference-1.2 {rows keep their fields and lines} -body {
    set text "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 1,11.7282,15.7985\n"
    dict remove [lindex [::wobbit::reference::parse $text test.csv] 0] error magnitude
} -result {cell sky130_fd_sc_hd__inv_1 arc A-Y timing_type combinational table cell_fall index {0 1} own 11.7282 kit 15.7985 line 2}

test reference-1.3 {median of an odd count, ascending and descending} -body {
    list [::wobbit::reference::median {1 2 7}] [::wobbit::reference::median {7 2 1}]
} -result {2 2}

test reference-1.4 {median of an even count is the mean of the middle two, both orders} -body {
    list [::wobbit::reference::median {1 2 7 20}] [::wobbit::reference::median {20 7 2 1}]
} -result {4.5 4.5}

test reference-1.5 {median sorts numbers, not text} -body {
    ::wobbit::reference::median {100 9 10}
} -result 10

test reference-1.6 {median is of the sizes of the errors} -body {
    dict get [::wobbit::reference::summary [::wobbit::reference::parse [csv {70 100 105 100 110 100}] test.csv]] median
} -result 10.0

test reference-1.7 {worst is the largest size, whatever its sign or place} -body {
    set results {}
    foreach pairs {{120 100 60 100} {60 100 120 100} {105 100 97 100} {97 100 105 100}} {
        set worst [dict get [::wobbit::reference::summary [::wobbit::reference::parse [csv $pairs] test.csv]] worst]
        lappend results [list [dict get $worst error] [dict get $worst index]]
    }
    set results
} -result {{-40.0 {0 1}} {-40.0 {0 0}} {5.0 {0 0}} {5.0 {0 1}}}

test reference-1.8 {worst names its cell, arc and table} -body {
    set text "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_rise,0 0,9,10\nd,B-Y,combinational,fall_transition,2 3,8,10\nc,A-Y,combinational,cell_fall,1 1,11,10\n"
    set worst [dict get [::wobbit::reference::summary [::wobbit::reference::parse $text test.csv]] worst]
    dict with worst {list $cell $arc $table $index $line}
} -result {d B-Y fall_transition {2 3} 3}

# HISTOGRAM

test reference-2.1 {an error on an edge counts in the bin nearer zero} -body {
    list [counts {5}] [counts {5.0001}] [counts {-5}] [counts {-5.0001}] [counts {0}]
} -result {{0 0 0 0 0 1 0 0 0 0} {0 0 0 0 0 0 1 0 0 0} {0 0 0 0 1 0 0 0 0 0} {0 0 0 1 0 0 0 0 0 0} {0 0 0 0 0 1 0 0 0 0}}

test reference-2.2 {the outer edges} -body {
    list [counts {50}] [counts {50.0001}] [counts {-50}] [counts {-50.0001}]
} -result {{0 0 0 0 0 0 0 0 1 0} {0 0 0 0 0 0 0 0 0 1} {0 1 0 0 0 0 0 0 0 0} {1 0 0 0 0 0 0 0 0 0}}

test reference-2.3 {errors from the csv on an edge and just past it} -body {
    counts [errors {105 100 105.001 100 95 100 94.999 100}]
} -result {0 0 0 1 1 1 1 0 0 0}

test reference-2.4 {labels and bars} -body {
    set lines [::wobbit::reference::histogram {-60 1 2 3 4} "error %"]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 6] [lindex $lines 10]
} -result {11 {error %} {  below -50        1 ##########} {  0 to 5           4 ########################################} {  above 50         0 }}

test reference-2.5 {histogram of no values fails} -body {
    ::wobbit::reference::histogram {} title
} -returnCodes error -result {histogram of no values}

# REPORT

test reference-3.1 {report keeps cells and tables in the order they first appear} -body {
    set text "cell,arc,timing_type,table,index,own_ps,kit_ps\nz,A-Y,combinational,rise_transition,0 0,11,10\nz,A-Y,combinational,cell_fall,0 0,9,10\na,B-Y,combinational,cell_rise,0 0,10,10\nz,B-Y,combinational,cell_rise,0 0,12,10\n"
    set lines [::wobbit::reference::report_lines test.csv [::wobbit::reference::parse $text test.csv]]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines {error %, *}] \
        [lmap line [lrange $lines [lsearch -glob $lines {cell *table*}]+1 end-2] {string trim [regsub -all { +} [string range $line 0 42] { }]}]
} -result {{Own tables against the kit's from test.csv: 4 entries} {{error %, all cells} {error %, z} {error %, a}} {{z all tables} {z rise_transition} {z cell_fall} {z cell_rise} {a all tables} {a cell_rise} {all cells all tables}}}

test reference-3.2 {figures and the worst line} -body {
    set lines [::wobbit::reference::report_lines test.csv [::wobbit::reference::parse [csv {11 10 15 20 45 40}] test.csv]]
    lrange $lines end-3 end
} -result {{c                          cell_rise             3      12.50    -0.83   -25.00  A-Y cell_rise (0 1)} {all cells                  all tables            3      12.50    -0.83   -25.00  c A-Y cell_rise (0 1)} {} {worst: c A-Y combinational cell_rise at index (0 1), own 15 ps against kit 20 ps (-25.00 %), line 3}}

test reference-3.3 {main writes the report and returns 0} -setup {
    set folder [file join [::tcltest::temporaryDirectory] reference_test]
    file mkdir $folder
    set csv_path [file join $folder reference.tt.csv]
    set channel [open $csv_path w]
    puts -nonewline $channel [csv {11 10 15 20}]
    close $channel
    set report [file join $folder reports reference_tt.txt]
} -body {
    set status [::wobbit::reference::main $csv_path $report]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list $status [string equal [lindex [split $text \n] 0] "Own tables against the kit's from $csv_path: 2 entries"]
} -cleanup {
    file delete -force $folder
} -match glob -output "Own tables against*reference: report in *reference_tt.txt\n" -result {0 1}

# GARBLED INPUT

test reference-4.1 {a missing file fails} -body {
    set path [file join [::tcltest::temporaryDirectory] reference_test_missing.csv]
    catch {::wobbit::reference::read_csv $path} message
    string equal $message "$path: no such file"
} -result 1

test reference-4.2 {main on a missing file fails and leaves no report} -setup {
    set folder [file join [::tcltest::temporaryDirectory] reference_test]
    file mkdir $folder
    set report [file join $folder reference_tt.txt]
    close [open $report w]
} -body {
    list [catch {::wobbit::reference::main [file join $folder missing.csv] $report}] [file exists $report]
} -cleanup {
    file delete -force $folder
} -result {1 0}

test reference-4.3 {an empty file fails} -body {
    failure ""
} -result {test.csv line 1: no header}

test reference-4.4 {a wrong header fails} -body {
    failure [string map {kit_ps kit} [csv {11 10}]]
} -result {test.csv line 1: header 'cell,arc,timing_type,table,index,own_ps,kit' is not 'cell,arc,timing_type,table,index,own_ps,kit_ps'}

test reference-4.5 {a missing header fails} -body {
    failure [join [lrange [split [csv {11 10}] \n] 1 end] \n]
} -result {test.csv line 1: header 'c,A-Y,combinational,cell_rise,0 0,11,10' is not 'cell,arc,timing_type,table,index,own_ps,kit_ps'}

test reference-4.6 {a header with no rows fails} -body {
    failure [csv {}]
} -result {test.csv line 2: no rows after the header}

test reference-4.7 {rows with too few or too many fields fail} -body {
    list [failure "[csv {11 10}]c,A-Y,combinational,cell_rise,0 1,11\n"] \
        [failure "[csv {11 10 12 10}]c,A-Y,combinational,cell_rise,0 2,11,10,9\n"] \
        [failure "[csv {11 10}]\n[lindex [split [csv {12 10}] \n] 1]\n"]
} -result {{test.csv line 3: 6 fields where 7 are expected} {test.csv line 4: 8 fields where 7 are expected} {test.csv line 3: 0 fields where 7 are expected}}

test reference-4.8 {an own_ps or kit_ps that is not a finite number fails} -body {
    lmap pair {{11x 10} {11 {}} {NaN 10} {11 Inf} {1e400 10} {0x1A 10}} {
        failure [csv $pair]
    }
} -result {{test.csv line 2: own_ps '11x' is not a finite number} {test.csv line 2: kit_ps '' is not a finite number} {test.csv line 2: own_ps 'NaN' is not a finite number} {test.csv line 2: kit_ps 'Inf' is not a finite number} {test.csv line 2: own_ps '1e400' is not a finite number} {test.csv line 2: own_ps '0x1A' is not a finite number}}

test reference-4.9 {a kit_ps of zero fails on its line} -body {
    list [failure [csv {11 10 5 0}]] [failure [csv {11 10 12 10 5 -0.0}]]
} -result {{test.csv line 3: kit_ps is zero, so the relative error is undefined} {test.csv line 4: kit_ps is zero, so the relative error is undefined}}

test reference-4.10 {an empty cell, arc or table fails} -body {
    list [failure [string map {c,A-Y ,A-Y} [csv {11 10}]]] [failure [string map {,A-Y, ,,} [csv {11 10}]]] \
        [failure [string map {,cell_rise, ,,} [csv {11 10}]]]
} -result {{test.csv line 2: empty cell} {test.csv line 2: empty arc} {test.csv line 2: empty table}}

test reference-4.11 {a file written with CR LF reads like one with LF} -body {
    string equal [::wobbit::reference::parse [string map {\n \r\n} [csv {11 10}]] test.csv] \
        [::wobbit::reference::parse [csv {11 10}] test.csv]
} -result 1

test reference-4.12 {a garbled file names its path and line} -setup {
    set path [file join [::tcltest::temporaryDirectory] reference_test_garbled.csv]
    set channel [open $path w]
    puts -nonewline $channel [csv {11 10 12 abc}]
    close $channel
} -body {
    catch {::wobbit::reference::read_csv $path} message
    string equal $message "$path line 3: kit_ps 'abc' is not a finite number"
} -cleanup {
    file delete $path
} -result 1

}
