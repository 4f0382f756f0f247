package require tcltest 2.5
namespace import -force ::tcltest::test

namespace eval ::kit_test {
    variable folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    variable cells 428
    variable wobbit [file join $::wobbit_root bin wobbit]
}

# The kit's libraries on this machine. A round trip of either ccsnoise file
# takes about 30 s and 3.7 GB, so they run outside CI (doc/results.md).
proc ::kit_test::libraries {{kind plain}} {
    variable folder
    set files [lsort [glob -nocomplain -directory $folder sky130_fd_sc_hd__*.lib]]
    if {$kind eq "ccsnoise"} {
        return [lsearch -all -inline $files *_ccsnoise.lib]
    }
    return [lsearch -all -inline -not $files *_ccsnoise.lib]
}

# Starts two bin/wobbit roundtrip children, one a core, on alternate files
proc ::kit_test::start {files} {
    variable wobbit
    set halves {{} {}}
    set index 0
    foreach file $files {
        lset halves [expr {$index % 2}] end+1 $file
        incr index
    }
    set channels {}
    foreach half $halves {
        if {[llength $half]} {
            lappend channels [open |[list $wobbit roundtrip {*}$half 2>@1] r]
        }
    }
    return $channels
}

# Lines of both children. A child that exits non-zero adds a line that says so.
proc ::kit_test::finish {channels} {
    set lines {}
    foreach channel $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            lappend lines "child failed: [lindex [split $message \n] end]"
        }
        foreach line [split [string trimright $text \n] \n] {
            lappend lines $line
        }
    }
    return $lines
}

# Cell count and sameness of each file, from roundtrip's lines. Any other line
# is kept as it stands, so that a failure shows.
proc ::kit_test::judge {lines} {
    set result {}
    foreach line [lsort $lines] {
        if {[regexp {^(\S+) cells (\d+) same ([01]) seconds [0-9.]+ peak_mb \d+$} $line -> file cells same]} {
            lappend result [list [file tail $file] $cells $same]
        } else {
            lappend result $line
        }
    }
    return $result
}

# Output of a second sta that reads FILE. A clean read prints nothing.
proc ::kit_test::sta_read {file} {
    catch {exec sta -no_init -no_splash << [list read_liberty $file] 2>@1} output
    return $output
}

namespace eval ::kit_test {

variable running [start [libraries]]

test kit-1.1 {the machine holds the kit's 16 plain libraries and 2 ccsnoise files} -body {
    list [llength [::kit_test::libraries]] [lmap file [::kit_test::libraries ccsnoise] {file tail $file}]
} -result {16 {sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib}}

test kit-1.2 {OpenSTA reads every plain kit library with no error or warning} -body {
    set loud {}
    foreach file [::kit_test::libraries] {
        set output [::kit_test::sta_read $file]
        if {$output ne ""} {
            lappend loud [file tail $file] [lindex [split $output \n] 0]
        }
    }
    set loud
} -result {}

test kit-1.3 {every plain kit library reads here and round-trips to the identical dict} -body {
    set result [::kit_test::judge [::kit_test::finish $running]]
    set expected {}
    foreach file [lsort [::kit_test::libraries]] {
        lappend expected [list [file tail $file] $cells 1]
    }
    expr {$result eq $expected ? "all [llength $expected] same" : $result}
} -result {all 16 same}

test kit-2.1 {roundtrip lines are judged, and a failed or garbled line stands as it is} -body {
    ::kit_test::judge [list "/k/b.lib cells 428 same 1 seconds 4.10 peak_mb 380" \
        "/k/a.lib cells 2 same 0 seconds 0.10 peak_mb 30" \
        "/k/c.lib failed {/k/c.lib:3: unterminated string}" \
        "/k/d.lib cells 428 same 1 seconds" "child failed: exit 1"]
} -result {{a.lib 2 0} {b.lib 428 1} {/k/c.lib failed {/k/c.lib:3: unterminated string}} {/k/d.lib cells 428 same 1 seconds} {child failed: exit 1}}

test kit-2.2 {a child on a missing file fails and says so} -body {
    ::kit_test::judge [::kit_test::finish [list [open |[list $wobbit roundtrip \
        [file join [::tcltest::temporaryDirectory] nokit.lib] 2>@1] r]]]
} -match glob -result {{*nokit.lib failed {couldn't open *nokit.lib*}} {child failed: *}}

}
