package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::report

namespace eval ::report_test {}

# Counts of the eleven bins, the last one being the misses
proc ::report_test::counts {ratios} {
    set counts {}
    foreach line [lrange [::wobbit::report::histogram $ratios] 1 end] {
        if {![regexp {^  (.{9}) +(\d+)} $line -> label count]} {
            error "histogram line '$line' has no count"
        }
        lappend counts $count
    }
    return $counts
}

namespace eval ::report_test {

# HISTOGRAM

test report-1.1 {just under a tenth goes to the first bin} -body {
    counts {0.0999}
} -result {1 0 0 0 0 0 0 0 0 0 0}

test report-1.2 {a tenth goes to the second bin} -body {
    counts {0.1}
} -result {0 1 0 0 0 0 0 0 0 0 0}

test report-1.3 {exactly the bound goes to the last ordinary bin} -body {
    counts {1.0}
} -result {0 0 0 0 0 0 0 0 0 1 0}

test report-1.4 {just over the bound is a miss} -body {
    counts {1.0001}
} -result {0 0 0 0 0 0 0 0 0 0 1}

test report-1.5 {mixed values} -body {
    counts {0 0.0999 0.55 0.999 1.0 1.0001 3 0.25}
} -result {2 0 1 0 0 1 0 0 0 2 2}

test report-1.6 {title, labels and bars} -body {
    set lines [::wobbit::report::histogram {0.05 0.05 1.5} "error / bound, test"]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 11] [lindex $lines 2]
} -result {12 {error / bound, test} {  0.0 - 0.1     2 ########################################} {    > 1.0       1 ####################} {  0.1 - 0.2     0 }}

test report-1.7 {negative value fails} -body {
    ::wobbit::report::histogram {0.5 -0.0001}
} -returnCodes error -result {histogram value '-0.0001' is not a non-negative number}

test report-1.8 {value that is not a number fails} -body {
    ::wobbit::report::histogram {0.5 0.3x}
} -returnCodes error -result {histogram value '0.3x' is not a non-negative number}

test report-1.9 {empty value fails} -body {
    ::wobbit::report::histogram [list 0.5 {}]
} -returnCodes error -match glob -result {histogram value '' *}

test report-1.10 {NaN fails} -body {
    ::wobbit::report::histogram {0.5 NaN}
} -returnCodes error -match glob -result *

test report-1.11 {empty list fails} -body {
    ::wobbit::report::histogram {}
} -returnCodes error -result {histogram of no values}

# WORST ENTRY

test report-2.1 {worst picks the greater, first order} -body {
    dict get [::wobbit::report::worst {{name a ratio 0.2} {name b ratio 0.7}} ratio] name
} -result b

test report-2.2 {worst picks the greater, other order} -body {
    dict get [::wobbit::report::worst {{name b ratio 0.7} {name a ratio 0.2}} ratio] name
} -result b

test report-2.3 {worst compares numbers, not text} -body {
    dict get [::wobbit::report::worst {{name a ratio 9.5} {name b ratio 10.5} {name c ratio 1e-3}} ratio] name
} -result b

test report-2.4 {worst of no entries fails} -body {
    ::wobbit::report::worst {} ratio
} -returnCodes error -result {worst of no entries}

test report-2.5 {entry without the key fails} -body {
    ::wobbit::report::worst {{name a ratio 0.2} {name b}} ratio
} -returnCodes error -match glob -result *ratio*

test report-2.6 {value that is not a number fails} -body {
    ::wobbit::report::worst {{name a ratio 0.2} {name b ratio abc}} ratio
} -returnCodes error -match glob -result *

test report-2.7 {value that is not a number fails in the first entry too} -body {
    ::wobbit::report::worst {{name b ratio abc} {name a ratio 0.2}} ratio
} -returnCodes error -match glob -result *

# WRITING

test report-3.1 {report file holds the lines} -setup {
    close [file tempfile path]
    file delete $path
} -body {
    ::wobbit::report::write [file join $path reports out.txt] {first second}
    set channel [open [file join $path reports out.txt] r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    file delete -force $path
} -result "first\nsecond\n"

}

namespace eval ::report_test {

# SIGNED HISTOGRAM

test report-3.1 {a value on an edge counts in the bin nearer zero on both sides, and zero in the bin above it} -body {
    set edges {-2 -1 0 1 2}
    lmap value {-2.0001 -2 -1.9999 -1 0 0.0001 1 1.0001 2 2.0001} {
        ::wobbit::report::signed_bin $value $edges
    }
} -result {0 1 1 2 3 3 3 4 4 5}

test report-3.2 {labels of decimal edges line up and the outer bins hold the misses} -body {
    ::wobbit::report::signed {-2.5 -0.15 0.05 0.05 3} {-2 -0.2 -0.1 0 0.1 2} "dVtn error in mV"
} -result {{dVtn error in mV} {  below -2          1 ####################} {  -2 to -0.2        0 } {  -0.2 to -0.1      1 ####################} {  -0.1 to 0         0 } {  0 to 0.1          2 ########################################} {  0.1 to 2          0 } {  above 2           1 ####################}}

test report-3.3 {a value that is not a number, or no value, fails} -body {
    lmap values {{0.1 x} {0.1 NaN} {}} {
        catch {::wobbit::report::signed $values {-1 0 1}} message
        set message
    }
} -result {{histogram value 'x' is not a number} {histogram value 'NaN' is not a number} {histogram of no values}}

}
