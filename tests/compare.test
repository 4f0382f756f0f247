package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::compare

namespace eval ::compare_test {
    # One made-up cell whose four tables have corners that all differ
    variable text {library (wobbit_made_up) {
  time_unit : "1ns" ;
  lu_table_template (t2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01") ;
  }
  cell (wobbit_cell) {
    pin (A) { direction : input ; capacitance : 0.002 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (t2) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.020, 0.050", "0.030, 0.070") ; }
        rise_transition (t2) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.010, 0.060", "0.020, 0.080") ; }
        cell_fall (t2) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.015, 0.040", "0.025, 0.055") ; }
        fall_transition (t2) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.008, 0.045", "0.018, 0.065") ; }
      }
    }
  }
}
}
}

proc ::compare_test::library {{replacements {}}} {
    variable text
    return [::wobbit::liberty::parse [string map $replacements $text] made_up]
}

proc ::compare_test::changes {old new key} {
    lmap entry [::wobbit::compare::tables $old $new] {format %.4f [dict get $entry $key]}
}

namespace eval ::compare_test {

test compare-1.1 {a library against itself changes nowhere, at every value of its four tables} -body {
    set entries [::wobbit::compare::tables [library] [library]]
    list [llength $entries] [lsort -unique [lmap entry $entries {dict get $entry change_ps}]]
} -result {16 0.0}

test compare-1.2 {one value made 1 ps longer shows as +1 ps and its share of the old value, in place} -body {
    set new [library {"0.030, 0.070" "0.030, 0.071"}]
    set entries [::wobbit::compare::tables [library] $new]
    set changed [lmap entry $entries {expr {[dict get $entry change_ps] != 0 ? $entry : [continue]}}]
    lmap entry $changed {
        list [dict get $entry quantity] [dict get $entry slew] [dict get $entry load] \
            [format %.4f [dict get $entry change_ps]] [format %.4f [dict get $entry change_pct]]
    }
} -result {{cell_rise 0.1 0.01 1.0000 1.4286}}

test compare-1.3 {the old table is interpolated at the new library's points, off the grid in both axes and in the last interval} -body {
    # cell_rise at (0.055, 0.0055): (0.020 + 0.050 + 0.030 + 0.070) / 4 = 0.0425 ns
    set new [library {{index_1 ("0.01, 0.1")} {index_1 ("0.01, 0.055")} {index_2 ("0.001, 0.01")} {index_2 ("0.001, 0.0055")}}]
    set entries [::wobbit::compare::tables [library] $new]
    set entry [lindex $entries 3]
    list [dict get $entry quantity] [dict get $entry slew] [dict get $entry load] [format %.4f [dict get $entry change_ps]]
} -result {cell_rise 0.055 0.0055 27.5000}

test compare-1.4 {a cell that the old library lacks, other time units, a garbled value and a second table fail} -body {
    lmap pair {
        {{wobbit_cell other_cell} {}}
        {{"1ns" "1ps"} {}}
        {{} {"0.030, 0.070" "0.030, 0.O70"}}
        {{} {{cell_fall (t2)} {cell_rise (t2) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.02, 0.05", "0.03, 0.07") ; }
        cell_fall (t2)}}}
    } {
        lassign $pair old new
        catch {::wobbit::compare::tables [library $old] [library $new]} message
        set message
    }
} -match glob -result {{cell wobbit_cell is not in the old library} {the two libraries have other time units} {*holds '0.O70', not a number} {wobbit_cell A negative_unate has 2 cell_rise tables}}

test compare-1.5 {the range of an arc is the same whichever order its changes come in} -body {
    set entries {}
    foreach quantity {cell_rise cell_rise cell_fall rise_transition fall_transition} change {2.0 -1.0 0.5 0.5 0.5} {
        lappend entries [dict create cell wobbit_cell arc "A negative_unate" quantity $quantity slew 0.01 load 0.001 \
            change_ps $change change_pct [expr {$change * 10}]]
    }
    lmap order [list $entries [lreverse $entries]] {
        lsearch -inline -regexp [::wobbit::compare::report_lines $order old.lib new.lib] {^wobbit_cell .* cell_rise }
    }
} -match glob -result {{wobbit_cell * cell_rise * -10.00 * +20.00 * -1.00 * +2.00} {wobbit_cell * cell_rise * -10.00 * +20.00 * -1.00 * +2.00}}

# The made-up cell with a second group of A whose when is !B and whose
# cell_rise at (0.1, 0.01) is 0.071 instead of 0.070
proc ::compare_test::conditional {} {
    variable text
    set lines [split $text \n]
    set first [lsearch -glob $lines "*timing () \{*"]
    set last [expr {$first + 7}]
    set group [lrange $lines $first $last]
    set group [linsert $group 3 {        when : "!B" ;}]
    set group [string map {"0.030, 0.070" "0.030, 0.071"} [join $group \n]]
    return [::wobbit::liberty::parse [join [linsert $lines [expr {$last + 1}] $group] \n] conditional]
}

test compare-1.6 {a group with a when that the old library lacks is compared with its group without when, and else with its own} -body {
    set new [conditional]
    lmap old [list [library] $new] {
        lmap entry [::wobbit::compare::tables $old $new] {
            expr {[dict get $entry change_ps] != 0 ? [list [dict get $entry arc] [dict get $entry quantity] \
                [format %.4f [dict get $entry change_ps]]] : [continue]}
        }
    }
} -result {{{{A negative_unate when !B} cell_rise 1.0000}} {}}

}

namespace delete ::compare_test
