package require tcltest 2.5
namespace import -force ::tcltest::test

lappend auto_path [file join $::wobbit_root wobbit]
package require wobbit::spice

namespace eval ::failed_run_test {
    variable copy ""
    variable outcome ""
    variable planted "Xbroken n1 n2 nosuchsubckt"
}

# PROJECT COPY

# The project without its build folder, with a device line ngspice cannot
# resolve placed after the cell in the copy's arc deck
proc ::failed_run_test::make_copy {} {
    variable planted
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    foreach name [glob -nocomplain -tails -directory $::wobbit_root * .*] {
        if {$name ni {. .. build .git}} {
            file copy [file join $::wobbit_root $name] [file join $folder $name]
        }
    }

    set deck [file join $folder decks arc.sp]
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines {^Xdut\s}]
    if {$index < 0} {
        error "decks/arc.sp has no Xdut line"
    }
    set channel [open $deck w]
    puts -nonewline $channel [join [linsert $lines [expr {$index + 1}] $planted] \n]
    close $channel

    # A 2 x 2 grid whose last slew is the kit's default_max_transition
    set grids [file join $folder grids tt_025C_1v80]
    file delete -force $grids
    file mkdir $grids
    set channel [open [file join $grids sky130_fd_sc_hd__inv_1.grid] w]
    puts $channel "slew {0.01 1.5}"
    puts $channel "load {0.0005 0.05}"
    close $channel
    return $folder
}

# Runs the copy's char command once and keeps its exit status and output
proc ::failed_run_test::run {} {
    variable copy
    variable outcome
    if {$outcome ne ""} {
        return $outcome
    }
    set copy [make_copy]
    set status 0
    if {[catch {exec [file join $copy bin wobbit] char inv_1 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set outcome [dict create status $status output $output]
    return $outcome
}

proc ::failed_run_test::run_folders {} {
    variable copy
    run
    glob -nocomplain -types d -directory [file join $copy build runs] *
}

# The run folders whose deck holds the planted line. The pin capacitance
# sessions of the same command do not use the arc deck and run clean.
proc ::failed_run_test::failed_folders {} {
    variable planted
    set found {}
    foreach folder [run_folders] {
        set deck [file join $folder deck.sp]
        if {[file exists $deck] && [string first "\n$planted\n" [::wobbit::spice::read_text $deck]] >= 0} {
            lappend found $folder
        }
    }
    return $found
}

namespace eval ::failed_run_test {

test failed_run-1.1 {planted ngspice failure fails the build} -body {
    dict get [run] status
} -match regexp -result {^[1-9][0-9]*$}

test failed_run-1.2 {one failed run folder, named in the message} -body {
    set folders [failed_folders]
    set output [dict get [run] output]
    list [llength $folders] [string match "*ngspice failed*[file tail [lindex $folders 0]]*" $output] \
        [string match "*deck and log kept in [lindex $folders 0]*" $output]
} -result {1 1 1}

test failed_run-1.3 {message gives the ngspice error} -body {
    string match "*unknown subckt*nosuchsubckt*" [dict get [run] output]
} -result 1

test failed_run-1.4 {run folder keeps the deck with the planted line and the log} -body {
    set folder [lindex [failed_folders] 0]
    set channel [open [file join $folder deck.sp] r]
    set deck [read $channel]
    close $channel
    list [file exists [file join $folder ngspice.log]] [expr {[string first "\n$planted\n" $deck] >= 0}]
} -result {1 1}

test failed_run-1.5 {nothing is cached for the failed run} -body {
    set key [::wobbit::spice::deck_key [::wobbit::spice::read_text [file join [lindex [failed_folders] 0] deck.sp]]]
    set cache [file join $copy build cache]
    list [file isdirectory $cache] [file exists [file join $cache $key.values]] \
        [expr {[llength [glob -nocomplain -directory $cache *]] < [llength [run_folders]]}]
} -result {1 0 1}

test failed_run-1.6 {no cell library is written} -body {
    run
    list [file exists [file join $copy build char]] [file exists [file join $copy build lib]]
} -result {0 0}

test failed_run-1.7 {the product's own deck is unchanged} -body {
    set channel [open [file join $::wobbit_root decks arc.sp] r]
    set deck [read $channel]
    close $channel
    string first $planted $deck
} -result -1

}

if {$::failed_run_test::copy ne ""} {
    file delete -force $::failed_run_test::copy
}
