package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::dcalc

namespace eval ::dcalc_test {
    variable cases [file join $::wobbit_root tests cases dcalc]
    variable build [file join $::wobbit_root build tests dcalc]
    variable kit_file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]

    # The two stages of the case report
    variable stages {
        u1 sky130_fd_sc_hd__inv_1   A {}  Y
        u2 sky130_fd_sc_hd__nand2_2 A {B} Y
    }
    variable report [::wobbit::dcalc::read_text [file join $cases report.txt]]
}

proc ::dcalc_test::run {text {stderr ""} {status 0}} {
    dict create status $status stdout $text stderr $stderr
}

proc ::dcalc_test::check {text} {
    variable stages
    lindex [::wobbit::dcalc::check_report kit $text $stages] 0
}

proc ::dcalc_test::judge {kit copy} {
    variable stages
    set result [::wobbit::dcalc::judge $kit $copy $stages]
    if {[dict get $result ok]} {
        return pass
    }
    concat [dict get $result problems] [dict get $result differences]
}

# Replaces the first occurrence of OLD, which must be present
proc ::dcalc_test::edit {text old new} {
    set start [string first $old $text]
    if {$start < 0} {
        error "'$old' is not in the text"
    }
    string replace $text $start [expr {$start + [string length $old] - 1}] $new
}

# Drops the lines from the first one equal to FIRST up to the next one equal
# to LAST, which stays
proc ::dcalc_test::drop {text first last} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $first]
    set end [lsearch -exact -start [expr {$start + 1}] $lines $last]
    if {$start < 0 || $end < 0} {
        error "no lines from '$first' to '$last'"
    }
    join [lreplace $lines $start $end-1] \n
}

proc ::dcalc_test::line_of {text line} {
    expr {[lsearch -exact [split $text \n] $line] + 1}
}

# Writes the kit library again with the third entry of the third row of the
# inv_1 cell_rise table raised by 1 ps. That entry is the lower corner of the
# table cell that u1 looks up for its rising output (0.08 ns into about
# 4.6 fF), so the edit must reach the report.
proc ::dcalc_test::edited_copy {path} {
    variable kit_file
    set library [::wobbit::liberty::read $kit_file]
    set cell [::wobbit::liberty::child $library cell sky130_fd_sc_hd__inv_1]
    set pin [::wobbit::liberty::child $cell pin Y]
    set timings [::wobbit::liberty::children $pin timing]
    if {[llength $timings] != 1} {
        error "inv_1 pin Y has [llength $timings] timing groups, not 1"
    }
    set timing [lindex $timings 0]
    set table [lindex [::wobbit::liberty::children $timing cell_rise] 0]
    set rows [::wobbit::liberty::complex_args $table values]
    set row [split [lindex $rows 2] ,]
    set old [string trim [lindex $row 2]]
    set new [format %.10f [expr {$old + 0.001}]]
    lset row 2 " $new"
    set table [::wobbit::liberty::set_complex $table values [lreplace $rows 2 2 [join $row ,]]]
    set timing [::wobbit::liberty::set_child $timing $table]
    set pin [::wobbit::liberty::set_child $pin $timing]
    set cell [::wobbit::liberty::set_child $cell $pin]
    set library [::wobbit::liberty::set_child $library $cell]
    file mkdir [file dirname $path]
    ::wobbit::liberty::write_file $library $path
    return [list $old $new]
}

namespace eval ::dcalc_test {

# COMPARISON

test dcalc-1.1 {identical reports pass} -body {
    judge [run $report] [run $report]
} -result pass

test dcalc-1.2 {last digit of one delay changed fails and names the line} -body {
    set copy [edit $report "Delay = 0.0500005" "Delay = 0.0500006"]
    list [::wobbit::dcalc::compare $report $copy] [judge [run $report] [run $copy]]
} -result [lrepeat 2 {{line 17: kit 'Delay = 0.0500005', copy 'Delay = 0.0500006'}}]

test dcalc-1.3 {one added blank line at the end fails} -body {
    ::wobbit::dcalc::compare $report "$report\n"
} -result {{line 170: kit (end of report), copy ''}}

test dcalc-1.4 {trailing space on a value line fails} -body {
    set copy [edit $report "Slew = 0.1000010" "Slew = 0.1000010 "]
    judge [run $report] [run $copy]
} -result {{copy: line 27: arc u1/A -> u1/Y: unparsed line: Slew = 0.1000010} {copy: line 7: arc u1/A -> u1/Y: transition without a slew} {line 27: kit 'Slew = 0.1000010', copy 'Slew = 0.1000010 '}}

test dcalc-1.5 {an empty copy fails} -body {
    set result [judge [run $report] [run ""]]
    list [lindex $result 0] [llength $result] [lindex $result end]
} -result {{copy: the report is empty} 170 {line 169: kit '', copy (end of report)}}

test dcalc-1.6 {the two transitions of an arc in the other order fail} -body {
    set lines [split $report \n]
    set rise [lsearch -exact $lines "A ^ -> Y v"]
    set fall [lsearch -exact $lines "A v -> Y ^"]
    set end [lsearch -exact $lines "dcalc: instance u2 sky130_fd_sc_hd__nand2_2"]
    set copy [join [concat [lrange $lines 0 $rise-1] [lrange $lines $fall $end-1] \
        [lrange $lines $rise $fall-1] [lrange $lines $end end]] \n]
    set result [judge [run $report] [run $copy]]
    list [check $copy] [lindex $result 0]
} -result {{} {line 7: kit 'A ^ -> Y v', copy 'A v -> Y ^'}}

# REPORT CHECKS

test dcalc-2.1 {case report passes with its counts} -body {
    ::wobbit::dcalc::check_report kit $report $stages
} -result {{} {u1 {sky130_fd_sc_hd__inv_1 1 0 1 2} u2 {sky130_fd_sc_hd__nand2_2 1 1 2 4}}}

test dcalc-2.2 {output edges swapped in one arc set fail} -body {
    set text [edit $report "A ^ -> Y v" "A ^ -> Y ^"]
    set text [edit $text "A v -> Y ^" "A v -> Y v"]
    check $text
} -result {{kit: line 7: arc u1/A -> u1/Y: ^ -> ^ in a negative_unate arc set} {kit: line 32: arc u1/A -> u1/Y: v -> v in a negative_unate arc set}}

test dcalc-2.3 {one output edge of a negative arc flipped fails} -body {
    check [edit $report "A v -> Y ^" "A v -> Y v"]
} -result {{kit: line 32: arc u1/A -> u1/Y: v -> v in a negative_unate arc set} {kit: line 3: arc u1/A -> u1/Y: arc set lacks a rising output edge} {kit: line 3: arc u1/A -> u1/Y: arc set has 2 falling output edges}}

test dcalc-2.4 {one transition missing fails} -body {
    check [drop $report "A v -> Y ^" "dcalc: instance u2 sky130_fd_sc_hd__nand2_2"]
} -result {{kit: line 3: arc u1/A -> u1/Y: arc set lacks a falling input edge} {kit: line 3: arc u1/A -> u1/Y: arc set lacks a rising output edge}}

test dcalc-2.5 {transition without a delay fails} -body {
    check [edit $report "Delay = 0.0500005\n" ""]
} -result {{kit: line 7: arc u1/A -> u1/Y: transition without a delay}}

test dcalc-2.6 {missing instance fails} -body {
    check [drop $report "dcalc: instance u2 sky130_fd_sc_hd__nand2_2" "dcalc: end"]
} -result {{kit: instance u2 (sky130_fd_sc_hd__nand2_2) is missing}}

test dcalc-2.7 {instance without arcs fails} -body {
    check [drop $report "dcalc: arc u1/A u1/Y driven" "dcalc: instance u2 sky130_fd_sc_hd__nand2_2"]
} -result {{kit: line 1: instance u1 has no arc} {kit: instance u1 lacks the arc from u1/A}}

test dcalc-2.8 {missing tied arc fails} -body {
    check [drop $report "dcalc: arc u2/B u2/Y constant" "dcalc: end"]
} -result {{kit: instance u2 lacks the arc from u2/B}}

test dcalc-2.9 {driven arc reported as constant fails} -body {
    check [edit $report "dcalc: arc u1/A u1/Y driven" "dcalc: arc u1/A u1/Y constant"]
} -result {{kit: line 2: arc u1/A -> u1/Y is constant, not driven}}

test dcalc-2.10 {arc of another pin, another cell or another instance fails} -body {
    list [check [edit $report "dcalc: arc u2/B u2/Y constant" "dcalc: arc u2/C u2/Y constant"]] \
        [check [edit $report "Cell: sky130_fd_sc_hd__inv_1" "Cell: sky130_fd_sc_hd__inv_2"]] \
        [check [string map {"dcalc: end" "dcalc: instance u3 sky130_fd_sc_hd__inv_1\ndcalc: end"} $report]]
} -result {{{kit: line 113: arc u2/C -> u2/Y is not an arc of stage u2} {kit: instance u2 lacks the arc from u2/B}} {{kit: line 3: arc u1/A -> u1/Y: arc set of cell 'sky130_fd_sc_hd__inv_2', not sky130_fd_sc_hd__inv_1}} {{kit: line 168: instance u3 is not a stage of the chain}}}

test dcalc-2.11 {garbled lines fail} -body {
    set header [check [edit $report "dcalc: arc u1/A u1/Y driven" "dcalc: arc u1/A driven"]]
    list [check [edit $report "Delay = 0.0500005" "Delay = abc"]] \
        [check [edit $report "PVT scale factor = 1.0000000" "scale factor unknown"]] \
        [lrange $header 0 1] [lrange $header end-1 end]
} -result {{{kit: line 17: arc u1/A -> u1/Y: unparsed line: Delay = abc} {kit: line 7: arc u1/A -> u1/Y: transition without a delay}} {{kit: line 16: arc u1/A -> u1/Y: unparsed line: scale factor unknown}} {{kit: line 2: unparsed line: dcalc: arc u1/A driven} {kit: line 3: text outside an arc section: Library: wobbit_small_tt}} {{kit: line 1: instance u1 has no arc} {kit: instance u1 lacks the arc from u1/A}}}

test dcalc-2.12 {text before the first instance or after the end fails} -body {
    list [check "Information: starting\n$report"] [check "${report}late line\n"]
} -result {{{kit: line 1: text outside an arc section: Information: starting}} {{kit: line 169: text after the end line: late line}}}

test dcalc-2.13 {report cut short fails} -body {
    list [check [string range $report 0 [string first "dcalc: end" $report]-1]] \
        [check [string range $report 0 [string first "Slew = 0.6000060" $report]-1]]
} -result {{{kit: the report has no end line, so it was cut short}} {{kit: the report has no end line, so it was cut short} {kit: line 143: arc u2/B -> u2/Y: transition without a slew}}}

test dcalc-2.14 {empty or missing report fails} -body {
    list [check ""] [check "\n \n"] [lrange [judge [run $report] [dict create status 0 stderr ""]] 0 2]
} -result {{{kit: the report is empty}} {{kit: the report is empty}} {{copy: the run has no stdout} {copy: the report is empty} {line 1: kit 'dcalc: instance u1 sky130_fd_sc_hd__inv_1', copy (end of report)}}}

# LOG CHECKS

test dcalc-3.1 {clean run has no problems} -body {
    ::wobbit::dcalc::check_run kit [run $report]
} -result {}

test dcalc-3.2 {warning line in either log fails} -body {
    set warned [string map {"dcalc: end" "Warning: sky130_fd_sc_hd__tt_025C_1v80.lib line 12, unknown attribute.\ndcalc: end"} $report]
    list [::wobbit::dcalc::check_run copy [run $warned]] \
        [::wobbit::dcalc::check_run copy [run $report "warning: late\n"]] \
        [lindex [judge [run $report] [run $warned]] 0]
} -result {{{copy: stdout line 168: Warning: sky130_fd_sc_hd__tt_025C_1v80.lib line 12, unknown attribute.}} {{copy: stderr line 1: warning: late}} {copy: stdout line 168: Warning: sky130_fd_sc_hd__tt_025C_1v80.lib line 12, unknown attribute.}}

test dcalc-3.3 {error line or any other text on stderr fails} -body {
    list [::wobbit::dcalc::check_run kit [run "Error: cannot read file nokit.lib.\n"]] \
        [::wobbit::dcalc::check_run kit [run $report "something\n"]]
} -result {{{kit: stdout line 1: Error: cannot read file nokit.lib.}} {{kit: stderr line 1 is not empty: something}}}

test dcalc-3.4 {non-zero, killed or missing status fails} -body {
    list [::wobbit::dcalc::check_run kit [run $report "" 1]] \
        [::wobbit::dcalc::check_run kit [run $report "" SIGKILL]] \
        [::wobbit::dcalc::check_run kit [dict create stdout $report stderr ""]]
} -result {{{kit: sta exited with status 1}} {{kit: sta exited with status SIGKILL}} {{kit: the run has no status}}}

# LIBERTY FILES AND ROUND TRIP

test dcalc-4.1 {missing Liberty file fails before sta runs} -body {
    set missing [file join $cases nokit.lib]
    set result [::wobbit::dcalc::prove $kit_file $missing [file join $build missing]]
    list [dict get $result ok] [dict get $result problems] \
        [file exists [file join $build missing kit.out]]
} -result [list 0 [list "copy: Liberty file [file join $cases nokit.lib] does not exist"] 0]

test dcalc-4.2 {sta script on a missing Liberty file fails} -body {
    set result [::wobbit::dcalc::run_sta [file join $cases nokit.lib] [file join $build missing] missing]
    ::wobbit::dcalc::check_run missing $result
} -match glob -result {{missing: sta exited with status 1} {missing: stdout line 1: Error: *nokit.lib*}}

test dcalc-4.3 {round trip of a missing kit file fails} -body {
    ::wobbit::dcalc::round_trip [file join $cases nokit.lib] [file join $build nokit.lib]
} -returnCodes error -result "Liberty file [file join $::dcalc_test::cases nokit.lib] does not exist"

test dcalc-4.4 {structure difference names the first group that differs} -body {
    set text {library (small) {
        time_unit : "1ns" ;
        cell (a) { area : 1 ; }
        cell (b) { area : 2 ; }
    }}
    set library [::wobbit::liberty::parse $text]
    list [::wobbit::dcalc::structure_difference $library $library] \
        [::wobbit::dcalc::structure_difference $library [::wobbit::liberty::parse [string map {"area : 2" "area : 2.0"} $text]]] \
        [::wobbit::dcalc::structure_difference $library [::wobbit::liberty::parse [string map {"\"1ns\"" 1ns} $text]]] \
        [::wobbit::dcalc::structure_difference $library [::wobbit::liberty::parse [string map {"cell (b) { area : 2 ; }" ""} $text]]]
} -result {{} {cell "b"} {attribute time_unit} {cell "b"}}

# KIT AND ITS COPY

test dcalc-5.1 {kit library and its round-tripped copy give identical reports} -body {
    set status [::wobbit::dcalc::main {}]
    set text [::wobbit::dcalc::read_text [file join $::wobbit_root build reports dcalc_tt_025C_1v80.txt]]
    list $status [regexp -line {^PASS: the two reports are identical, \d+ lines each$} $text] \
        [regexp -line {^total +6 +6 +14 +28$} $text]
} -result {0 1 1}

test dcalc-5.2 {copy with one cell_rise entry of inv_1 changed fails} -body {
    set path [file join $build inv_1_edited.lib]
    lassign [edited_copy $path] old new
    set result [::wobbit::dcalc::prove $kit_file $path [file join $build edited]]
    set kit_text [::wobbit::dcalc::read_text [file join $build edited kit.out]]
    set second_stage [line_of $kit_text "dcalc: instance u2 sky130_fd_sc_hd__nand2_2"]
    regexp {^line (\d+):} [lindex [dict get $result differences] 0] -> first
    list [dict get $result ok] [dict get $result problems] \
        [expr {[llength [dict get $result differences]] > 0}] [expr {$first < $second_stage}] \
        [expr {[lsearch -glob [dict get $result differences] "*copy '*[format %.7f $new]*"] >= 0}]
} -result {0 {} 1 1 1}

}
