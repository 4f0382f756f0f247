package require wobbit::liberty
package require wobbit::header
package require wobbit::report

namespace eval ::wobbit::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner tt_025C_1v80
    variable cells 428                  ;# cells of each kit library
}

# VmHWM and VmRSS in kB, from TEXT in the form of /proc/self/status or from
# this process
proc ::wobbit::bench::memory {{text ""}} {
    if {$text eq ""} {
        set channel [open /proc/self/status r]
        try {
            set text [::read $channel]
        } finally {
            close $channel
        }
    }
    set result {}
    foreach field {VmHWM VmRSS} {
        if {![regexp -line "^$field:\\s+(\[0-9\]+) kB\$" $text -> kilobytes]} {
            error "/proc/self/status has no $field field in kB"
        }
        lappend result $kilobytes
    }
    return $result
}

# Runs SCRIPT in the caller and returns its name, wall time and memory before
# and after.
proc ::wobbit::bench::step {name script} {
    set before [memory]
    set start [clock microseconds]
    uplevel 1 $script
    set seconds [expr {([clock microseconds] - $start) / 1e6}]
    return [list $name $seconds {*}$before {*}[memory]]
}

proc ::wobbit::bench::run {kit written} {
    variable cells
    if {![file isfile $kit]} {
        error "no kit library at $kit"
    }
    if {[info commands read_liberty] eq ""} {
        error "read_liberty is missing, so the benchmark must run under sta"
    }
    file mkdir [file dirname $written]
    file delete $written

    # OUR READER AND WRITER
    set rows {}
    lappend rows [step "read file" {
        set channel [open $kit r]
        set text [::read $channel]
        close $channel
    }]
    lappend rows [step "parse" {
        set library [::wobbit::liberty::parse $text $kit]
    }]
    set found [llength [::wobbit::liberty::children $library cell]]
    if {$found != $cells} {
        error "parse of $kit gave $found cells, not $cells"
    }
    unset text
    lappend rows [step "write to text" {
        set text [::wobbit::liberty::write $library]
    }]
    lappend rows [step "write to file" {
        ::wobbit::liberty::write_file $library $written
    }]
    if {![file isfile $written] || [file size $written] != [string length $text]} {
        error "$written is missing or not the written text"
    }
    unset library text

    # OPENSTA
    lappend rows [step "OpenSTA read_liberty" {
        read_liberty $kit
    }]
    set library_name [file rootname [file tail $kit]]
    set found [llength [get_lib_cells $library_name/*]]
    if {$found != $cells} {
        error "OpenSTA read $found cells of $library_name, not $cells"
    }
    return $rows
}

proc ::wobbit::bench::table {kit rows} {
    set lines [list "Liberty reader and writer on $kit ([file size $kit] bytes)" \
        "run at [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC, memory in MB of this sta process" \
        "" \
        [format "%-22s %8s %11s %11s %11s %11s" step seconds "RSS before" "RSS after" "peak before" "peak after"]]
    foreach row $rows {
        lassign $row name seconds peak_before rss_before peak_after rss_after
        lappend lines [format "%-22s %8.2f %11.0f %11.0f %11.0f %11.0f" $name $seconds \
            [expr {$rss_before / 1024.0}] [expr {$rss_after / 1024.0}] \
            [expr {$peak_before / 1024.0}] [expr {$peak_after / 1024.0}]]
    }
    return $lines
}

# ROUND TRIP

# Reads FILE, writes it to text and parses that text again. The result is
# {file cells same seconds peak}: SAME is 1 when both dicts are string-equal,
# SECONDS covers all three steps and PEAK is this process's peak memory in kB
# after them.
proc ::wobbit::bench::round_trip {file} {
    set start [clock microseconds]
    set library [::wobbit::liberty::read $file]
    set text [::wobbit::liberty::write $library]
    set again [::wobbit::liberty::parse $text "$file (written)"]
    set same [string equal $library $again]
    set cells [llength [::wobbit::liberty::children $library cell]]
    set seconds [expr {([clock microseconds] - $start) / 1e6}]
    unset library text again
    return [list $file $cells $same $seconds [lindex [memory] 0]]
}

proc ::wobbit::bench::round_trip_main {files} {
    if {![llength $files]} {
        puts stderr "usage: bin/wobbit roundtrip FILE..."
        return 2
    }
    set status 0
    foreach file $files {
        if {[catch {round_trip $file} result]} {
            puts [list $file failed $result]
            set status 1
            continue
        }
        lassign $result file cells same seconds peak
        puts [format "%s cells %d same %d seconds %.2f peak_mb %.0f" \
            [list $file] $cells $same $seconds [expr {$peak / 1024.0}]]
        if {!$same} {
            set status 1
        }
    }
    return $status
}

proc ::wobbit::bench::main {arguments} {
    variable root
    variable corner
    if {[llength $arguments]} {
        puts stderr "usage: bin/wobbit bench"
        return 2
    }
    set kit [::wobbit::header::kit_library $corner]
    set written [file join $root build bench sky130_fd_sc_hd__$corner.lib]
    set lines [table $kit [run $kit $written]]
    set path [file join $root build reports bench_liberty.txt]
    ::wobbit::report::write $path $lines
    puts [join $lines \n]
    puts "bench: wrote $path"
    return 0
}

package provide wobbit::bench 0.1
